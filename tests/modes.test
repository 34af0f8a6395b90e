package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches modes.tcl]
set pi [expr {acos(-1.0)}]

# 1 kHz sine in mV, crests a quarter period after each whole millisecond as in the trim deck;
# amplitudes is a list of {from amplitude}, each holding from its time on
proc wave {amplitudes step length} {
    global pi
    set times {}
    set values {}
    set count [expr {int(ceil($length/$step - 1e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index*$step}]
        foreach pair $amplitudes {
            lassign $pair from amplitude
            if {$time >= $from} {
                set current $amplitude
            }
        }
        lappend times $time
        lappend values [expr {$current*sin(2*$pi*1e3*$time)}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test troughs {troughs lie half a period after the crests} -body {
    list [modes::trough_before 8.25e-3] [modes::trough_after 8.25e-3] [modes::trough_before 7.75e-3] \
        [modes::trough_after 7.75e-3]
} -result {0.00775 0.00875 0.00775 0.00775}

test retention-known {crests 3 % above the peak before power-down, one crest 8 % above} -body {
    # powered down from 8.25 to 28.25 ms (output 0), back at 515 mV, one 540 mV cycle at 29 ms
    lassign [wave {{0 500} {8.25e-3 0} {28.25e-3 515} {28.75e-3 540} {29.75e-3 515}} 5e-6 33e-3] times values
    lassign [modes::retention $times $values {{8.25e-3 28.25e-3}}] error excess
    list [near $error 3.0 0.01] [near $excess 8.0 0.01]
} -result {1 1}

test retention-restart {a 10 us swing to 1.2 V right after the fall counts as restart time, not as a crest} -body {
    lassign [wave {{0 500} {8.25e-3 0} {28.25e-3 1200} {28.26e-3 515}} 1e-6 33e-3] times values
    lassign [modes::retention $times $values {{8.25e-3 28.25e-3}}] error excess restart
    list [near $error 3.0 0.01] [near $excess 3.0 0.01] [near [expr {1e6*$restart}] 9.0 1.5]
} -result {1 1 1}

test retention-low {crests below the peak before count as an error and no excess} -body {
    lassign [wave {{0 500} {8.25e-3 0} {28.25e-3 450}} 5e-6 33e-3] times values
    lassign [modes::retention $times $values {{8.25e-3 28.25e-3}}] error excess
    list [near $error 10.0 0.01] [expr {$excess == 0}]
} -result {1 1}

test retention-worst-cycle {the worse of two cycles, in either order} -body {
    set first {{0 500} {8.25e-3 0} {28.25e-3 520} {30.75e-3 500} {33e-3 0} {53e-3 510}}
    set second {{0 500} {8.25e-3 0} {28.25e-3 510} {30.75e-3 500} {33e-3 0} {53e-3 520}}
    set results {}
    foreach amplitudes [list $first $second] {
        lassign [wave $amplitudes 5e-6 57e-3] times values
        lassign [modes::retention $times $values {{8.25e-3 28.25e-3} {33e-3 53e-3}}] error excess
        lappend results [format %.2f $error] [format %.2f $excess]
    }
    set results
} -result {4.00 4.00 4.00 4.00}

test retention-short {a capture that ends before the window fails} -body {
    lassign [wave {{0 500} {8.25e-3 0} {28.25e-3 500}} 5e-6 30e-3] times values
    modes::retention $times $values {{8.25e-3 28.25e-3}}
} -returnCodes error -match glob -result {*shorter*}

test wake-known {crests reach 460 mV at 12 ms after a wake at 1 ms} -body {
    lassign [wave {{0 300} {12e-3 460}} 5e-6 20e-3] times values
    format %.3f [modes::wake_ms $times $values 1e-3]
} -result {11.250}

test wake-never {crests that never come within 10 % of 500 mV fail} -body {
    lassign [wave {{0 300}} 5e-6 20e-3] times values
    modes::wake_ms $times $values 1e-3
} -returnCodes error -match glob -result {*never settle*}

test wake-leaves {a crest that leaves the band again restarts the count} -body {
    lassign [wave {{0 300} {5e-3 500} {9e-3 300} {10e-3 500}} 5e-6 20e-3] times values
    format %.3f [modes::wake_ms $times $values 1e-3]
} -result {9.250}

test deviation-order {the largest distance wins in either order, above or below} -body {
    list [modes::deviation_pct {505 480 510} 500] [modes::deviation_pct {510 480 505} 500]
} -result {4.0 4.0}

test deviation-empty {no crest fails} -body {
    modes::deviation_pct {} 500
} -returnCodes error -result {no crest to judge}

test crossing-known {a 400 mV sine passes 250 mV at asin(0.625) of a period} -body {
    lassign [wave {{0 400}} 1e-7 1e-3] times values
    near [expr {1e6*[modes::first_crossing $times $values 0 250]}] 107.45 0.05
} -result 1

test crossing-never {a level above the wave fails} -body {
    lassign [wave {{0 400}} 1e-6 1e-3] times values
    modes::first_crossing $times $values 0 450
} -returnCodes error -match glob -result {*never reach*}

test garbled-capture {a garbled capture fails before any figure} -body {
    trim::read_capture [file join $here cases trim_garbled.txt]
} -returnCodes error -match glob -result {*non-numeric*}

cleanupTests
