.subckt nosval_vga inp inn vc outp outn vcm vdd vss ibias

* bias mirror
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode for isrc_vga, long for match
XMS pd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 ua into pfet diode
XMD pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=8 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ pfet reference diode, a twentieth of the tail
XMT tail pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 20 ua tail, 20x the diode: 10 ua a side, 7 of it into the quad
XMQ qb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=8 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ 1 ua level shift into r_q, as the diode
XMFA na ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 ua follower sink
XMFR nr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua follower plus 1 ua from r_q

* control map
* vc only sees a gate. The quad gates get qb and qb + 0.4 (vc - vcm - 0.32 v). below about
* 0.4 v the vc follower turns off, which clamps the low end of the gain. The x1 and x2 nodes
* sit one quad vsg above the lower of the two gates, so qb sets the pair's drain headroom at full
* control and the string's low end the quad's own at 400 mv input.
XFA vdd vc na vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ vc follower: w/l 2 sets both quad gates low enough for the pair's drain headroom at ff, high r and 70 c
XFR vdd vcm nr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ replica follower on vcm, matches xfa
XR_q qb nr vss sky130_fd_pr__res_high_po w=0.35 l=319  $ 320k, sets vc of unity steering
XR_10 na r1_1 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
XR_11 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
XR_12 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
XR_13 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
XR_14 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
XR_15 r1_5 tap vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, upper arm
* six units above the tap and four below: with qb this low, the steeper map keeps the clamped gain
* below gain_low's limit
XR_20 tap r2_1 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, lower arm
XR_21 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, lower arm
XR_22 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, lower arm
XR_23 r2_3 qb vss sky130_fd_pr__res_high_po w=0.35 l=997  $ 1m unit, lower arm

* signal pair
XR_s1 tail s1 vss sky130_fd_pr__res_high_po w=1 l=30  $ 10k degeneration: gain_high at ff and 70 c against gain_low at ss with low r
XR_s2 tail s2 vss sky130_fd_pr__res_high_po w=1 l=30  $ 10k degeneration: gain_high at ff and 70 c against gain_low at ss with low r
XP1 x1 inp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2.5 ad=29.0 as=29.0 pd=200.58 ps=200.58  $ pair: 250 um2 for offset, weak inversion for gm
XP2 x2 inn s2 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2.5 ad=29.0 as=29.0 pd=200.58 ps=200.58  $ pair: 250 um2 for offset, weak inversion for gm

* bleeders
* Each takes 3 ua of the pair's 10 ua before the quad, so the signal current is a smaller part
* of the pair current (less distortion). The quad keeps 7 ua a side: at 400 mv input and ff,
* 0 c, the signal current of a side stays about 0.5 ua short of it, so no side of the quad
* turns off at a crest.
XK1 x1 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 3 ua, 3x the diode; 96 um2 keeps its offset below the pair's
XK2 x2 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 3 ua, 3x the diode; 96 um2 keeps its offset below the pair's

* quad with floor
* Each side steers into A (positive), B (negative) and C (positive, 1.2x B). B and C share
* a gate, so the gain never falls below (1.2 - 1)/(1.2 + 1) of full scale and cannot change sign.
XA1 outn qb x1 x1 sky130_fd_pr__pfet_01v8_lvt w=160 l=10 ad=23.2 as=34.8 pd=162.32 ps=243.48  $ steered: 1600 um2, since the quad's mismatch sets most of the output offset; w/l 16 keeps 5 ua near weak inversion
XB1 outp tap x1 x1 sky130_fd_pr__pfet_01v8_lvt w=160 l=10 ad=23.2 as=34.8 pd=162.32 ps=243.48  $ floor, negative: matches a
XC1 outn tap x1 x1 sky130_fd_pr__pfet_01v8_lvt w=192 l=10 ad=27.84 as=41.76 pd=194.32 ps=291.48  $ floor, positive: 1.2x b
XA2 outp qb x2 x2 sky130_fd_pr__pfet_01v8_lvt w=160 l=10 ad=23.2 as=34.8 pd=162.32 ps=243.48  $ steered: 1600 um2, since the quad's mismatch sets most of the output offset; w/l 16 keeps 5 ua near weak inversion
XB2 outn tap x2 x2 sky130_fd_pr__pfet_01v8_lvt w=160 l=10 ad=23.2 as=34.8 pd=162.32 ps=243.48  $ floor, negative: matches a
XC2 outp tap x2 x2 sky130_fd_pr__pfet_01v8_lvt w=192 l=10 ad=27.84 as=41.76 pd=194.32 ps=291.48  $ floor, positive: 1.2x b

* loads
XR_lp outp vss vss sky130_fd_pr__res_high_po w=1 l=238  $ 78k, 0.47 v at 6 ua: the d2s gains 5 on it, and the low level leaves the pair and quad their headroom at ff, high r and 70 c
XR_ln outn vss vss sky130_fd_pr__res_high_po w=1 l=238  $ 78k, 0.47 v at 6 ua: the d2s gains 5 on it, and the low level leaves the pair and quad their headroom at ff, high r and 70 c

.ends nosval_vga
