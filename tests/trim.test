package require tcltest
namespace import ::tcltest::*

# scratch folders outside the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] nosval_tests_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
source [file join $here .. trim trim.tcl]
set cases [file join $here cases]

# settled amplitude over the cycles that end with the capture
proc case_amplitude {name cycles} {
    global cases
    lassign [trim::output_mv [trim::read_capture [file join $cases $name]]] times values
    return [tester::settled_amplitude $times $values 1e-3 [lindex $times end] $cycles]
}

proc within {value expected percent} {
    return [expr {abs($value - $expected) <= abs($expected)*$percent/100.0}]
}

# fake measurer: amplitude from a table, every call logged
proc table_measure {table code} {
    lappend ::calls $code
    return [lindex $table $code]
}

proc linear_table {first step} {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table [expr {$first + $step*$code}]
    }
    return $table
}

# settled amplitude, half the peak-to-peak
test amplitude-sine {500 mV sine with its crest and trough between samples} -body {
    set amplitude [case_amplitude trim_sine_500mv.txt 10]
    list [within $amplitude 500.0 0.5] [format %.0f $amplitude]
} -result {1 500}

test amplitude-refined {the parabola is needed: the plain maximum is 1.2 % low} -body {
    set samples [trim::read_capture [file join $cases trim_sine_500mv.txt]]
    set largest 0.0
    foreach sample [lrange $samples end-19 end] {
        lassign $sample time vout vcm
        set largest [expr {max($largest, 1000.0*($vout - $vcm))}]
    }
    list [within $largest 500.0 0.5] [within [case_amplitude trim_sine_500mv.txt 10] 500.0 0.1]
} -result {0 1}

test amplitude-inverted-offset {inverted 400 mV sine 100 mV below a moving vcm is 400 mV, its crest 300 mV} -body {
    set amplitude [case_amplitude trim_sine_inverted_offset.txt 10]
    list [within $amplitude 400.0 0.5] [format %.0f $amplitude]
} -result {1 400}

test amplitude-offset {300 mV sine 100 mV above vcm is 300 mV, its crest 400 mV} -body {
    set amplitude [case_amplitude trim_sine_offset.txt 10]
    list [within $amplitude 300.0 0.5] [format %.0f $amplitude]
} -result {1 300}

test amplitude-uneven {uneven time steps, 450 mV} -body {
    within [case_amplitude trim_sine_uneven.txt 10] 450.0 0.5
} -result 1

test amplitude-last-cycles {only the last cycles count: 300 mV then 500 mV} -body {
    list [format %.0f [case_amplitude trim_settling.txt 10]] [format %.0f [case_amplitude trim_settling.txt 3]] \
        [format %.1f [case_amplitude trim_settling.txt 12]]
} -result {500 500 466.7}

test amplitude-too-few-cycles {five cycles cannot give ten} -body {
    case_amplitude trim_short.txt 10
} -returnCodes error -match glob -result {*shorter than 10 cycles*}

test amplitude-before-load {the cycles before each load edge, not those at the end of the capture} -body {
    set samples [trim::read_capture [file join $cases trim_settling.txt]]
    lmap end {5e-3 15e-3} {format %.1f [tester::mean [trim::capture_amplitudes $samples $end 3]]}
} -result {300.0 500.0}

# settling guard
test cycles-known {amplitude of each cycle: 300 mV, then 500 mV} -body {
    set samples [trim::read_capture [file join $cases trim_settling.txt]]
    lmap amplitude [trim::capture_amplitudes $samples 7e-3 4] {format %.1f $amplitude}
} -result {300.0 300.0 500.0 500.0}

test cycles-short {cycles before the capture fail} -body {
    set samples [trim::read_capture [file join $cases trim_short.txt]]
    trim::capture_amplitudes $samples 5e-3 6
} -returnCodes error -match glob -result {*shorter than 6 cycles*}

test settle-widest {the widest spread, whichever capture holds it} -body {
    set narrow {narrow {500.00 500.02 500.05}}
    set wide {wide {499.90 500.00 499.95}}
    list [format %.3f [trim::settle_check [list $narrow $wide] 0.2 test]] \
        [format %.3f [trim::settle_check [list $wide $narrow] 0.2 test]]
} -result {0.100 0.100}

test settle-refused {a capture wider than the tolerance fails and is named, in either order} -body {
    set good {good {500.00 500.02 500.05}}
    set bad {bad {499.70 500.00 499.85}}
    list [catch {trim::settle_check [list $good $bad] 0.2 "a test's margin"} first] \
        [string match "*capture bad not settled*0.300 mV*0.200 mV*a test's margin*" $first] \
        [catch {trim::settle_check [list $bad $good] 0.2 test} second] [string match "*capture bad*" $second]
} -result {1 1 1 1}

