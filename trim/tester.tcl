namespace eval tester {
    variable target_mv 500.0
}

proc tester::error_pct {amplitude_mv} {
    variable target_mv
    return [expr {abs($amplitude_mv - $target_mv)/$target_mv*100.0}]
}

# successive approximation from the MSB on the settled amplitude, then the nearer of the final
# code and the next
proc tester::search {measurer} {
    variable target_mv
    set amplitudes [dict create]
    set trials {}
    set code 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[measure_once $measurer $trial amplitudes trials] < $target_mv} {
            set code $trial
        }
    }

    set chosen $code
    set amplitude [measure_once $measurer $code amplitudes trials]
    if {$code < 15} {
        set upper [expr {$code + 1}]
        set upper_amplitude [measure_once $measurer $upper amplitudes trials]
        if {abs($upper_amplitude - $target_mv) < abs($amplitude - $target_mv)} {
            set chosen $upper
            set amplitude $upper_amplitude
        }
    }
    return [dict create code $chosen amplitude $amplitude amplitudes $amplitudes trials $trials]
}

proc tester::measure_once {measurer code amplitudes_name trials_name} {
    upvar 1 $amplitudes_name amplitudes $trials_name trials
    if {![dict exists $amplitudes $code]} {
        set amplitude [{*}$measurer $code]
        if {![finite $amplitude]} {
            return -code error "tester: measurer gave '$amplitude' for code [format %04b $code]"
        }
        dict set amplitudes $code $amplitude
        lappend trials $code
    }
    return [dict get $amplitudes $code]
}

# string is double also accepts nan and inf
proc tester::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

proc tester::check_capture {times values period} {
    if {![finite $period] || $period <= 0} {
        return -code error "tester: period '$period' is not a positive number"
    }
    if {[llength $times] != [llength $values]} {
        return -code error "tester: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 3} {
        return -code error "tester: only [llength $times] samples in the capture"
    }
    set previous ""
    foreach time $times value $values {
        if {![finite $time] || ![finite $value]} {
            return -code error "tester: sample '$time' '$value' is not a pair of numbers"
        }
        if {$previous ne "" && $time < $previous} {
            return -code error "tester: time goes back at $time"
        }
        set previous $time
    }
}

proc tester::check_span {times period start stop count} {
    set tolerance [expr {0.01*$period}]
    if {[lindex $times 0] > $start + $tolerance || [lindex $times end] < $stop - $tolerance} {
        return -code error "tester: capture is shorter than $count cycles from $start to $stop\
            (it holds [lindex $times 0] to [lindex $times end])"
    }
}

# positive peak of each whole period in [start, stop)
proc tester::cycle_peaks {times values period start stop} {
    check_capture $times $values $period
    if {![finite $start] || ![finite $stop]} {
        return -code error "tester: window '$start' to '$stop' is not a pair of numbers"
    }
    set count [expr {int(floor(($stop - $start)/$period + 1e-9))}]
    if {$count < 1} {
        return -code error "tester: no whole period between $start and $stop"
    }
    check_span $times $period $start [expr {$start + $count*$period}] $count
    return [period_peaks $times $values $period $start $count]
}

# mean positive peak of the whole periods that end at stop, in the unit of the values
proc tester::settled_peak {times values period stop cycles} {
    set start [settled_start $times $values $period $stop $cycles]
    return [mean [lmap peak [period_peaks $times $values $period $start $cycles] {lindex $peak 1}]]
}

# half the peak-to-peak of each whole period in [start, stop)
proc tester::cycle_amplitudes {times values period start stop} {
    set crests [cycle_peaks $times $values $period $start $stop]
    set troughs [cycle_peaks $times [lmap value $values {expr {-$value}}] $period $start $stop]
    return [lmap crest $crests trough $troughs {expr {([lindex $crest 1] + [lindex $trough 1])/2.0}}]
}

# mean amplitude (half the peak-to-peak) of the whole periods that end at stop
proc tester::settled_amplitude {times values period stop cycles} {
    set start [settled_start $times $values $period $stop $cycles]
    return [mean [cycle_amplitudes $times $values $period $start $stop]]
}

# start of the whole periods that end at stop, with the capture checked to span them
proc tester::settled_start {times values period stop cycles} {
    if {![string is integer -strict $cycles] || $cycles < 1} {
        return -code error "tester: cycle count '$cycles' is not a whole number above 0"
    }
    check_capture $times $values $period
    if {![finite $stop]} {
        return -code error "tester: stop time '$stop' is not a number"
    }
    set start [expr {$stop - $cycles*$period}]
    check_span $times $period $start $stop $cycles
    return $start
}

proc tester::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values]/double([llength $values])}]
}

# each period's largest sample, refined through its neighbours, which may lie outside the period
proc tester::period_peaks {times values period start count} {
    set last [expr {[llength $times] - 1}]

    # first sample at or after start
    set low 0
    set high [expr {$last + 1}]
    while {$low < $high} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $times $middle] < $start} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    set index $low

    set peaks {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set from [expr {$start + $cycle*$period}]
        set to [expr {$start + ($cycle + 1)*$period}]
        set best -1
        while {$index <= $last && [lindex $times $index] < $to} {
            if {$best < 0 || [lindex $values $index] > [lindex $values $best]} {
                set best $index
            }
            incr index
        }
        if {$best < 0} {
            return -code error "tester: no sample in the period from $from to $to"
        }
        if {$best > 0 && $best < $last} {
            lappend peaks [vertex \
                [lindex $times $best-1] [lindex $values $best-1] \
                [lindex $times $best] [lindex $values $best] \
                [lindex $times $best+1] [lindex $values $best+1]]
        } else {
            lappend peaks [list [lindex $times $best] [lindex $values $best]]
        }
    }
    return $peaks
}

# vertex of the parabola through three points, spacing need not be equal;
# the middle point itself when the curve is not concave or the vertex lies outside
proc tester::vertex {t0 y0 t1 y1 t2 y2} {
    set h0 [expr {double($t0 - $t1)}]
    set h2 [expr {double($t2 - $t1)}]
    if {$h0 >= 0 || $h2 <= 0} {
        return [list $t1 $y1]
    }
    set slope0 [expr {($y0 - $y1)/$h0}]
    set slope2 [expr {($y2 - $y1)/$h2}]
    set curve [expr {($slope2 - $slope0)/($h2 - $h0)}]
    if {$curve >= 0} {
        return [list $t1 $y1]
    }
    set linear [expr {$slope2 - $curve*$h2}]
    set offset [expr {-$linear/(2.0*$curve)}]
    if {$offset < $h0 || $offset > $h2} {
        return [list $t1 $y1]
    }
    return [list [expr {$t1 + $offset}] [expr {$y1 + $linear*$offset + $curve*$offset*$offset}]]
}
