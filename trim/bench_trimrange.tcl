#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] trim.tcl]

if {[catch {
    set folder [trim::signoff_folder trimrange]
    lassign [trim::measure_sequence $folder {15 8 0} 6e-3 3 {-signoff 1} 9e-3] highest untrimmed lowest
    puts stderr [format "peak 1111 %.2f mV, 1000 %.2f mV, 0000 %.2f mV" $highest $untrimmed $lowest]
} message]} {
    puts stderr $message
    exit 1
}

puts [format "margin_pct = %.4f" [trim::margin_pct $lowest $highest]]
puts [format "untrimmed_err_pct = %.4f" [tester::error_pct $untrimmed]]
