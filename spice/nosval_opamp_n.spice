.subckt nosval_opamp_n inp inn out vdd vss ibias o1 cc_l=40 pair_w=50 pair_l=5

* bias mirror
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference diode for 1 uA; L=8 for mirror accuracy
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ tail at 3/4 of the reference
XMN out ibias vss vss sky130_fd_pr__nfet_01v8 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ output sink at 5/2 of the reference

* boost sinks, self-cascoded
XMX1A x1 ibias vss vss sky130_fd_pr__nfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ boost sink at 3/2 of the reference, long bottom device
XMX1B d1 ibias x1 vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ short top device of the self-cascode, low headroom
XMX2A x2 ibias vss vss sky130_fd_pr__nfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ boost sink at 3/2 of the reference, long bottom device
XMX2B o1 ibias x2 vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ short top device of the self-cascode, low headroom

* input pair, folded into the load midpoints
XM1 m1 inn tail vss sky130_fd_pr__nfet_01v8 W={pair_w} L={pair_l} nf=1 ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}  $ pair set per instance: 250 um2 by default, 20 um2 in the detector where it loads D
XM2 cmp inp tail vss sky130_fd_pr__nfet_01v8 W={pair_w} L={pair_l} nf=1 ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}  $ pair set per instance: 250 um2 by default, 20 um2 in the detector where it loads D

* self-cascoded load, comp node at the output-side midpoint
XM3B d1 d1 m1 vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ short top device of the load, midpoint m1 stays low-impedance
XM3A m1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ L=12 bottom device sets the first-stage output resistance
XM4B o1 d1 cmp vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ short top device of the load, drives o1
XM4A cmp d1 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ L=12 bottom device, its drain cmp is the compensation node

* second stage
XM6 out o1 vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ second stage, W/L=30 for the output pole above the unity-gain frequency

XCC out cmp sky130_fd_pr__cap_mim_m3_1 W=25 L={cc_l}  $ Miller capacitor to cmp, length cc_l: 40 um by default, 250 um for the inverting stage

* wire estimates
cw_tail tail vss 5f
cw_o1 o1 vss 5f
cw_cmp cmp vss 5f
cw_out out vss 5f
cw_m1 m1 vss 2f
cw_d1 d1 vss 2f
.ends nosval_opamp_n
