#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] trim.tcl]

if {[catch {
    lassign [trim::command_options $argv] corner seed

    set label [expr {$seed eq "" ? "none" : $seed}]
    set folder [file join $trim::root build trim run_${corner}_$label]
    set deck_options [list -corner $corner -seed $seed]
    set result [tester::search [list trim::measure_code $folder $deck_options]]

    set code [dict get $result code]
    set before [dict get $result amplitudes $trim::untrimmed]
    set after [dict get $result amplitude]
    set path [trim::code_file $corner $seed]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [trim::bits $code]
    close $channel
} message]} {
    puts stderr $message
    exit 1
}

foreach trial [dict get $result trials] {
    puts [format "code %s  amplitude %.2f mV" [trim::bits $trial] [dict get $result amplitudes $trial]]
}
puts [format "code found: %s" [trim::bits $code]]
puts [format "error before trim (code 1000): %.2f %%  (%.2f mV)" [tester::error_pct $before] $before]
puts [format "error after trim: %.2f %%  (%.2f mV)" [tester::error_pct $after] $after]
puts "saved in $path"
