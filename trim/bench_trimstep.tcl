#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] trim.tcl]

if {[catch {
    set folder [trim::signoff_folder trimstep]
    set codes {}
    for {set code 15} {$code >= 0} {incr code -1} {
        lappend codes $code
    }
    set peaks [trim::measure_sequence $folder $codes 4e-3 3 {-signoff 1} 10e-3]
    foreach code $codes peak $peaks {
        puts stderr [format "code %s peak %.2f mV" [trim::bits $code] $peak]
    }
} message]} {
    puts stderr $message
    exit 1
}

puts [format "step_max_pct = %.4f" [trim::step_max_pct $peaks]]
