.subckt nosval_mode pwrdn gain_hold timer freeze vdd vss

* pin buffers
* l=0.5 keeps each inverter's off leakage well below the 18 na of l=0.15 at ff and 70 c
xpwp pwrdn_b pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpwn pwrdn_b pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw2p pwrdn_on pwrdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpw2n pwrdn_on pwrdn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhdp hold_b gain_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhdn hold_b gain_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wake timer
* After power-down, and after power-up, the hold state stays until the bias
* lines, vcm, vtgt and the hold loop have settled: 16.7 na into 6.4 pF
* reaches the inverter's threshold in about 0.3 ms.
xtreset timer pwrdn_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l=0.5 keeps its off leakage far below the 16.7 na that charges the timer
xtcap1 timer vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xtcap2 timer vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* long devices keep the crossbar current of the slow ramp small
xtip waking timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin waking timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdp ready waking vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrdn ready waking vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold state while held, powered down or waking: freeze = not (hold_b and pwrdn_b and ready)
xfp1 freeze hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp2 freeze pwrdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp3 freeze ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn1 freeze hold_b fn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.16 ps=3.16
xfn2 fn1 pwrdn_b fn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.16 ps=3.16
xfn3 fn2 ready vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.16 ps=3.16

* wire estimates
cw_timer timer vss 5f
cw_freeze freeze vss 10f
.ends nosval_mode
