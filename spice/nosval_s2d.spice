.subckt nosval_s2d vin vcm outp outn vdd vss ibias1 ibias2
* inverting stage, gain -1
* The attenuation by four follows both op-amps, so their offsets count two and one times at vin,
* against five and four with the attenuation in the first stage.
XRIN0 vin rin_1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 400k input
XRIN1 rin_1 sum1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 400k input
XRFB0 sum1 rfb_1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 400k feedback
XRFB1 rfb_1 stage1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 400k feedback
X1 vcm sum1 stage1 vdd vss ibias1 x1_tail x1_o1 x1_cmp x1_m1 x1_d1 nosval_opamp_p_core

* unity inverter
XRA0 stage1 ra_1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 800k input
XRA1 ra_1 ra_2 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 800k input
XRA2 ra_2 ra_3 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 800k input
XRA3 ra_3 sum2 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 800k input
XRB0 sum2 rb_1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 800k feedback
XRB1 rb_1 rb_2 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 800k feedback
XRB2 rb_2 rb_3 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 800k feedback
XRB3 rb_3 stage2 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 800k feedback
X2 vcm sum2 stage2 vdd vss ibias2 x2_tail x2_o1 x2_cmp x2_m1 x2_d1 nosval_opamp_p_core

* attenuators to vcm, 3:1
* Each op-amp swings the full input and its output stage sources only 3.5 ua, so every load on
* stage1 and stage2 is 400k or more, which keeps the first stage out of clipping at 400 mv input.
XRN0 stage1 rn_1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRN1 rn_1 rn_2 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRN2 rn_2 rn_3 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRN3 rn_3 rn_4 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRN4 rn_4 rn_5 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRN5 rn_5 outn vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRM0 outn rm_1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 400k lower arm
XRM1 rm_1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 400k lower arm
XRP0 stage2 rp_1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRP1 rp_1 rp_2 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRP2 rp_2 rp_3 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRP3 rp_3 rp_4 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRP4 rp_4 rp_5 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRP5 rp_5 outp vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 1.2m upper arm
XRQ0 outp rq_1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 400k lower arm
XRQ1 rq_1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200k unit, 400k lower arm
.ends nosval_s2d
