.subckt nosval_det vout h hb vdd vss ibias irel

* peak follower, loop closed at d
xamp vout d drive vdd vss ibias nosval_opamp_n pair_w=10 pair_l=2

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
xsinkc h irel sinkm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cw_d d vss 5f
cw_drive drive vss 5f
cw_h h vss 20f
cw_refm refm vss 5f
.ends nosval_det
