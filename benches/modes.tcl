# power-down and gain-hold benches on the whole macro, run by the sign-off tool
# usage: tclsh benches/modes.tcl pdcurrent|pdretention|wake|holddrift|holdreturn

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]
source [file join [file dirname [file normalize [info script]]] .. measure measure.tcl]

namespace eval modes {
    variable period 1e-3

    # the trim deck's input is vcm + sin, so its crests fall a quarter period after each zero crossing
    variable crest_phase 0.25e-3

    # held gain at either end of its range: h and vc where 400 and 100 mV regulate at tt
    variable low_gain {1.094 0.561}
    variable high_gain {1.081 1.345}

    # Gear steps of 5 us, with RST_N held low so that the register keeps 1000: at 5 us its flops
    # flipped without a load edge, to 1111 as the mode block's timer switched and to 0000 in a hold
    # run at fast. The retention run loads 0011 and takes 2 us. The drift run takes 10 us: with the
    # detector held and 250 mV in, most of its steps sit on the step limit, and every run checks the
    # code. The artefact of the return run needs shorter steps than that, and took longer at 10 us.
    variable long_step 5e-6
    variable hold_step 10e-6
    variable load_step 2e-6

    # RST_N low for the whole of a run that keeps the reset code
    variable held_reset 1.0
    variable reset_code 8
    variable loaded_code 3

    # the preset's CH (VC less H) sits above the one at which 250 mV regulates at every corner, so
    # the lead settles by attack
    variable regulating {1.078 0.86}

    # a reference or capture is 3 cycles; a settling figure needs its last 3 crests within 1 %
    variable capture 3
    variable settled_fraction 0.01
}

# troughs between the crests, at or before and at or after a time
proc modes::trough_before {time} {
    variable period
    variable crest_phase
    set offset [expr {$crest_phase + $period/2.0}]
    return [expr {$offset + floor(($time - $offset)/$period + 1e-6)*$period}]
}

proc modes::trough_after {time} {
    variable period
    variable crest_phase
    set offset [expr {$crest_phase + $period/2.0}]
    return [expr {$offset + ceil(($time - $offset)/$period - 1e-6)*$period}]
}

# crests of the 3 whole cycles before time
proc modes::reference_crests {times values time} {
    variable period
    variable capture
    set stop [trough_before $time]
    return [lmap peak [tester::cycle_peaks $times $values $period [expr {$stop - $capture*$period}] $stop] {lindex $peak 1}]
}

proc modes::peak_before {times values time} {
    return [tester::mean [reference_crests $times $values $time]]
}

# spread of a reference's crests in % of their mean
proc modes::spread_pct {crests} {
    set mean [tester::mean $crests]
    if {$mean <= 0} {
        error "crests average $mean mV, not a positive peak"
    }
    return [expr {100.0*[measure::spread $crests]/$mean}]
}

# A run from a preset reads a settled reference only if the crests of each reference agree within a
# tenth of the margin, the distance of the figure from the limit of the tightest row that it feeds.
# references holds {label crests} pairs; the margin is in % of the peak, as the spreads are.
proc modes::margin_check {figure margin references} {
    set spreads {}
    foreach {label crests} $references {
        lappend spreads $label [spread_pct $crests]
    }
    measure::margin_check $figure $margin $spreads " %"
    return [tcl::mathfunc::max 0.0 {*}[lmap {label spread} $spreads {set spread}]]
}

# the trim register's outputs must hold the code over the whole capture
proc modes::register {folder code} {
    lassign [measure::read_wrdata [file join $folder register.txt] 5] times
    measure::register_check [file join $folder register.txt] [list [list [lindex $times 0] [lindex $times end] $code]]
}

# crests of the whole cycles between the troughs around start and stop
proc modes::crests {times values start stop} {
    variable period
    set from [trough_after $start]
    set to [trough_before $stop]
    return [lmap peak [tester::cycle_peaks $times $values $period $from $to] {lindex $peak 1}]
}