test settle-no-margin {a figure at or past its bound leaves nothing to judge against} -body {
    trim::settle_check {{only {500.0 500.0 500.0}}} 0.0 test
} -returnCodes error -match glob -result {*no margin left*}

test settle-garbled {a crest or tolerance that is no number, or too few crests, fails} -body {
    list [catch {trim::settle_check {{a {500.0 nan 500.0}}} 0.2 test}] \
        [catch {trim::settle_check {{a {500.0 500.0 500.0}}} x test}] \
        [catch {trim::settle_check {{a {500.0}}} 0.2 test}] \
        [catch {trim::settle_check {} 0.2 test}]
} -result {1 1 1 1}

test tenth-margin {a tenth of the distance inside a bound, below a max or above a min} -body {
    list [format %.4f [trim::tenth_margin 1.26 1.4 max]] [format %.3f [trim::tenth_margin 7.3 0 min]] \
        [format %.2f [trim::tenth_margin 4.5 4 max]] [catch {trim::tenth_margin 1 2 middle}] \
        [catch {trim::tenth_margin nan 2 max}]
} -result {0.0140 0.730 -0.05 1 1}

# a trimstep deck at tt: code 1110 loaded at 12.06 ms after code 1111. Three cycles after the load
# its cycle amplitudes still move by 0.22 mV; seven cycles after, by 0.007 mV. trim_step_fine's figure
# there was 1.218 %, so a tenth of its margin is 0.091 mV.
test settle-captured {the unsettled capture of a staircase is refused, the settled one passes} -body {
    set samples [trim::read_capture [file join $cases trim_step_capture.txt]]
    set tolerance [expr {[trim::tenth_margin 1.218 1.4 max]*5.0}]
    set early [list early [trim::capture_amplitudes $samples 15.06e-3 3]]
    set late [list late [trim::capture_amplitudes $samples 19.06e-3 3]]
    list [catch {trim::settle_check [list $late $early] $tolerance test} message] \
        [string match "*capture early not settled*" $message] \
        [format %.3f [trim::settle_check [list $late] $tolerance test]]
} -result {1 1 0.007}

# register windows of a staircase
test hold-windows {each code from the end of its load pulse to just before the next edge} -body {
    lmap window [trim::hold_windows {15 8 0} {60e-6 7.06e-3 13.06e-3} {7.06e-3 13.06e-3 19.06e-3}] {
        lassign $window start stop code
        format "%.5f %.7f %d" $start $stop $code
    }
} -result {{0.00007 0.0070599 15} {0.00707 0.0130599 8} {0.01307 0.0190599 0}}

test hold-windows-lengths {lists of different lengths fail} -body {
    trim::hold_windows {15 8} {60e-6} {7.06e-3 13.06e-3}
} -returnCodes error -match glob -result {*2 codes, 1 edges*}

# the register outputs of a trimstep deck at slow at the sign-off's reltol of 1e-3: code 0010
# loaded at 58.06 ms, trim3 rising at 60.319 ms with no edge on any input
test register-captured-flip {the hold of the flipped code fails, its span before the flip passes} -body {
    set path [file join $cases trim_register_flip.txt]
    list [catch {measure::register_check $path [trim::hold_windows {2} {58.06e-3} {62.06e-3}]} message] \
        [string match "*trim3 reads 1.7*at 0.0603189*code 0010 needs 0*" $message] \
        [measure::register_check $path {{58.3e-3 60.3e-3 2}}]
} -result {1 1 1}

# preset hold states
test preset-codes {h on the code's tap, ch at -0.2 V} -body {
    list [trim::preset 8] [trim::preset 15] [trim::preset 0] [catch {trim::preset 16}]
} -result {{1.0780 0.8900} {1.1200 0.9320} {1.0300 0.8420} 1}

# broken captures
test capture-missing {a missing capture is an error} -body {
    trim::read_capture [file join $cases trim_no_such_capture.txt]
} -returnCodes error -match glob -result {*is missing*}

test capture-empty {a capture with no samples is an error} -body {
    trim::read_capture [file join $cases trim_empty.txt]
} -returnCodes error -match glob -result {*is empty*}

test capture-zero-bytes {a zero-byte capture is an error} -setup {
    set path [makeFile "" trim_zero.txt]
    set channel [open $path w]
    close $channel
} -body {
    trim::read_capture $path
} -cleanup {
    removeFile trim_zero.txt
} -returnCodes error -match glob -result {*is empty*}

