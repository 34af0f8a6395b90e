package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches convstab.tcl]

# the s2d as magic extracts it: stage1 also feeds the next input, and each output an
# attenuator to vcm
set s2d {* extracted
.subckt nosval_s2d vin vcm outp outn vdd vss ibias1 ibias2
X0 vin net_1 vss sky130_fd_pr__res_high_po_0p35 l=100
X1 net_1 sum1 vss sky130_fd_pr__res_high_po_0p35 l=100
X2 stage1 sum1 vss sky130_fd_pr__res_high_po_0p35 l=100
X3 stage1 net_2 vss sky130_fd_pr__res_high_po_0p35 l=100
X4 net_2 sum2 vss sky130_fd_pr__res_high_po_0p35 l=100
X5 vss vss vss sky130_fd_pr__res_high_po_0p35 l=100
X6 stage1 net_3 vss sky130_fd_pr__res_high_po_0p35 l=100
X7 net_3 outn vss sky130_fd_pr__res_high_po_0p35 l=100
X8 outn vcm vss sky130_fd_pr__res_high_po_0p35 l=100
X10 sum2 net_4 vss sky130_fd_pr__res_high_po_0p35 l=100
X11 net_4 stage2 vss sky130_fd_pr__res_high_po_0p35 l=100
X12 stage2 net_5 vss sky130_fd_pr__res_high_po_0p35 l=100
X13 net_5 outp vss sky130_fd_pr__res_high_po_0p35 l=100
X14 outp vcm vss sky130_fd_pr__res_high_po_0p35 l=100
C0 stage1 vss 1f
.ends}

test find-one {the feedback resistor is the one whose string ends at sum1} -body {
    convstab::feedback [split $s2d \n] sum1 stage1
} -result {4 1}

test find-string {a string through inner nets reaches its far end} -body {
    convstab::feedback [split $s2d \n] sum1 vin
} -result {2 1}

test move-terminal {only the output end of the feedback resistor moves to the probe} -body {
    set text [convstab::probe $s2d nosval_s2d {{sum1 sum1 stage1}}]
    list [lindex [split $text \n] 3] [regexp -all {stage1_sum1} $text] \
        [string match "*.subckt nosval_s2d_probed *" $text] \
        [regexp -line {^vprobe_sum1 stage1_sum1 stage1 dc 0 ac 0$} $text]
} -result {{X2 stage1_sum1 sum1 vss sky130_fd_pr__res_high_po_0p35 l=100} 2 1 1}

test probe-both {both loops are found before either output end moves} -body {
    set text [convstab::probe $s2d nosval_s2d {{sum1 sum1 stage1} {sum2 sum2 stage2}}]
    list [regexp -all -line {^X2 stage1_sum1 sum1 } $text] [regexp -all -line {^X11 net_4 stage2_sum2 } $text] \
        [regexp -all {stage1_sum1|stage2_sum2} $text]
} -result {1 1 4}

test find-none {no resistor from the output to the far net fails} -body {
    convstab::feedback [split $s2d \n] neg stage1
} -returnCodes error -match glob -result {0 feedback resistors*}

test find-two {two resistors from the output to the far net fail} -body {
    set lines [split $s2d \n]
    set lines [linsert $lines 4 "X9 stage1 sum1 vss sky130_fd_pr__res_high_po_0p35 l=100"]
    convstab::feedback $lines sum1 stage1
} -returnCodes error -match glob -result {2 feedback resistors*}

cleanupTests
