.subckt nosval_vga inp inn vc outp outn vcm vdd vss ibias

* bias mirror
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode for isrc_vga, long for match
XMS pd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 ua into pfet diode
XMD pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet reference diode
XMT tail pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 16 ua tail, 16x the diode: the pair runs at twice the quad current
XMQ qb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 ua level shift into r_q
XMFA na ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 ua follower sink
XMFR nr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua follower plus 1 ua from r_q

* control map
* vc only sees a gate. The quad gates get qb and qb + (vc - vcm - 0.32 v)/3. below about
* 0.45 v the vc follower turns off, which clamps the low end of the gain.
XFA vdd vc na vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ vc follower
XFR vdd vcm nr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ replica follower on vcm
XR_q qb nr vss sky130_fd_pr__res_high_po w=0.35 l=319  $ 320k, sets vc of unity steering
XR_10 na r1_1 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
XR_11 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
XR_12 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
XR_13 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
XR_14 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
XR_15 r1_5 tap vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
XR_20 tap r2_1 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, lower arm
XR_21 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, lower arm
XR_22 r2_2 qb vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, lower arm

* signal pair
XR_s1 tail s1 vss sky130_fd_pr__res_high_po w=1 l=50  $ 16.7k degeneration, keeps the gain of the 8 ua pair
XR_s2 tail s2 vss sky130_fd_pr__res_high_po w=1 l=50  $ 16.7k degeneration, keeps the gain of the 8 ua pair
XP1 x1 inp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2.5 ad=29.0 as=29.0 pd=200.58 ps=200.58  $ pair: 250 um2 for offset, weak inversion for gm
XP2 x2 inn s2 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2.5 ad=29.0 as=29.0 pd=200.58 ps=200.58  $ pair: 250 um2 for offset, weak inversion for gm

* bleeders
* Each takes 4 ua of the pair's 8 ua before the quad, so the signal current is a
* smaller part of the pair current (less distortion) while the loads keep 0.6 v.
XK1 x1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4 ua, 4x the diode; 128 um2 keeps its offset below the pair's
XK2 x2 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4 ua, 4x the diode; 128 um2 keeps its offset below the pair's

* quad with floor
* Each side steers into A (positive), B (negative) and C (positive, 1.2x B). B and C share
* a gate, so the gain never falls below (1.2 - 1)/(1.2 + 1) of full scale and cannot change sign.
XA1 outn qb x1 x1 sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ steered: 200 um2, weak inversion
XB1 outp tap x1 x1 sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ floor, negative: matches a
XC1 outn tap x1 x1 sky130_fd_pr__pfet_01v8_lvt w=48 l=5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ floor, positive: 1.2x b
XA2 outp qb x2 x2 sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ steered: 200 um2, weak inversion
XB2 outn tap x2 x2 sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ floor, negative: matches a
XC2 outp tap x2 x2 sky130_fd_pr__pfet_01v8_lvt w=48 l=5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ floor, positive: 1.2x b

* loads
XR_lp outp vss vss sky130_fd_pr__res_high_po w=1 l=456  $ 150k, 0.6 v at 4 ua
XR_ln outn vss vss sky130_fd_pr__res_high_po w=1 l=456  $ 150k, 0.6 v at 4 ua

.ends nosval_vga
