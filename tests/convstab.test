package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches convstab.tcl]

# the first stage of the s2d as magic extracts it: outn also feeds the next input
set s2d {* extracted
.subckt nosval_s2d vin vcm outp outn vdd vss ibias1 ibias2
X0 vin net_1 vss sky130_fd_pr__res_high_po_0p35 l=100
X1 net_1 sum1 vss sky130_fd_pr__res_high_po_0p35 l=100
X2 outn sum1 vss sky130_fd_pr__res_high_po_0p35 l=100
X3 outn net_2 vss sky130_fd_pr__res_high_po_0p35 l=100
X4 net_2 sum2 vss sky130_fd_pr__res_high_po_0p35 l=100
X5 vss vss vss sky130_fd_pr__res_high_po_0p35 l=100
C0 outn vss 1f
.ends}

test find-one {the feedback resistor is the one whose string ends at sum1} -body {
    convstab::feedback [split $s2d \n] sum1 outn
} -result {4 1}

test find-string {a string through inner nets reaches its far end} -body {
    convstab::feedback [split $s2d \n] sum2 outn
} -result {5 1}

test move-terminal {only the output end of the feedback resistor moves to the probe} -body {
    set text [convstab::probe $s2d nosval_s2d {{sum1 sum1 outn}}]
    list [lindex [split $text \n] 3] [regexp -all {outn_sum1} $text] \
        [string match "*.subckt nosval_s2d_probed *" $text] \
        [regexp -line {^vprobe_sum1 outn_sum1 outn dc 0 ac 0$} $text]
} -result {{X2 outn_sum1 sum1 vss sky130_fd_pr__res_high_po_0p35 l=100} 2 1 1}

test find-none {no resistor from the output to the far net fails} -body {
    convstab::feedback [split $s2d \n] neg outn
} -returnCodes error -match glob -result {0 feedback resistors*}

test find-two {two resistors from the output to the far net fail} -body {
    set lines [split $s2d \n]
    set lines [linsert $lines 4 "X9 outn sum1 vss sky130_fd_pr__res_high_po_0p35 l=100"]
    convstab::feedback $lines sum1 outn
} -returnCodes error -match glob -result {2 feedback resistors*}

cleanupTests
