package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. trim tester.tcl]
set pi [expr {acos(-1.0)}]

# 1 kHz sine sampled every step from 0 past length; the amplitude changes to second at change
proc sine {first second change offset step length} {
    global pi
    set times {}
    set values {}
    set count [expr {int(ceil($length/$step - 1e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index*$step}]
        set amplitude [expr {$time < $change ? $first : $second}]
        lappend times $time
        lappend values [expr {$offset + $amplitude*sin(2*$pi*1e3*$time)}]
    }
    return [list $times $values]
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

# settled peak
test settled-sine {500 mV sine with its crests between samples} -body {
    lassign [sine 500.0 500.0 1.0 0.0 37e-6 8e-3] times values
    set peak [tester::settled_peak $times $values 1e-3 8e-3 5]
    list [within $peak 500.0 0.05] [format %.1f $peak]
} -result {1 500.0}

test settled-sign {inverted 300 mV sine 100 mV above zero peaks at 400 mV, not -200 mV} -body {
    lassign [sine -300.0 -300.0 1.0 100.0 23e-6 6e-3] times values
    format %.1f [tester::settled_peak $times $values 1e-3 6e-3 3]
} -result 400.0

test settled-stop-rising {300 mV then 500 mV: the cycles that end at each stop} -body {
    lassign [sine 300.0 500.0 5e-3 0.0 10e-6 10e-3] times values
    list [format %.1f [tester::settled_peak $times $values 1e-3 5e-3 3]] \
        [format %.1f [tester::settled_peak $times $values 1e-3 10e-3 3]] \
        [format %.1f [tester::settled_peak $times $values 1e-3 7e-3 4]]
} -result {300.0 500.0 400.0}

test settled-stop-falling {500 mV then 300 mV: the cycles that end at each stop} -body {
    lassign [sine 500.0 300.0 5e-3 0.0 10e-6 10e-3] times values
    list [format %.1f [tester::settled_peak $times $values 1e-3 5e-3 3]] \
        [format %.1f [tester::settled_peak $times $values 1e-3 10e-3 3]] \
        [format %.1f [tester::settled_peak $times $values 1e-3 7e-3 4]]
} -result {500.0 300.0 400.0}

test cycle-peaks-sine {one crest a period, at a quarter period, with its height} -body {
    lassign [sine 0.5 0.5 1.0 0.0 30e-6 4e-3] times values
    lmap peak [tester::cycle_peaks $times $values 1e-3 0.0 4e-3] {
        lassign $peak time value
        list [format %.1f [expr {1e6*$time}]] [format %.4f $value]
    }
} -result {{250.0 0.5000} {1250.0 0.5000} {2250.0 0.5000} {3250.0 0.5000}}

# settled amplitude, half the peak-to-peak
test amplitude-offset {300 mV sine 100 mV above zero: amplitude 300 mV where the crest reads 400 mV} -body {
    lassign [sine 300.0 300.0 1.0 100.0 37e-6 8e-3] times values
    list [format %.1f [tester::settled_amplitude $times $values 1e-3 8e-3 3]] \
        [format %.1f [tester::settled_peak $times $values 1e-3 8e-3 3]]
} -result {300.0 400.0}

test amplitude-sign {inverted 300 mV sine 100 mV below zero is 300 mV, not -300 mV} -body {
    lassign [sine -300.0 -300.0 1.0 -100.0 23e-6 6e-3] times values
    format %.1f [tester::settled_amplitude $times $values 1e-3 6e-3 3]
} -result 300.0

test amplitude-stop {300 mV then 500 mV: the cycles that end at each stop, either way} -body {
    lassign [sine 300.0 500.0 5e-3 0.0 10e-6 10e-3] times rising
    lassign [sine 500.0 300.0 5e-3 0.0 10e-6 10e-3] times falling
    list [format %.1f [tester::settled_amplitude $times $rising 1e-3 5e-3 3]] \
        [format %.1f [tester::settled_amplitude $times $rising 1e-3 7e-3 4]] \
        [format %.1f [tester::settled_amplitude $times $falling 1e-3 7e-3 4]]
} -result {300.0 400.0 400.0}

test cycle-amplitudes {one amplitude a period, crest and trough of the same period} -body {
    lassign [sine 0.2 0.4 2e-3 0.05 30e-6 4e-3] times values
    lmap amplitude [tester::cycle_amplitudes $times $values 1e-3 0.0 4e-3] {format %.4f $amplitude}
} -result {0.2000 0.2000 0.4000 0.4000}

test amplitude-garbled {a value that is not a number, or a short capture, fails} -body {
    lassign [sine 500.0 500.0 1.0 0.0 10e-6 6e-3] times values
    list [catch {tester::settled_amplitude $times [lreplace $values 400 400 4.5e-O1] 1e-3 6e-3 3} message] \
        [string match "*'4.5e-O1' is not a pair of numbers*" $message] \
        [catch {tester::settled_amplitude $times $values 1e-3 7e-3 3} message] \
        [string match "*shorter than 3 cycles*" $message] \
        [catch {tester::settled_amplitude $times $values 1e-3 6e-3 0}]
} -result {1 1 1 1 1}

# broken captures
test settled-short-start {a capture that starts inside the window fails} -body {
    lassign [sine 500.0 500.0 1.0 0.0 10e-6 6e-3] times values
    tester::settled_peak [lrange $times 150 end] [lrange $values 150 end] 1e-3 6e-3 5
} -returnCodes error -match glob -result {*shorter than 5 cycles*}

test settled-short-end {a capture that ends before stop fails} -body {
    lassign [sine 500.0 500.0 1.0 0.0 10e-6 6e-3] times values
    tester::settled_peak $times $values 1e-3 7e-3 3
} -returnCodes error -match glob -result {*shorter than 3 cycles*}

test settled-gap {a period without a sample fails} -body {
    lassign [sine 500.0 500.0 1.0 0.0 10e-6 6e-3] times values
    set keep [lmap time $times {expr {$time < 2e-3 || $time >= 3.05e-3}}]
    set times [lmap time $times flag $keep {if {$flag} {set time} continue}]
    set values [lmap value $values flag $keep {if {$flag} {set value} continue}]
    tester::settled_peak $times $values 1e-3 6e-3 5
} -returnCodes error -match glob -result {*no sample in the period*}

test settled-lengths {times and values of different lengths fail} -body {
    lassign [sine 500.0 500.0 1.0 0.0 10e-6 6e-3] times values
    tester::settled_peak $times [lrange $values 0 end-1] 1e-3 6e-3 3
} -returnCodes error -match glob -result {*601 times but 600 values*}

test settled-garbled {a value that is not a number fails} -body {
    lassign [sine 500.0 500.0 1.0 0.0 10e-6 6e-3] times values
    tester::settled_peak $times [lreplace $values 400 400 4.5e-O1] 1e-3 6e-3 3
} -returnCodes error -match glob -result {*'4.5e-O1' is not a pair of numbers*}

test settled-nan {a nan value fails} -body {
    lassign [sine 500.0 500.0 1.0 0.0 10e-6 6e-3] times values
    tester::settled_peak [lreplace $times 300 300 nan] $values 1e-3 6e-3 3
} -returnCodes error -match glob -result {*'nan'*}

test settled-backwards {a time that goes back fails} -body {
    lassign [sine 500.0 500.0 1.0 0.0 10e-6 6e-3] times values
    tester::settled_peak [lreplace $times 500 500 1e-3] $values 1e-3 6e-3 3
} -returnCodes error -match glob -result {*goes back*}

test settled-empty {an empty capture fails} -body {
    tester::settled_peak {} {} 1e-3 6e-3 3
} -returnCodes error -match glob -result {*only 0 samples*}

test settled-bad-arguments {no cycles, a fraction of a cycle or no period fail} -body {
    lassign [sine 500.0 500.0 1.0 0.0 10e-6 6e-3] times values
    list [catch {tester::settled_peak $times $values 1e-3 6e-3 0}] \
        [catch {tester::settled_peak $times $values 1e-3 6e-3 2.5}] \
        [catch {tester::settled_peak $times $values 0 6e-3 3}] \
        [catch {tester::settled_peak $times $values 1e-3 end 3}]
} -result {1 1 1 1}

test cycle-peaks-no-period {a window shorter than a period fails} -body {
    lassign [sine 500.0 500.0 1.0 0.0 10e-6 6e-3] times values
    tester::cycle_peaks $times $values 1e-3 2e-3 2.5e-3
} -returnCodes error -match glob -result {*no whole period*}

# search
test search-tie {equal distances keep the lower code} -setup {
    set ::calls {}
} -body {
    set result [tester::search [list table_measure [linear_table 455.0 10.0]]]
    list [dict get $result code] [dict get $result amplitude] $::calls
} -result {4 495.0 {8 4 6 5}}

test search-result {every trial is measured once and kept with its amplitude} -setup {
    set ::calls {}
} -body {
    set result [tester::search [list table_measure [linear_table 300.0 5.0]]]
    list [dict get $result code] [dict get $result trials] $::calls [dict get $result amplitudes]
} -result {15 {8 12 14 15} {8 12 14 15} {8 340.0 12 360.0 14 370.0 15 375.0}}

test search-nan {a measurer that gives nan is an error} -body {
    tester::search [list apply {{code} {return nan}}]
} -returnCodes error -match glob -result {*gave 'nan' for code 1000*}

test error-both-sides {error in percent above and below 500 mV} -body {
    list [tester::error_pct 480.0] [tester::error_pct 520.0] [tester::error_pct 500.0]
} -result {4.0 4.0 0.0}

cleanupTests