test capture-truncated {a truncated last line is an error} -body {
    trim::read_capture [file join $cases trim_truncated.txt]
} -returnCodes error -match glob -result {*has 2 fields*}

test capture-garbled {a non-numeric field is an error} -body {
    trim::read_capture [file join $cases trim_garbled.txt]
} -returnCodes error -match glob -result {*line 102 has a non-numeric field '6.78217233e-O1'*}

test capture-nan {a nan field is an error} -body {
    trim::read_capture [file join $cases trim_nan_field.txt]
} -returnCodes error -match glob -result {*non-numeric field 'nan'*}

test capture-times {the two time columns must agree} -setup {
    set path [makeFile " 0 0.6 0 0.6\n 1e-5 0.7 2e-5 0.6" trim_times.txt]
} -body {
    trim::read_capture $path
} -cleanup {
    removeFile trim_times.txt
} -returnCodes error -match glob -result {*two different times*}

# search
test search-upper-nearer {final code 0111 below, upper neighbour nearer} -setup {
    set ::calls {}
} -body {
    set result [tester::search [list table_measure [linear_table 430.0 9.0]]]
    list [trim::bits [dict get $result code]] [dict get $result amplitude] [lmap code $::calls {trim::bits $code}]
} -result {1000 502.0 {1000 0100 0110 0111}}

test search-lower-nearer {final code 0111 below, kept when nearer} -setup {
    set ::calls {}
} -body {
    set result [tester::search [list table_measure [linear_table 435.0 9.0]]]
    list [trim::bits [dict get $result code]] [dict get $result amplitude] [lmap code $::calls {trim::bits $code}]
} -result {0111 498.0 {1000 0100 0110 0111}}

test search-from-above-lower {last trial 0111 above, final 0110 nearer} -setup {
    set ::calls {}
} -body {
    set result [tester::search [list table_measure [linear_table 445.0 9.0]]]
    list [trim::bits [dict get $result code]] [dict get $result amplitude] [lmap code $::calls {trim::bits $code}]
} -result {0110 499.0 {1000 0100 0110 0111}}

test search-from-above-upper {last trial 0111 above, upper 0111 nearer} -setup {
    set ::calls {}
} -body {
    set result [tester::search [list table_measure [linear_table 441.0 9.0]]]
    list [trim::bits [dict get $result code]] [dict get $result amplitude] [lmap code $::calls {trim::bits $code}]
} -result {0111 504.0 {1000 0100 0110 0111}}

test search-all-below {every code below 500 mV gives 1111} -body {
    trim::bits [dict get [tester::search [list table_measure [linear_table 300.0 5.0]]] code]
} -result 1111

test search-all-above {every code above 500 mV gives the nearer of 0000 and 0001} -setup {
    set ::calls {}
} -body {
    set result [tester::search [list table_measure [linear_table 520.0 5.0]]]
    list [trim::bits [dict get $result code]] [lmap code $::calls {trim::bits $code}]
} -result {0000 {1000 0100 0010 0001 0000}}

test search-bad-measure {a measurer that gives no number is an error} -body {
    tester::search [list apply {{code} {return "no peak"}}]
} -returnCodes error -match glob -result {*gave 'no peak'*}

test search-measure-fails {a failing measurer stops the search} -body {
    tester::search [list apply {{code} {error "ngspice failed"}}]
} -returnCodes error -result {ngspice failed}

# figures that pick a worst
test worst-error-orders {the worst distance in either order} -body {
    list [trim::worst_error_pct {480.0 515.0}] [trim::worst_error_pct {515.0 480.0}] \
        [trim::worst_error_pct {490.0 510.0 530.0 495.0}]
} -result {4.0 4.0 6.0}

test margin-orders {the smaller distance inside, negative outside} -body {
    list [trim::margin_pct 450.0 520.0] [trim::margin_pct 480.0 550.0] [trim::margin_pct 510.0 560.0]
} -result {4.0 4.0 -2.0}

test step-orders {the largest step, codes up or down} -body {
    list [trim::step_max_pct {540.0 530.0 515.0 510.0}] [trim::step_max_pct {510.0 515.0 530.0 540.0}]
} -result {3.0 3.0}

test codes {codes and bits} -body {
    list [trim::bits 8] [trim::bits 0] [trim::code_of 1011] [catch {trim::bits 16}] [catch {trim::code_of 10x1}]
} -result {1000 0000 11 1 1}

