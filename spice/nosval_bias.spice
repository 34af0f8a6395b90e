.subckt nosval_bias ibias isnk_s2d1 isnk_s2d2 isnk_d2s isnk_vcm isrc_det isrc_hold isrc_inv isrc_vga isrc_rel isrc_wake pwrdn vdd vss

* power-down buffer
* l=0.5 keeps each inverter's off leakage well below the 18 na of l=0.15 at ff and 70 c
xpwp pwrdn_b pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpwn pwrdn_b pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw2p pwrdn_on pwrdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpw2n pwrdn_on pwrdn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down switches: every mirror line to its off rail
* The chip's bias source may stay on; its current then flows through the shunt.
xoffn ibias pwrdn_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ shunt: a few millivolts at 1 ua
xoffp pref pwrdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffr prel pwrdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference diode, self-cascoded
XND ibias ibias nd vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top of the self-cascoded reference diode, W/L=16 keeps it in saturation
XNDA nd ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L=8 bottom device, every sink copies it 1:1

* 1 uA sinks
XNS0 isnk_s2d1 ibias ns0 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top of a 1 uA sink, the same as the reference top
XNS0A ns0 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom of a 1 uA sink, 1:1 with the reference
XNS1 isnk_s2d2 ibias ns1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top of a 1 uA sink, the same as the reference top
XNS1A ns1 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom of a 1 uA sink, 1:1 with the reference
XNS2 isnk_d2s ibias ns2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top of a 1 uA sink, the same as the reference top
XNS2A ns2 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom of a 1 uA sink, 1:1 with the reference
XNS3 isnk_vcm ibias ns3 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top of a 1 uA sink, the same as the reference top
XNS3A ns3 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom of a 1 uA sink, 1:1 with the reference
XNS4 pref ibias ns4 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top of a 1 uA sink, the same as the reference top
XNS4A ns4 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom of a 1 uA sink, 1:1 with the reference
XNS5 prel ibias ns5 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top of a 1 uA sink, the same as the reference top
XNS5A ns5 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom of a 1 uA sink, 1:1 with the reference

* pmos reference for the 1 uA sources
XPD pref pref pd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ top of the pmos reference diode
XPDA pd pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ L=8 bottom device, every source copies it 1:1

* 1 uA sources
XPS0 isrc_det pref ps0 vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ top of a 1 uA source, the same as the reference top
XPS0A ps0 pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bottom of a 1 uA source, 1:1 with the reference
XPS1 isrc_hold pref ps1 vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ top of a 1 uA source, the same as the reference top
XPS1A ps1 pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bottom of a 1 uA source, 1:1 with the reference
XPS2 isrc_inv pref ps2 vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ top of a 1 uA source, the same as the reference top
XPS2A ps2 pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bottom of a 1 uA source, 1:1 with the reference
XPS3 isrc_vga pref ps3 vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ top of a 1 uA source, the same as the reference top
XPS3A ps3 pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bottom of a 1 uA source, 1:1 with the reference

* release source, 1:60: two units in series against its own reference of 30 in parallel
XPR prel prel pr vdd sky130_fd_pr__pfet_01v8 W=200 L=1 nf=1 ad=58 as=58 pd=400.58 ps=400.58  $ top of the release reference: 30 unit devices in parallel below it
XPR0 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR1 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR2 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR3 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR4 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR5 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR6 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR7 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR8 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR9 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR10 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR11 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR12 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR13 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR14 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR15 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR16 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR17 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR18 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR19 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR20 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR21 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR22 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR23 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR24 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR25 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR26 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR27 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR28 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPR29 pr prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference unit, W=1 L=20
XPO isrc_rel prel po vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ top of the release output, 1:60 of the 1 uA reference gives 16.7 nA
XPOA po prel pob vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit device W=1 L=20 as in the reference, two in series for the ratio and the match
XPOB pob prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second series unit

* wake timer source, the same as the release output
XPW isrc_wake prel pw vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16.7 na charges the mode block's timer
XPWA pw prel pwb vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit device as in the release reference
XPWB pwb prel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second series unit

* wire estimates; the bias lines run to every block
cw_ibias ibias vss 20f
cw_pref pref vss 20f
cw_prel prel vss 10f
.ends nosval_bias
