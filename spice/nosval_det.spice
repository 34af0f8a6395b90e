.subckt nosval_det vout h hb hbuf freeze vdd vss ibias irel

* hold state buffer
* l=0.5 keeps each inverter's off leakage well below the 18 na of l=0.15 at ff and 70 c
xfrzp frz_b freeze vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfrzn frz_b freeze vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfrz2p frz frz_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfrz2n frz frz_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* peak follower, loop closed at d
xamp vout d drive vdd vss amp_bias amp_o1 nosval_opamp_n pair_w=10 pair_l=2

* hold state: bias cut, output stage off, drive parked on the hold buffer
* Parking drive at hbuf leaves the diode a few millivolts; at vss its
* subthreshold current would be drawn from h through the attack resistor.
xbcn ibias frz_b amp_bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcp ibias frz amp_bias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboff amp_bias frz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoclamp amp_o1 clampg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the clamp lets go about 10 us after the bias returns: while the first stage
* starts, o1 dips and the output stage would drive the diode for a few us
xclp1 clampg frz clp vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two units of the release reference's size in series
xclp2 clp frz vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcln clampg frz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclcap clampg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xparkn drive frz hbuf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkp drive frz_b hbuf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode: lvt; 2 um long keeps its reverse current near 10 pA at ff and 70 C,
* well on vdd so d never forward-biases it when drive falls
xdiode d d drive vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* attack resistor: about 3 Mohm keeps the amplifier load resistive
xatt1 d datt vss sky130_fd_pr__res_high_po w=0.35 l=1500
xatt2 datt h vss sky130_fd_pr__res_high_po w=0.35 l=1500

* hold capacitor: 22 x 1.82 pF, top plate on h
xch1 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch2 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch3 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch4 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch5 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch6 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch7 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch8 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch9 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch10 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch11 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch12 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch13 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch14 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch15 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch16 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch17 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch18 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch19 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch20 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch21 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch22 h hb sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* release sink, 1:100 in units: ten in parallel against ten in series
xrefc irel irel refm vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefm0 refm refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefm1 refm refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefm2 refm refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefm3 refm refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefm4 refm refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefm5 refm refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefm6 refm refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefm7 refm refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefm8 refm refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefm9 refm refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkm0 sinkm refm sink1 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkm1 sink1 refm sink2 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkm2 sink2 refm sink3 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkm3 sink3 refm sink4 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkm4 sink4 refm sink5 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkm5 sink5 refm sink6 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkm6 sink6 refm sink7 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkm7 sink7 refm sink8 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkm8 sink8 refm sink9 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkm9 sink9 refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sink cascode gate: from the reference, or at vss in the hold state
xrgn irel frz_b relg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ l=0.5 keeps the off leakage well below the 16.7 na reference
xrgp irel frz relg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrgoff relg frz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ l=2 for the same reason
xsinkc h relg sinkm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* seek after the hold state
* A held gain that leaked to its low end would otherwise come back at the
* release rate. From the end of the hold state until the detector first
* drives, a 1:20 sink adds five times the release current.
xboostm0 boostm refm boost1 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xboostm1 boost1 refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xboostc h boostg boostm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbgn relg seek boostg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbgp relg seek_b boostg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbgoff boostg seek_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive sense: a fifth of the output stage against 0.1 ua
* The load is on only in the sense window. Once the window has closed, sense is
* held high (caught), so it does not switch at every crest in regulation.
xsense sense amp_o1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=13.58 ps=13.58
xsload sense amp_bias sense_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xslen sense_foot window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ the 0.1 ua load only while the window is open
xspu sense window vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off in the hold state, where the window is charged and xsoff pulls sense low
xsoff sense frz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbp caught_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcbn caught_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp caught caught_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcn caught caught_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* seek window: charged in the hold state, run down by a 1:50 copy of the sink
* (twice the release current into 6.4 pF) in about 15 ms, cut short once the detector drives. A latch here could power
* up seeking in an operating point; the timer cannot.
xseekc seekt frz_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ l=4: at l=0.15 its off leakage (18 na at ff and 70 c) outran the 380 pa run-down
xseekd seekt caught vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ l=1 for the same reason
xseekcap1 seekt vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xseekcap2 seekt vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xseeks seekt relg seekm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xseekm0 seekm refm seek1 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xseekm1 seek1 refm seek2 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xseekm2 seek2 refm seek3 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xseekm3 seek3 refm seek4 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xseekm4 seek4 refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* long devices keep the crossbar current of the slow ramp small
xsbp seek_b seekt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbn seek_b seekt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp seek seek_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn seek seek_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense window: a replica of the seek timer, charged only in the hold state
* Gating the sense by the seek itself closed a loop at DC through caught and the seek
* timer, and gmin stepping failed on it. Nothing cuts the replica short, so it outlasts
* every seek. Once it closes, xspu holds sense high, which also ends a seek still open.
xwinc windowt frz_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ l=4: at l=0.15 its off leakage (18 na at ff and 70 c) outran the 380 pa run-down
xwincap1 windowt vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xwincap2 windowt vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xwincap3 windowt vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ an eighth above the seek timer, several sigma of the two run-downs' mismatch
xwins windowt relg windowm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ the seek's run-down, a 1:50 copy of the sink
xwinm0 windowm refm window1 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwinm1 window1 refm window2 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwinm2 window2 refm window3 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwinm3 window3 refm window4 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwinm4 window4 refm vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* long devices keep the crossbar current of the slow ramp small
xwbp window_b windowt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwbn window_b windowt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwp window window_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwn window window_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cw_d d vss 5f
cw_drive drive vss 5f
cw_h h vss 20f
cw_refm refm vss 5f
cw_relg relg vss 2f
cw_boostg boostg vss 2f
cw_sense sense vss 2f
cw_seekt seekt vss 2f
cw_windowt windowt vss 2f
cw_window window vss 2f
cw_amp_bias amp_bias vss 2f
.ends nosval_det