# deck writer
test deck-unknown-corner {an unknown corner is an error} -body {
    trim::model_header xx
} -returnCodes error -match glob -result {*unknown corner 'xx'*}

test deck-unknown-kit {a kit that is not installed is an error} -body {
    trim::model_header tt "" nokit
} -returnCodes error -match glob -result {*no model library for kit 'nokit'*}

test deck-bad-seed {a seed must be an integer} -body {
    trim::model_header ss three
} -returnCodes error -match glob -result {*seed 'three'*}

test deck-corner-models {slow corner: ss devices, high resistance and capacitance, 1.71 V, 0 C, mismatch} -body {
    set header [trim::model_header ss 3]
    list [regexp {parameters_fet_ss\.spice} $header] [regexp {parameters_res_high\.spice} $header] \
        [regexp {parameters_cap_high\.spice} $header] [regexp {res_high__cap_high\.spice} $header] \
        [regexp {mc_mm_switch=1} $header] [regexp {\.option seed=3} $header] \
        [regexp {\.temp 0\n} $header] [regexp {vdd=1.71 } $header] [regexp {\.option reltol=1e-4} $header]
} -result {1 1 1 1 1 1 1 1 1}

test deck-no-mismatch {no seed, no mismatch} -body {
    set header [trim::model_header ff]
    list [regexp {mc_mm_switch=0} $header] [regexp {seed} $header] [regexp {parameters_res_low} $header] \
        [regexp {\.temp 70\n} $header]
} -result {1 0 1 1}

test deck-signoff {signoff deck: header, netlist, the blocks above the leaf cells, overrides after them} -setup {
    set header [makeFile "* header" trim_header.spice]
    set netlist [makeFile "* netlist" trim_netlist.spice]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
} -body {
    set text [dict get [trim::deck -codes {5} -signoff 1 -vdd 1.71 -temp 70] text]
    set lines [split $text \n]
    set agc [lsearch -glob $lines ".include */spice/nosval_agc.spice"]
    set diff [lsearch -glob $lines ".include */spice/nosval_mode.spice"]
    list [lindex $lines 0] [lsearch -exact $lines ".include $header"] [lsearch -exact $lines ".include $netlist"] \
        $agc [expr {$diff > $agc}] \
        [expr {[lsearch -exact $lines ".temp 70"] - $diff}] [expr {[lsearch -exact $lines ".param vdd=1.71"] - $diff}] \
        [expr {[lsearch -exact $lines "xagc vdd 0 vin vout vcm vref ibias d3 d2 d1 d0 ld rstn pwrdn gain_hold nosval_agc"] > 0}] \
        [expr {[lsearch -exact $lines ".ic v(xagc.h)=1.078 v(xagc.vc)=0.89"] > 0}] \
        [expr {[lsearch -exact $lines "set num_threads=1"] > 0}] \
        [expr {[lsearch -exact $lines "vsig vin_s vcm sin(0 0.25 1000.0)"] > 0}] \
        [expr {[lsearch -exact $lines "vld ld_s 0 pwl(0 0 6e-05 0 6.0002e-05 {vdd} 7e-05 {vdd} 7.0002e-05 0)"] > 0}] \
        [expr {[lsearch -exact $lines "vd2 d2_s 0 pwl(0 0 4e-05 0 4.0002e-05 {vdd})"] > 0}] \
        [expr {[lsearch -exact $lines "vd1 d1_s 0 pwl(0 0 4e-05 0 4.0002e-05 0)"] > 0}]
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
    removeFile trim_header.spice
    removeFile trim_netlist.spice
} -result {{nosval trim run, codes 0101} 1 2 3 1 1 2 1 1 1 1 1 1 1}

test deck-signoff-missing {signoff mode without a header is an error} -setup {
    set saved [array get ::env SIGNOFF_*]
    catch {unset ::env(SIGNOFF_HEADER)}
} -body {
    trim::deck -codes {8} -signoff 1
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER does not name a file*}

test deck-sequence {three codes held 6 ms: load edges and stop time} -body {
    set run [trim::deck -codes {15 8 0} -hold 6e-3 -corner tt]
    list [lmap edge [dict get $run edges] {format %.5f $edge}] [format %.5f [dict get $run stop]]
} -result {{0.00006 0.00606 0.01206} 0.01806}

test deck-first-hold {the first code held 10 ms, the others 6 ms} -body {
    set run [trim::deck -codes {15 8 0} -hold 6e-3 -first_hold 10e-3 -corner tt]
    list [lmap edge [dict get $run edges] {format %.5f $edge}] [format %.5f [dict get $run stop]]
} -result {{0.00006 0.01006 0.01606} 0.02206}

