* nosval_opamp_n: two-stage op-amp, nfet_01v8 input, indirect compensation

.subckt nosval_opamp_n inp inn out vdd vss ibias cc_l=40 pair_w=50 pair_l=5

* bias mirror
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN out ibias vss vss sky130_fd_pr__nfet_01v8 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* boost sinks, self-cascoded
XMX1A x1 ibias vss vss sky130_fd_pr__nfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMX1B d1 ibias x1 vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMX2A x2 ibias vss vss sky130_fd_pr__nfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMX2B o1 ibias x2 vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input pair, folded into the load midpoints
XM1 m1 inn tail vss sky130_fd_pr__nfet_01v8 W={pair_w} L={pair_l} nf=1 ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}
XM2 cmp inp tail vss sky130_fd_pr__nfet_01v8 W={pair_w} L={pair_l} nf=1 ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}

* self-cascoded load, comp node at the output-side midpoint
XM3B d1 d1 m1 vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM3A m1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4B o1 d1 cmp vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM4A cmp d1 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* second stage
XM6 out o1 vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

XCC out cmp sky130_fd_pr__cap_mim_m3_1 W=25 L={cc_l}

.ends nosval_opamp_n
