#!/usr/bin/env tclsh
# usage: tclsh trim/bench_trimcheck.tcl [sample], from signoff
source [file join [file dirname [file normalize [info script]]] trim.tcl]

# amplitude_trimmed's bound, % of 500 mV, which amplitude_trimmed_transistors shares
set bound 4.0

if {[catch {
    set mode [lindex $argv 0]
    if {$mode ni {"" sample}} {
        return -code error "trimcheck: unknown mode '$mode'"
    }
    set bench [expr {$mode eq "" ? "trimcheck" : "trimsample"}]
    set folder [trim::signoff_folder $bench]
    set result [tester::search [list trim::measure_code [file join $folder trim] {-signoff 1 -vdd 1.8 -temp 27}]]
    set code [dict get $result code]

    # the whole ranges without mismatch; with mismatch, the search's own condition and the corner's
    if {$mode eq ""} {
        set conditions {{1.71 0} {1.71 70} {1.89 0} {1.89 70}}
        set amplitudes {}
    } else {
        set conditions {}
        set amplitudes [list [dict get $result amplitude]]
        set corner [list $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP)]
        if {[lindex $corner 0] != 1.8 || [lindex $corner 1] != 27} {
            lappend conditions $corner
        }
    }
    foreach condition $conditions {
        lassign $condition vdd temp
        set run [file join $folder [format %sv_%sc $vdd $temp]]
        set amplitude [trim::measure_code $run [list -signoff 1 -vdd $vdd -temp $temp] $code]
        puts stderr [format "vdd %.2f V temp %d C amplitude %.2f mV" $vdd $temp $amplitude]
        lappend amplitudes $amplitude
    }
    set error [trim::worst_error_pct $amplitudes]
    puts [format "amp_err_pct = %.4f" $error]
    puts "code = $code"

    # the search's captures choose the code, so they are held to the same margin
    set tolerance [expr {[trim::tenth_margin $error $bound max]*$tester::target_mv/100.0}]
    set widest [trim::settle_check $trim::captures $tolerance "a tenth of the row's margin"]
    puts stderr [format "captures agree within %.3f mV (%.3f mV allowed)" $widest $tolerance]
} message]} {
    puts stderr $message
    exit 1
}