# largest distance of the crests from a reference, in % of it
proc modes::deviation_pct {crests reference} {
    if {[llength $crests] == 0} {
        error "no crest to judge"
    }
    if {$reference <= 0} {
        error "reference peak $reference is not positive"
    }
    set worst 0.0
    foreach crest $crests {
        set worst [expr {max($worst, abs($crest - $reference)/double($reference)*100.0)}]
    }
    return $worst
}

# first time at or after start at which the values reach level
proc modes::first_crossing {times values start level} {
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $start} {
            if {$value >= $level} {
                if {$previous_time eq "" || $previous_value >= $level} {
                    return $time
                }
                return [expr {$previous_time + ($level - $previous_value)*($time - $previous_time)/($value - $previous_value)}]
            }
            set previous_time $time
            set previous_value $value
        }
    }
    error "the values never reach $level after $start"
}

# each power-down cycle {rise fall} against the peak before the rise: the crests from 2 ms after the
# fall, the crests of every whole cycle after the fall (0 when they stay below), and the time that the
# output spends above 1.1 times that peak before the first whole cycle, while the output stages restart
proc modes::retention {times values cycles} {
    set error 0.0
    set excess 0.0
    set restart 0.0
    foreach cycle $cycles {
        lassign $cycle rise fall
        set before [peak_before $times $values $rise]
        set late [crests $times $values [expr {$fall + 1.5e-3}] [expr {$fall + 4e-3}]]
        set error [expr {max($error, [deviation_pct $late $before])}]
        foreach crest [crests $times $values $fall [expr {$fall + 4e-3}]] {
            set excess [expr {max($excess, ($crest - $before)/double($before)*100.0)}]
        }
        set restart [expr {max($restart, [time_above $times $values $fall [trough_after $fall] [expr {1.1*$before}]])}]
    }
    return [list $error $excess $restart]
}

# time that the values spend above level between start and stop, from the samples
proc modes::time_above {times values start stop level} {
    set total 0.0
    set previous ""
    foreach time $times value $values {
        if {$time > $start && $time <= $stop && $previous ne "" && $value > $level && $previous > $level} {
            set total [expr {$total + $time - $previous_time}]
        }
        set previous $value
        set previous_time $time
    }
    return $total
}

# time from start until every later crest stays within 10 % of the 500 mV target, in ms; the run
# must end with its last 3 crests within 1 % of each other
proc modes::wake_ms {times values start} {
    variable period
    variable capture
    variable settled_fraction
    set peaks [tester::cycle_peaks $times $values $period [trough_after $start] [trough_before [lindex $times end]]]
    set last [lmap peak [lrange $peaks end-[expr {$capture - 1}] end] {lindex $peak 1}]
    if {[llength $last] < $capture} {
        error "fewer than $capture crests after the wake"
    }
    set spread [spread_pct $last]
    if {$spread > 100.0*$settled_fraction} {
        error [format "the last %d crests spread over %.2f %%, more than %g %%: not settled" \
            $capture $spread [expr {100.0*$settled_fraction}]]
    }
    return [expr {1e3*[measure::settle_time $peaks $start $tester::target_mv 0.1]}]
}

proc modes::figures {lines} {
    return [join [lmap {name value} $lines {format "%s = %.6g" $name $value}] \n]
}

proc modes::output {samples} {
    return [trim::output_mv $samples]
}

# the figures, then the checks that they stand on; a failed check leaves the figures in the log
proc modes::report {lines checks} {
    if {[catch {uplevel 1 $checks} message]} {
        puts [figures $lines]
        error $message
    }
    return [figures $lines]
}

