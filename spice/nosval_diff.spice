.subckt nosval_diff h vtgt vc hbuf pwrdn vdd vss ibias_hold ibias_inv

* power-down buffer
* l=0.5 keeps each inverter's off leakage well below the 18 na of l=0.15 at ff and 70 c
xpwp pwrdn_b pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpwn pwrdn_b pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold buffer: only a gate touches h
xbuf h hbuf hbuf vdd vss ibias_hold buf_o1 nosval_opamp_n

* inverting stage, A = 60, reference on vtgt
xin hbuf sum vss sky130_fd_pr__res_high_po w=0.35 l=50
xfb1 sum fb vss sky130_fd_pr__res_high_po w=0.35 l=1500
xfb2 fb vc vss sky130_fd_pr__res_high_po w=0.35 l=1500

* slow amplifier: unity gain at most a fifth of the buffer's
xamp vtgt sum vc vdd vss ibias_inv amp_o1 nosval_opamp_n cc_l=250

* output stages off in power-down
* Without bias both gates float; a pmos that drifted on would pull hbuf, and
* with it drive and h, towards vdd.
xbufoff buf_o1 pwrdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xampoff amp_o1 pwrdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cw_hbuf hbuf vss 10f
cw_sum sum vss 5f
.ends nosval_diff
