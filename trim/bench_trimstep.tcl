#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] trim.tcl]

# trim_step_fine's bound, % of 500 mV
set bound 1.4

if {[catch {
    set folder [trim::signoff_folder trimstep]
    set codes {}
    for {set code 15} {$code >= 0} {incr code -1} {
        lappend codes $code
    }

    # a code step leaves up to 0.9 mV to settle (at slow), which halves each cycle, and the
    # captures must agree within a tenth of a margin near 0.15 % (0.07 mV): 7 cycles a code.
    set options [list -signoff 1 -preset [trim::preset [lindex $codes 0]]]
    set amplitudes [trim::measure_sequence $folder $codes 7e-3 3 $options 12e-3]
    foreach code $codes amplitude $amplitudes {
        puts stderr [format "code %s amplitude %.2f mV" [trim::bits $code] $amplitude]
    }
    set step [trim::step_max_pct $amplitudes]

    set tolerance [expr {[trim::tenth_margin $step $bound max]*$tester::target_mv/100.0}]
    set widest [trim::settle_check $trim::captures $tolerance "a tenth of trim_step_fine's margin"]
    puts stderr [format "captures agree within %.3f mV (%.3f mV allowed)" $widest $tolerance]
} message]} {
    puts stderr $message
    exit 1
}

puts [format "step_max_pct = %.4f" $step]