proc modes::pdcurrent {folder} {
    set measures {
        "meas tran idd_avg avg i(vvdd) from=6m to=7m"
        "meas tran iref_avg avg i(vvref) from=6m to=7m"
        "let idd_na = -1e9*idd_avg"
        "let iref_na = -1e9*iref_avg"
        "let total_na = idd_na + iref_na"
        {echo "pd_idd_na = $&idd_na"}
        {echo "pd_iref_na = $&iref_na"}
        {echo "pd_current_na = $&total_na"}
    }
    variable long_step
    variable held_reset
    variable reset_code
    set run [trim::deck -signoff 1 -stop 7e-3 -capture_start 6e-3 -max_step $long_step -reset_end $held_reset \
        -modes {pwrdn {{0 0} {1e-3 {vdd}}}} -measures $measures]
    file delete -force [file join $folder register.txt]
    set log [trim::run_ngspice $folder [dict get $run text]]
    set lines {}
    foreach name {pd_idd_na pd_iref_na pd_current_na} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![tester::finite $value]} {
            error "no figure $name in the log of $folder"
        }
        lappend lines $name $value
    }

    # where the undriven outputs sit
    set samples [trim::read_capture [file join $folder capture.txt]]
    foreach name {pd_vout_mv pd_vcm_mv} column {1 2} {
        set total 0.0
        foreach sample $samples {
            set total [expr {$total + [lindex $sample $column]}]
        }
        lappend lines $name [expr {1e3*$total/[llength $samples]}]
    }
    return [report $lines {register $folder $reset_code}]
}

# Code 0011 at 250 mV; edges of the first cycle at crests, of the second between them. A loop at the
# loop-gain limit would pass the reference guard (a tenth of the 2.4 % margin at fast) 2 ms after
# the preset; the first edge at 8.25 ms is what today's loop needs. After the first cycle the output
# comes back 2.6 % high as the detector restarts and needs about 6 ms, so the second cycle's
# reference, the 3 cycles before it, starts 4 ms after the first cycle ends.
proc modes::pdretention {folder} {
    variable load_step
    variable loaded_code
    variable regulating
    set cycles {{8.25e-3 28.25e-3} {36e-3 56e-3}}
    set levels {{0 0}}
    foreach cycle $cycles {
        lassign $cycle rise fall
        lappend levels [list $rise {{vdd}}] [list $fall 0]
    }
    set run [trim::deck -signoff 1 -codes [list $loaded_code] -stop 60e-3 -capture_start 4e-3 -max_step $load_step \
        -reltol $trim::register_reltol -trtol $trim::register_trtol -preset $regulating -modes [list pwrdn $levels]]
    lassign [output [trim::simulate $folder [dict get $run text]]] times values
    lassign [retention $times $values $cycles] error excess restart
    set references {}
    foreach cycle $cycles label {"the first cycle" "the second cycle"} {
        lappend references "the reference of $label" [reference_crests $times $values [lindex $cycle 0]]
    }
    set lines [list pd_peak_before_mv [peak_before $times $values [lindex $cycles 0 0]] \
        retention_pct $error crest_excess_pct $excess restart_us [expr {1e6*$restart}]]
    # pd_retention (at most 4 %) and pd_retention_crest (at most 10 %)
    return [report $lines {
        margin_check retention_pct [expr {min(4.0 - $error, 10.0 - $excess)}] $references
        register $folder $loaded_code
    }]
}

# power-down from the start with the gain held at either end of its range, then wake at 1 ms;
# the seek must end within a cycle of the first crest at which the detector drives
proc modes::wake {folder} {
    variable long_step
    variable held_reset
    variable reset_code
    variable low_gain
    variable high_gain
    set wake 1e-3
    set lines {}
    set worst 0.0
    foreach {name preset stop} [list high $high_gain 10e-3 low $low_gain 22e-3] {
        set run [trim::deck -signoff 1 -stop $stop -max_step $long_step -preset $preset -reset_end $held_reset \
            -modes [list pwrdn [list [list 0 {{vdd}}] [list $wake 0]]] \
            -measures {"wrdata seek.txt v(xagc.xdet.seek) v(xagc.xdet.amp_o1) v(xagc.xdet.d) v(xagc.h) v(vdd)"}]
        set run_folder [file join $folder $name]
        file delete -force [file join $run_folder seek.txt]
        lassign [output [trim::simulate $run_folder [dict get $run text]]] times values
        register $run_folder $reset_code
        set time [wake_ms $times $values $wake]
        lappend lines wake_${name}_gain_ms $time
        set worst [expr {max($worst, $time)}]

        lappend lines {*}[seek_figures $name [file join $run_folder seek.txt] $wake]
    }
    lappend lines wake_ms $worst
    return [figures $lines]
}

