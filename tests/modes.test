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
    set first {{0 500} {8.25e-3 0} {28.25e-3 520} {30.75e-3 500} {36e-3 0} {56e-3 510}}
    set second {{0 500} {8.25e-3 0} {28.25e-3 510} {30.75e-3 500} {36e-3 0} {56e-3 520}}
    set results {}
    foreach amplitudes [list $first $second] {
        lassign [wave $amplitudes 5e-6 60e-3] times values
        lassign [modes::retention $times $values {{8.25e-3 28.25e-3} {36e-3 56e-3}}] error excess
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

# wake capture as wrdata writes it: seek, o1, d, h and vdd, 2 us apart. The seek falls at fall,
# o1 rests at 1.5 V and dips to 0.35 V for 60 us at each time of drives, and d rises above h for
# 60 us by each {time height} of conducts. At the end of the hold state, at 1.264 ms, d is kicked
# 80 mV above h for 1 us and o1 dips to 0.7 V for 4 us.
proc seek_capture {path fall drives conducts {supply 1.8} {length 16e-3}} {
    global pi
    set channel [open $path w]
    set count [expr {int(round($length/2e-6))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index*2e-6}]
        set seek [expr {$supply*min(1.0, max(0.0, ($fall + 1e-6 - $time)/2e-6))}]
        set h 1.09
        set d $h
        set o1 1.5
        if {abs($time - 1.264e-3) < 0.5e-6} {
            set d [expr {$h + 0.08}]
        }
        if {abs($time - 1.266e-3) < 2.5e-6} {
            set o1 0.7
        }
        foreach at $drives {
            if {abs($time - $at) < 30e-6} {
                set o1 [expr {1.5 - 1.15*cos($pi*($time - $at)/60e-6)}]
            }
        }
        foreach crest $conducts {
            lassign $crest at height
            if {abs($time - $at) < 30e-6} {
                set d [expr {$h + $height*cos($pi*($time - $at)/60e-6)}]
            }
        }
        puts $channel [format " %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e" \
            $time $seek $time $o1 $time $d $time $h $time $supply]
    }
    close $channel
}

proc rounded {figures} {
    return [lmap value $figures {
        if {[string is double -strict $value]} {format %.3f $value} else {set value}
    }]
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] nosval_modes_tests_[pid]]
file mkdir $scratch

# as at slow: the output stage drives at 12.268 and 13.27 ms before d first rises above h at 14.26 ms
set slow_drives {12.268e-3 13.27e-3 14.26e-3 15.256e-3}
set slow_conducts {{14.26e-3 0.013} {15.256e-3 0.017}}

test seek-figures-known {a seek that ends 25 us before the first crest that drives, 11.268 ms after the wake} -body {
    set path [file join $scratch seek_known.txt]
    seek_capture $path 12.243e-3 $slow_drives $slow_conducts 1.71
    rounded [modes::seek_figures low $path 1e-3]
} -result {seek_end_low_ms 11.243 drive_crest_low_ms 11.268 conduct_crest_low_ms 13.260}

test seek-figures-late {a seek that outlasts the first driving crest by 2 ms fails} -body {
    set path [file join $scratch seek_late.txt]
    seek_capture $path 14.3e-3 $slow_drives $slow_conducts
    modes::seek_figures low $path 1e-3
} -returnCodes error -match glob -result {low gain: the seek ended at 14.300 ms and the detector first drove at 12.268 ms*}

test seek-figures-early {a seek cut at the end of the hold state, long before the first driving crest, fails} -body {
    set path [file join $scratch seek_early.txt]
    seek_capture $path 1.268e-3 $slow_drives $slow_conducts
    modes::seek_figures low $path 1e-3
} -returnCodes error -match glob -result {low gain: the seek ended at 1.268 ms and the detector first drove at 12.268 ms*}

test seek-figures-garbled {a garbled, truncated or missing capture fails} -body {
    list [catch {modes::seek_figures low [file join $here cases seek_garbled.txt] 1e-3} message] $message \
        [catch {modes::seek_figures low [file join $here cases capture_truncated.txt] 1e-3} message] $message \
        [catch {modes::seek_figures low [file join $scratch no_seek.txt] 1e-3} message] $message
} -match glob -result {1 {*not a number: 1.O9e+00} 1 {*expected 10 fields*} 1 {no capture file*}}

# two crests of 60 us, at 0.5 and 1.5 ms
proc two_crests {first second} {
    global pi
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index*1e-6}]
        lappend times $time
        set value 0.0
        foreach at {0.5e-3 1.5e-3} height [list $first $second] {
            if {abs($time - $at) < 30e-6} {
                set value [expr {$height*cos($pi*($time - $at)/60e-6)}]
            }
        }
        lappend values $value
    }
    return [list $times $values]
}

test excursion-first {the first crest above the level counts, smaller or larger than the next} -body {
    set result {}
    foreach heights {{0.004 0.030} {0.030 0.004}} start {0 0} {
        lassign [two_crests {*}$heights] times values
        lappend result [expr {1e3*[modes::first_excursion $times $values $start 2e-3 conducting]}]
    }
    lassign [two_crests 0.004 0.030] times values
    lappend result [expr {1e3*[modes::first_excursion $times $values 1e-3 2e-3 conducting]}]
} -result {0.5 0.5 1.5}

