.subckt nosval_s2d vin vcm outp outn vdd vss ibias1 ibias2

* inverting stage, gain -0.25
XRIN0 vin rin_1 vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100k unit, 400k input
XRIN1 rin_1 rin_2 vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100k unit, 400k input
XRIN2 rin_2 rin_3 vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100k unit, 400k input
XRIN3 rin_3 sum1 vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100k unit, 400k input
XRFB0 sum1 outn vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100k unit, feedback
X1 vcm sum1 outn vdd vss ibias1 x1_tail x1_o1 x1_cmp x1_m1 x1_d1 nosval_opamp_p_core

* unity inverter
XRA0 outn ra_1 vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100k unit, 200k input
XRA1 ra_1 sum2 vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100k unit, 200k input
XRB0 sum2 rb_1 vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100k unit, 200k feedback
XRB1 rb_1 outp vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100k unit, 200k feedback
X2 vcm sum2 outp vdd vss ibias2 x2_tail x2_o1 x2_cmp x2_m1 x2_d1 nosval_opamp_p_core

.ends nosval_s2d