# seek end, first driving crest and first conducting crest after the wake, in ms from it, from a
# capture of seek, o1, d, h and vdd. The seek must end within a cycle of the first crest at which
# the op-amp drives its output stage, the seek's own end condition, judged here on o1 and not on
# the sense. The first crest at which the detector conducts into h is reported beside it.
proc modes::seek_figures {name path wake} {
    variable period
    variable gate_drive
    variable conducting
    lassign [measure::read_wrdata $path 5] times seek o1 d h supply
    set levels [lmap value $supply {expr {$value/2.0}}]
    set end [seek_end $times $seek $levels $wake]
    set drive [first_excursion $times [measure::difference $supply $o1] $wake $gate_drive driving]
    set conduct [first_excursion $times [measure::difference $d $h] $wake $conducting conducting]
    if {abs($end - $drive) > $period} {
        error [format "%s gain: the seek ended at %.3f ms and the detector first drove at %.3f ms, more than a cycle apart" \
            $name [expr {1e3*$end}] [expr {1e3*$drive}]]
    }
    return [list seek_end_${name}_ms [expr {1e3*($end - $wake)}] drive_crest_${name}_ms [expr {1e3*($drive - $wake)}] \
        conduct_crest_${name}_ms [expr {1e3*($conduct - $wake)}]]
}

# the seek's fall through half the supply after start; it must be open at start and stay closed
proc modes::seek_end {times seek levels start} {
    if {[measure::sample $times $seek $start] <= [measure::sample $times $levels $start]} {
        error "no seek open at [format %.3f [expr {1e3*$start}]] ms"
    }
    set end ""
    foreach crossing [measure::crossings $times $seek $levels] {
        lassign $crossing time direction
        if {$time < $start} continue
        if {$end ne ""} {
            error [format "the seek opened again at %.3f ms" [expr {1e3*$time}]]
        }
        set end $time
    }
    if {$end eq ""} {
        error "the seek never ended"
    }
    return $end
}

# A crest drives while o1 is more than 0.6 V below vdd. In the wake runs a crest that drives pulls
# o1 0.9 V or more below vdd at every corner, and the crests before it less than 0.5 V. A crest
# conducts while d is more than 2 mV above h. Either lasts tens of microseconds, while the end of
# the hold state kicks d up to 80 mV above h for about 1 us, so an excursion counts from 10 us on.
namespace eval modes {
    variable gate_drive 0.6
    variable conducting 2e-3
    variable shortest_crest 10e-6
}

# time of the highest point of the first excursion of the values above level, at or after start,
# that lasts at least shortest_crest
proc modes::first_excursion {times values start level what} {
    variable shortest_crest
    set crest ""
    foreach time $times value $values {
        if {$time < $start} continue
        if {$crest eq ""} {
            if {$value > $level} {
                set from $time
                set crest $time
                set highest $value
            }
        } elseif {$value > $level} {
            if {$value > $highest} {
                set crest $time
                set highest $value
            }
        } else {
            if {$time - $from >= $shortest_crest} {
                return $crest
            }
            set crest ""
        }
    }
    if {$crest ne ""} {
        error "the capture ends during a $what crest"
    }
    error "no $what crest after [format %.3f [expr {1e3*$start}]] ms"
}

