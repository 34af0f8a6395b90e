.subckt nosval_d2s inp inn vcm out vdd vss ibias

* difference amplifier, gain 5
* The vga load resistors (78k) add to the 600k inputs, so the path gain counts them. A gain of 5
* rather than 4 lets the vga swing less on lower loads, which keeps its headroom at ff, high r
* and 70 c.
XRP0 inp rp_1 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 600k input
XRP1 rp_1 pos vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 600k input
XRG0 pos rg_1 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m to vcm
XRG1 rg_1 rg_2 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m to vcm
XRG2 rg_2 rg_3 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m to vcm
XRG3 rg_3 rg_4 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m to vcm
XRG4 rg_4 rg_5 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m to vcm
XRG5 rg_5 rg_6 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m to vcm
XRG6 rg_6 rg_7 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m to vcm
XRG7 rg_7 rg_8 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m to vcm
XRG8 rg_8 rg_9 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m to vcm
XRG9 rg_9 vcm vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m to vcm
XRN0 inn rn_1 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 600k input
XRN1 rn_1 neg vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 600k input
XRF0 neg rf_1 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m feedback
XRF1 rf_1 rf_2 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m feedback
XRF2 rf_2 rf_3 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m feedback
XRF3 rf_3 rf_4 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m feedback
XRF4 rf_4 rf_5 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m feedback
XRF5 rf_5 rf_6 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m feedback
XRF6 rf_6 rf_7 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m feedback
XRF7 rf_7 rf_8 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m feedback
XRF8 rf_8 rf_9 vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m feedback
XRF9 rf_9 out vss sky130_fd_pr__res_high_po w=0.35 l=299  $ 300k unit, 3m feedback
X1 pos neg out vdd vss ibias x1_tail x1_o1 x1_cmp x1_m1 x1_d1 nosval_opamp_p_core

.ends nosval_d2s
