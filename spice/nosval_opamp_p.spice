* nosval_opamp_p: two-stage op-amp, pfet_01v8_lvt input, indirect compensation

.subckt nosval_opamp_p inp inn out vdd vss ibias

* bias mirror
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* boost sources, self-cascoded
XMX1A x1 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMX1B d1 ibias x1 vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMX2A x2 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMX2B o1 ibias x2 vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* input pair, folded into the load midpoints
XM1 m1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM2 cmp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* self-cascoded load, comp node at the output-side midpoint
XM3B d1 d1 m1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3A m1 d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4B o1 d1 cmp vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4A cmp d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
XM6 out o1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

XCC out cmp sky130_fd_pr__cap_mim_m3_1 W=25 L=25

.ends nosval_opamp_p