test excursion-short {a kick of 1 us and a crest below the level are no crest} -body {
    lassign [two_crests 0.0015 0.0] times values
    lset values 1200 0.08
    modes::first_excursion $times $values 0 2e-3 conducting
} -returnCodes error -result {no conducting crest after 0.000 ms}

test excursion-cut {a capture that ends inside the crest fails} -body {
    modes::first_excursion {0 1e-5 2e-5 3e-5} {0 0.01 0.02 0.03} 0 2e-3 driving
} -returnCodes error -result {the capture ends during a driving crest}

test seek-end-known {the seek falls through half of a 1.89 V supply at 3.4 ms} -body {
    set times {0 1e-3 3.399e-3 3.401e-3 5e-3}
    format %.6f [expr {1e3*[modes::seek_end $times {1.89 1.89 1.89 0 0} [lrepeat 5 0.945] 1e-3]}]
} -result 3.400000

test seek-end-bad {a seek not open at the wake, one that never ends and one that opens again fail} -body {
    set times {0 1e-3 2e-3 3e-3 4e-3}
    set levels [lrepeat 5 0.9]
    list [catch {modes::seek_end $times {0 0 1.8 0 0} $levels 1e-3} message] $message \
        [catch {modes::seek_end $times {1.8 1.8 1.8 1.8 1.8} $levels 1e-3} message] $message \
        [catch {modes::seek_end $times {1.8 1.8 0 1.8 0} $levels 1e-3} message] $message
} -result {1 {no seek open at 1.000 ms} 1 {the seek never ended} 1 {the seek opened again at 2.500 ms}}

test garbled-capture {a garbled capture fails before any figure} -body {
    trim::read_capture [file join $here cases trim_garbled.txt]
} -returnCodes error -match glob -result {*non-numeric*}

test reference-known {the 3 crests before a time, and their mean} -body {
    lassign [wave {{0 490} {6e-3 500} {7e-3 510}} 5e-6 10e-3] times values
    list [lmap crest [modes::reference_crests $times $values 8.25e-3] {format %.1f $crest}] \
        [format %.2f [modes::peak_before $times $values 8.25e-3]]
} -result {{490.0 500.0 510.0} 500.00}

test spread-pct-order {spread in % of the mean, in either order; no crest or a negative mean fails} -body {
    list [format %.3f [modes::spread_pct {495 500 505}]] [format %.3f [modes::spread_pct {505 500 495}]] \
        [catch {modes::spread_pct {}}] [catch {modes::spread_pct {-5 -6}}]
} -result {2.000 2.000 1 1}

test margin-check-references {every reference within a tenth of the margin passes; either one beyond fails} -body {
    list [format %.3f [modes::margin_check drift_pct 1.5 {first {509.0 509.2 509.3} second {478.6 478.7 478.8}}]] \
        [catch {modes::margin_check drift_pct 1.5 {first {509.0 509.5 510.0} second {478.6 478.7 478.8}}} first] $first \
        [catch {modes::margin_check drift_pct 1.5 {first {478.6 478.7 478.8} second {509.0 509.5 510.0}}} second] \
        [catch {modes::margin_check drift_pct 0 {first {509 509 509}}}] [catch {modes::margin_check drift_pct nan {first {509 509 509}}}]
} -result {0.059 1 {drift_pct: the cycles of first spread over 0.1963 %, more than a tenth of the margin 1.5 %: not settled} 1 1 1}

test hold-reference-unsettled {a reference 6 mV high and still falling after a short lead, hiding a 2 % drift, is refused} -body {
    lassign [modes::output [trim::read_capture [file join $here cases settling_hold_reference.txt]]] times values
    set reference [modes::reference_crests $times $values 9e-3]
    set before [modes::peak_before $times $values 9e-3]
    set drift [modes::deviation_pct [modes::crests $times $values 9.5e-3 12e-3] $before]
    list [format %.2f $drift] [catch {modes::margin_check drift_pct [expr {2.0 - $drift}] [list "the reference" $reference]} message] $message
} -result {0.88 1 {drift_pct: the cycles of the reference spread over 0.1532 %, more than a tenth of the margin 1.118 %: not settled}}

test wake-unsettled {a wake whose last crests still rise by 2 % a cycle fails} -body {
    lassign [wave {{0 300} {5e-3 480} {17e-3 490} {18e-3 500} {19e-3 510}} 5e-6 20e-3] times values
    modes::wake_ms $times $values 1e-3
} -returnCodes error -result {the last 3 crests spread over 4.00 %, more than 1 %: not settled}

test register-loaded {the loaded 0011 holds until the mode timer flips it to 1011, which fails} -setup {
    set folder [file join [temporaryDirectory] register_loaded]
    file mkdir $folder
    file copy -force [file join $here cases register_loaded_flip.txt] [file join $folder register.txt]
} -body {
    list [catch {modes::register $folder 3} message] $message
} -cleanup {
    file delete -force $folder
} -result {1 {register check: trim3 reads 1.800 V of 1.800 V at 0.0565 s, where code 0011 needs 0}}

cleanupTests
file delete -force $scratch
