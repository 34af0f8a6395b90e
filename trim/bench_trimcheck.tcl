#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] trim.tcl]

# amplitude_trimmed's bound, % of 500 mV
set bound 4.0

if {[catch {
    set folder [trim::signoff_folder trimcheck]
    set result [tester::search [list trim::measure_code [file join $folder trim] {-signoff 1 -vdd 1.8 -temp 27}]]
    set code [dict get $result code]

    set peaks {}
    foreach vdd {1.71 1.89} {
        foreach temp {0 70} {
            set run [file join $folder [format %sv_%sc $vdd $temp]]
            set peak [trim::measure_code $run [list -signoff 1 -vdd $vdd -temp $temp] $code]
            puts stderr [format "vdd %.2f V temp %d C peak %.2f mV" $vdd $temp $peak]
            lappend peaks $peak
        }
    }
    set error [trim::worst_error_pct $peaks]

    # the search's captures choose the code, so they are held to the same margin
    set tolerance [expr {[trim::tenth_margin $error $bound max]*$tester::target_mv/100.0}]
    set widest [trim::settle_check $trim::captures $tolerance "a tenth of amplitude_trimmed's margin"]
    puts stderr [format "captures agree within %.3f mV (%.3f mV allowed)" $widest $tolerance]
} message]} {
    puts stderr $message
    exit 1
}

puts [format "amp_err_pct = %.4f" $error]
puts "code = $code"