test deck-reltol {a deck's own tolerances follow the models; none by default} -setup {
    set header [makeFile "* header" trim_header.spice]
    set netlist [makeFile "* netlist" trim_netlist.spice]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
} -body {
    set lines [split [dict get [trim::deck -codes {5} -signoff 1 -reltol 1e-3 -trtol 2] text] \n]
    set plain [split [dict get [trim::deck -codes {5} -signoff 1] text] \n]
    set netlist_line [lsearch -exact $lines ".include $netlist"]
    list [expr {[lsearch -exact $lines ".option reltol=1e-3"] > $netlist_line}] \
        [expr {[lsearch -exact $lines ".option trtol=2"] > $netlist_line}] \
        [lsearch -glob $plain "*reltol*"] [lsearch -glob $plain "*trtol*"] \
        [catch {trim::deck -codes {5} -signoff 1 -reltol tight}] [catch {trim::deck -codes {5} -signoff 1 -trtol 0}] \
        [catch {trim::deck -codes {5} -signoff 1 -trtol loose}]
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
    removeFile trim_header.spice
    removeFile trim_netlist.spice
} -result {1 1 -1 -1 1 1 1}

# the register's decks tighten the truncation tolerance below ngspice's 7 at the sign-off's reltol
test register-tolerances {decks that load a code run at reltol 1e-3 and trtol 0.7} -body {
    list $trim::register_reltol $trim::register_trtol
} -result {1e-3 0.7}

test deck-bad-code {a code outside 0 to 15 is an error} -body {
    trim::deck -codes {16}
} -returnCodes error -match glob -result {*code '16'*}

# ngspice driver on small decks without kit models
test ngspice-capture {a known sine through ngspice and wrdata} -setup {
    set folder [makeDirectory trim_ngspice_sine]
} -body {
    set text "sine on vcm\nvcm vcm 0 0.6\nrcm vcm 0 1k\nvsig vout vcm sin(0 0.5 1k)\nrout vout 0 1k\n"
    append text ".control\nset num_threads=1\ntran 10u 12m 1m 10u\nwrdata capture.txt v(vout) v(vcm)\n.endc\n.end\n"
    lassign [trim::output_mv [trim::simulate $folder $text]] times values
    within [tester::settled_peak $times $values 1e-3 12e-3 10] 500.0 0.5
} -cleanup {
    removeDirectory trim_ngspice_sine
} -result 1

test ngspice-error {an ngspice error line is an error} -setup {
    set folder [makeDirectory trim_ngspice_error]
} -body {
    set text "broken deck\nr1 a 0 1k\nx1 a 0 no_such_cell\n.control\nset num_threads=1\ntran 10u 1m\nwrdata capture.txt v(a) v(a)\n.endc\n.end\n"
    trim::simulate $folder $text
} -cleanup {
    removeDirectory trim_ngspice_error
} -returnCodes error -match glob -result {trim: ngspice *}

test ngspice-error-line {an error line fails the run even when ngspice exits with 0} -setup {
    set folder [makeDirectory trim_ngspice_line]
} -body {
    set text "stray vector\nvcm vcm 0 0.6\nrcm vcm 0 1k\nvsig vout vcm sin(0 0.5 1k)\nrout vout 0 1k\n"
    append text ".control\nset num_threads=1\ntran 10u 12m 1m 10u\nwrdata capture.txt v(vout) v(vcm)\n"
    append text "let spare = v(no_such_node)\n.endc\n.end\n"
    trim::simulate $folder $text
} -cleanup {
    removeDirectory trim_ngspice_line
} -returnCodes error -match glob -result {*ngspice reported 'Error:*}

test ngspice-no-capture {a run that writes no capture is an error} -setup {
    set folder [makeDirectory trim_ngspice_quiet]
} -body {
    set text "no capture\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    trim::simulate $folder $text
} -cleanup {
    removeDirectory trim_ngspice_quiet
} -returnCodes error -match glob -result {*capture.txt is missing*}

test options {command-line options, an empty seed means none} -body {
    list [trim::parse_options {-corner ss -seed 3} {-corner tt -seed ""}] \
        [trim::parse_options {-corner ff -seed} {-corner tt -seed ""}] \
        [catch {trim::parse_options {-process ss} {-corner tt -seed ""}}]
} -result {{-corner ss -seed 3} {-corner ff -seed {}} 1}

cleanupTests
file delete -force $scratch
