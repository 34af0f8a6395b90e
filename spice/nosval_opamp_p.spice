.subckt nosval_opamp_p_core inp inn out vdd vss ibias tail o1 cmp m1 d1

* bias mirror
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference diode for 1 uA; L=4 for mirror accuracy
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ tail at 3/4 of the reference
XMP out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ output source at 14/4 of the reference

* boost sources, self-cascoded; each bottom device a series pair
XMX1A x1 ibias x1_stack vdd sky130_fd_pr__pfet_01v8 W=36 L=12 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ boost source at 6/4 of the reference, its mismatch dominates the offset
XMX1C x1_stack ibias vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=12 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ series half for four times the area; no model bin at L=24
XMX1B d1 ibias x1 vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ short top device of the self-cascode, low headroom
XMX2A x2 ibias x2_stack vdd sky130_fd_pr__pfet_01v8 W=36 L=12 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ boost source at 6/4 of the reference, its mismatch dominates the offset
XMX2C x2_stack ibias vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=12 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ series half for four times the area; no model bin at L=24
XMX2B o1 ibias x2 vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ short top device of the self-cascode, low headroom

* input pair, folded into the load midpoints
XM1 m1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 250 um2 lvt pair: offset near 1 mV, tail headroom at VCM on 1.71 V
XM2 cmp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 250 um2 lvt pair: offset near 1 mV, tail headroom at VCM on 1.71 V

* self-cascoded load, comp node at the output-side midpoint; bottoms as series pairs
XM3B d1 d1 m1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ short top device of the load, midpoint m1 stays low-impedance
XM3A m1 d1 m1_stack vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ L=16 bottom device sets the first-stage output resistance
XM3C m1_stack d1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series half for four times the area, less load mismatch
XM4B o1 d1 cmp vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ short top device of the load, drives o1
XM4A cmp d1 cmp_stack vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ L=16 bottom device, its drain cmp is the compensation node
XM4C cmp_stack d1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series half for four times the area, less load mismatch

* second stage
XM6 out o1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ second stage, W/L=10 for the output pole above the unity-gain frequency

XCC out cmp sky130_fd_pr__cap_mim_m3_1 W=30 L=27  $ 1.7 pF Miller capacitor to cmp, no right-half-plane zero; sized up for the larger load gates on d1
.ends nosval_opamp_p_core

* schematic use with wire estimates; the drawn converters take the core alone
.subckt nosval_opamp_p inp inn out vdd vss ibias
X0 inp inn out vdd vss ibias tail o1 cmp m1 d1 nosval_opamp_p_core

* wire estimates
cw_tail tail vss 5f
cw_o1 o1 vss 5f
cw_cmp cmp vss 5f
cw_out out vss 5f
cw_m1 m1 vss 2f
cw_d1 d1 vss 2f
.ends nosval_opamp_p
