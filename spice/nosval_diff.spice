.subckt nosval_diff h vtgt vc vdd vss ibias_hold ibias_inv

* hold buffer: only a gate touches h
xbuf h hbuf hbuf vdd vss ibias_hold nosval_opamp_n

* inverting stage, A = 60, reference on vtgt
xin hbuf sum vss sky130_fd_pr__res_high_po w=0.35 l=50
xfb1 sum fb vss sky130_fd_pr__res_high_po w=0.35 l=1500
xfb2 fb vc vss sky130_fd_pr__res_high_po w=0.35 l=1500

* slow amplifier: unity gain at most a fifth of the buffer's
xamp vtgt sum vc vdd vss ibias_inv nosval_opamp_n cc_l=250

* wire estimates
cw_hbuf hbuf vss 10f
cw_sum sum vss 5f
.ends nosval_diff
