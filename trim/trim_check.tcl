#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] trim.tcl]

if {[catch {
    lassign [trim::command_options $argv] corner seed

    # the saved code, or a fresh trim
    set path [trim::code_file $corner $seed]
    if {![file isfile $path]} {
        set arguments [list -corner $corner]
        if {$seed ne ""} {
            lappend arguments -seed $seed
        }
        exec [info nameofexecutable] [file join $trim::root trim run_trim.tcl] {*}$arguments >@ stdout 2>@ stderr
    }
    set channel [open $path r]
    set code [trim::code_of [string trim [read $channel]]]
    close $channel

    set label [expr {$seed eq "" ? "none" : $seed}]
    set amplitudes {}
    set rows {}
    foreach vdd {1.71 1.89} {
        foreach temp {0 70} {
            set folder [file join $trim::root build trim check_${corner}_$label [format %sv_%sc $vdd $temp]]
            set amplitude [trim::measure_code $folder [list -corner $corner -seed $seed -vdd $vdd -temp $temp] $code]
            lappend amplitudes $amplitude
            lappend rows [list $vdd $temp $amplitude]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

puts "code [trim::bits $code] on corner $corner"
foreach row $rows {
    lassign $row vdd temp amplitude
    puts [format "vdd %.2f V  temp %3d C  amplitude %.2f mV  error %.2f %%" $vdd $temp $amplitude \
        [tester::error_pct $amplitude]]
}
puts [format "worst error: %.2f %%" [trim::worst_error_pct $amplitudes]]
