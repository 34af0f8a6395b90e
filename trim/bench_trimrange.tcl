#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] trim.tcl]

# bounds of trim_range and of the stretch row untrimmed, % of 500 mV
set range_bound 0.0
set untrimmed_bound 5.0

if {[catch {
    set folder [trim::signoff_folder trimrange]

    # holds of each code. At slow a step of seven or eight codes leaves about 1 mV to settle after
    # 4 ms, halving each cycle, and with mismatch the amplitude's margins come down to about 2 % of
    # trim_range and a few hundredths of a percent of untrimmed (a seed at 4.92 %, whose code 1000
    # capture must agree within 0.043 mV).
    set codes {15 8 0}
    set holds {8e-3 10e-3 6e-3}
    set stop [expr {$trim::first_edge + [tcl::mathop::+ {*}$holds]}]
    set options [list -signoff 1 -preset [trim::preset [lindex $codes 0]] -stop $stop]
    lassign [trim::measure_sequence $folder $codes [lindex $holds 1] 3 $options [lindex $holds 0]] \
        highest untrimmed lowest
    puts stderr [format "amplitude 1111 %.2f mV, 1000 %.2f mV, 0000 %.2f mV" $highest $untrimmed $lowest]
    set margin [trim::margin_pct $lowest $highest]
    set error [tester::error_pct $untrimmed]

    # The end codes feed trim_range and code 1000 the stretch row, which gates nothing. Near or
    # past its bound that capture is held to trim_range's margin instead, so that a stretch figure
    # close to 5 % cannot leave trim_range without a value.
    set range_tolerance [expr {[trim::tenth_margin $margin $range_bound min]*$tester::target_mv/100.0}]
    set untrimmed_tolerance [expr {[trim::tenth_margin $error $untrimmed_bound max]*$tester::target_mv/100.0}]
    set reason "a tenth of untrimmed's margin"
    if {$untrimmed_tolerance < $range_tolerance} {
        set untrimmed_tolerance $range_tolerance
        set reason "a tenth of trim_range's margin, the larger of the two"
    }
    lassign $trim::captures first middle last
    trim::settle_check [list $first $last] $range_tolerance "a tenth of trim_range's margin"
    trim::settle_check [list $middle] $untrimmed_tolerance $reason
} message]} {
    puts stderr $message
    exit 1
}

puts [format "margin_pct = %.4f" $margin]
puts [format "untrimmed_err_pct = %.4f" $error]