# Hold for 100 ms at 250 mV. hold_drift has the smallest margin of the mode rows (0.84 % at fast).
# A loop at the loop-gain limit starts 2.5 % high from the preset and settles with a 10 ms time
# constant at 250 mV, so HOLD rises at 16 ms, when such a loop is within 0.85 of that margin.
proc modes::holddrift {folder} {
    variable hold_step
    variable held_reset
    variable reset_code
    variable regulating
    set rise 16e-3
    set fall [expr {$rise + 100e-3}]
    set run [trim::deck -signoff 1 -stop $fall -capture_start 4e-3 -max_step $hold_step -reset_end $held_reset \
        -preset $regulating -modes [list gain_hold [list {0 0} [list $rise {{vdd}}]]]]
    lassign [output [trim::simulate $folder [dict get $run text]]] times values
    set reference [reference_crests $times $values $rise]
    set before [peak_before $times $values $rise]
    set held [crests $times $values [expr {$rise + 0.5e-3}] $fall]
    set drift [deviation_pct $held $before]
    set lines [list hold_peak_before_mv $before drift_pct $drift]
    # hold_drift, at most 2 %
    return [report $lines {
        margin_check drift_pct [expr {2.0 - $drift}] [list "the reference" $reference]
        register $folder $reset_code
    }]
}

# A 400 mV artefact for 100 ms with hold raised 20 us after vout first passes its regulated crest;
# the output 1 ms after hold falls against the peak before the artefact. hold_return's margin (3.6 %)
# covers a loop at the loop-gain limit from the preset on, and today's loop needs the 8 ms lead for
# its reference to agree within a tenth of it. The artefact's own peak has no row, so the spread of
# its capture is printed beside it.
proc modes::holdreturn {folder} {
    variable long_step
    variable held_reset
    variable reset_code
    variable regulating
    variable period
    set start 8e-3
    set end 108e-3
    set delay 20e-6
    set pi [expr {acos(-1)}]
    # vout lags the input by about 6 us at tt; the lag actually seen is checked below
    set crossing [expr {$start + asin(0.25/0.4)/(2*$pi)*$period + 6e-6}]
    set rise [expr {$crossing + $delay}]
    set run [trim::deck -signoff 1 -stop [expr {$end + 1.75e-3}] -capture_start 4e-3 -max_step $long_step -reset_end $held_reset \
        -preset $regulating -input_steps [list [list $start 0.15] [list $end -0.15]] \
        -modes [list gain_hold [list {0 0} [list $rise {{vdd}}] [list $end 0]]]]
    lassign [output [trim::simulate $folder [dict get $run text]]] times values
    set reference [reference_crests $times $values $start]
    set before [peak_before $times $values $start]
    set passed [first_crossing $times $values $start $before]
    set lag [expr {$rise - $passed}]
    if {abs($lag - $delay) > 3e-6} {
        error [format "hold rose %.1f us after vout passed its crest, not %.0f us" [expr {1e6*$lag}] [expr {1e6*$delay}]]
    }
    set artefact [reference_crests $times $values $end]
    set after [crests $times $values [expr {$end + 0.75e-3}] [expr {$end + 1.75e-3}]]
    set return [deviation_pct $after $before]
    set lines [list hold_peak_before_mv $before hold_delay_us [expr {1e6*$lag}] \
        artefact_peak_mv [tester::mean $artefact] \
        artefact_spread_pct [spread_pct $artefact] return_pct $return]
    # hold_return, at most 4 %
    return [report $lines {
        margin_check return_pct [expr {4.0 - $return}] [list "the reference" $reference]
        register $folder $reset_code
    }]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set bench [lindex $argv 0]
    if {$bench ni {pdcurrent pdretention wake holddrift holdreturn}} {
        puts stderr "usage: tclsh benches/modes.tcl pdcurrent|pdretention|wake|holddrift|holdreturn"
        exit 2
    }
    if {[catch {puts [modes::$bench [trim::signoff_folder $bench]]} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
}
