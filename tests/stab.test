package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches stab.tcl]

proc case {name} {
    return [list $name xagc xamp drive {}]
}

set closed {1.2 1.8 1.8 1.8 1.8}
set code1000 {1.2 1.8 0 0 0}

test judge-lowest {the smallest margin and the largest closed current, in either order} -body {
    set cases [list [case detector_1111_10na] [case detector_1111_60na] [case hold_at_vc]]
    set states [dict create detector_1111_10na $closed detector_1111_60na $closed hold_at_vc $code1000]
    set results [dict create detector_1111_10na {margin 70.0 1e5} \
        detector_1111_60na {margin 61.5 5e5} hold_at_vc {margin 87.0 2e3}]
    lassign [stab::judge $cases $results $states 1.8 0.05] first
    lassign [stab::judge [lreverse $cases] $results $states 1.8 0.05] second
    list [lsearch -inline $first pm_min*] [lsearch -inline $first detector_closed*] \
        [lsearch -inline $second pm_min*] [lsearch -inline $second detector_closed*]
} -result {{pm_min_deg = 61.50} {detector_closed_na = 60} {pm_min_deg = 61.50} {detector_closed_na = 60}}

test judge-picoamps {200 pa counts as 0.2 na} -body {
    set cases [list [case detector_1111_200pa]]
    lassign [stab::judge $cases {detector_1111_200pa {margin 80 1e4}} \
        [dict create detector_1111_200pa $closed] 1.8 0.05] lines
    lsearch -inline $lines detector_closed*
} -result {detector_closed_na = 0.2}

test judge-saturated {an open detector case at the rail is printed and passes} -body {
    set cases [list [case detector_1111_10na] [case detector_1111_110na]]
    set states [dict create detector_1111_10na $closed detector_1111_110na {1.79 1.8 1.8 1.8 1.8}]
    set results {detector_1111_10na {margin 70 1e5} detector_1111_110na {error {loop gain never falls to one}}}
    stab::judge $cases $results $states 1.8 0.05
} -result {{{pm_detector_1111_10na_deg = 70.00} {ugf_detector_1111_10na_hz = 1e+05} {detector_1111_110na: saturated, output at 1.790 V} {pm_min_deg = 70.00} {detector_closed_na = 10}} {}}

test judge-open-below-rail {an open detector case away from the rail fails} -body {
    set cases [list [case detector_1111_10na] [case detector_1111_110na]]
    set states [dict create detector_1111_10na $closed detector_1111_110na {1.60 1.8 1.8 1.8 1.8}]
    set results {detector_1111_10na {margin 70 1e5} detector_1111_110na {error {loop gain never falls to one}}}
    lindex [stab::judge $cases $results $states 1.8 0.05] 1
} -result {{detector_1111_110na: loop gain never falls to one, output at 1.600 V}}

test judge-open-op-amp {an open loop of another op-amp fails even at the rail} -body {
    set results {vcm_20pf {error {loop gain is below one at the lowest frequency}}}
    lindex [stab::judge [list [case vcm_20pf]] $results {vcm_20pf {1.8 1.8 0 0 0}} 1.8 0.05] 1
} -match glob -result {{vcm_20pf: loop gain is below one*} {no case has a phase margin} {no detector case*}}

test judge-wrong-code {a detector case on another code fails} -body {
    set results {detector_1111_10na {margin 70 1e5}}
    lindex [stab::judge [list [case detector_1111_10na]] $results \
        [dict create detector_1111_10na $code1000] 1.8 0.05] 1
} -match glob -result {{detector_1111_10na: trim register holds 1000} *}

test judge-wrong-code-other {a loop of another op-amp with the register off 1000 fails} -body {
    set results {hold_at_vc {margin 87 2e3}}
    lindex [stab::judge [list [case hold_at_vc]] $results [dict create hold_at_vc $closed] 1.8 0.05] 1
} -match glob -result {{hold_at_vc: trim register holds 1111} *}

test judge-middle-level {an output between the rails is no code} -body {
    set results {detector_1111_10na {margin 70 1e5}}
    lindex [stab::judge [list [case detector_1111_10na]] $results \
        [dict create detector_1111_10na {1.2 1.8 1.8 0.9 1.8}] 1.8 0.05] 1
} -match glob -result {{detector_1111_10na: trim register holds 11x1} *}

test judge-missing {a case with no state line fails} -body {
    lindex [stab::judge [list [case hold_at_vc]] {hold_at_vc {margin 87 2e3}} {} 1.8 0.05] 1
} -match glob -result {{hold_at_vc: not simulated} *}

test states-read {state lines are read by name} -body {
    stab::states "noise\nstate hold_at_vc 0.9 1.8 0 0 0\nmore"
} -result {hold_at_vc {0.9 1.8 0 0 0}}

test states-garbled {a state line cut short fails} -body {
    stab::states "state hold_at_vc 0.9 1.8 0Note: Starting dynamic gmin stepping"
} -returnCodes error -match glob -result {unreadable state line*}

test held-register {the held copy pulls the storage nodes and renames the flops} -body {
    set netlist {.subckt nosval_trim_reg trim_ld rst_n trim3 vdd vss
x_3_ trim_ld d rst_n vss vss vdd vdd trim3 sky130_fd_sc_hd__dfstp_1
x_0_ trim_ld d rst_n vss vss vdd vdd trim0 sky130_fd_sc_hd__dfrtp_1
.ends nosval_trim_reg
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a b c d sky130_fd_pr__nfet_01v8
.ends
.subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
X0 a b c d sky130_fd_pr__nfet_01v8
.ends}
    set text [stab::held_register $netlist]
    list [regexp -all {_held} $text] \
        [regexp -line {^rhold_high a_1108_47# VPWR 10k$} $text] \
        [regexp -line {^rhold_low a_1602_47# VGND 10k$} $text] \
        [regexp -line {^x_0_ .* sky130_fd_sc_hd__dfrtp_1_held$} $text]
} -result {5 1 1 1}

test held-register-missing {a netlist without the set flop fails} -body {
    stab::held_register ".subckt nosval_trim_reg a\n.ends\n.subckt sky130_fd_sc_hd__dfrtp_1 a\n.ends"
} -returnCodes error -result {the netlist holds no subcircuit sky130_fd_sc_hd__dfstp_1}

test probe-both-op-amps {op-amps with and without the o1 port and with parameters are probed on their output} -body {
    set text "xbuf h hbuf hbuf vdd vss ibias_hold buf_o1 nosval_opamp_n\nxamp vtgt sum vc vdd vss ibias_inv amp_o1 nosval_opamp_n cc_l=250\nxvcm vcmtap vcm vcm vdd vss isnk_vcm nosval_opamp_p\nxin hbuf sum vss sky130_fd_pr__res_high_po w=0.35 l=50"
    lindex [stab::probe_block $text] 1
} -result {{xbuf hbuf} {xamp vc} {xvcm vcm}}

cleanupTests
