# figures of the transient benches, from the capture each deck writes
# usage: tclsh measure/post.tcl BENCH [FOLDER]

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. trim tester.tcl]

namespace eval post {
    variable period 1e-3

    # every settled figure is the mean over the 3 cycles that end at a stop
    variable capture 3

    # a settling figure stands only if the last crests or amplitudes of its run agree within 1 %
    variable settled_fraction 0.01

    # the reset code, held by every deck that loads none
    variable reset_code 8

    # VC at path gains 1.25 and 5, the vga bench's vc_at_g1p25 and vc_at_g5 at each corner
    variable vc_window {tt {0.511 1.334} slow {0.571 1.304} fast {0.498 1.405}}

    # with a DC input the detector conducts the sink current all the time, so VOUT sits a few
    # millivolts above H, and H within (VC - VTGT)/60 of VTGT: under 15 mV over the VC window
    variable vout_window_mv 20
}

proc post::capture {folder bench} {
    lassign [measure::read_wrdata [file join $folder $bench.txt] 2] times vout vcm
    return [list $times [measure::difference $vout $vcm]]
}

proc post::error_pct {amplitude} {
    return [tester::error_pct [expr {1e3 * $amplitude}]]
}

# each bench returns its figures as "name = value" lines
proc post::print {name value} {
    variable lines
    lappend lines [format "%s = %.6g" $name $value]
}

proc post::run {bench folder} {
    variable lines {}
    $bench $folder
    return [join $lines \n]
}

# crests of the 3 cycles that end at stop
proc post::crests {times values stop} {
    variable period
    variable capture
    set start [expr {$stop - $capture * $period}]
    return [lmap peak [tester::cycle_peaks $times $values $period $start $stop] {lindex $peak 1}]
}

proc post::settled {times values stop} {
    return [tester::mean [crests $times $values $stop]]
}

# amplitudes (half the peak-to-peak) of the 3 cycles that end at stop
proc post::amplitudes {times values stop} {
    variable period
    variable capture
    return [tester::cycle_amplitudes $times $values $period [expr {$stop - $capture * $period}] $stop]
}

# the last crests or amplitudes of a settling run must agree within 1 % of their mean, else the
# output still moves
proc post::settled_end {label levels {kind crests}} {
    variable settled_fraction
    set mean [tester::mean $levels]
    if {$mean <= 0} {
        error "$label: the last $kind average $mean, not a positive level"
    }
    set spread [expr {[measure::spread $levels] / $mean}]
    if {$spread > $settled_fraction} {
        error [format "%s: the last %d %s spread over %.2f %% of their mean, more than %g %%: not settled" \
            $label [llength $levels] $kind [expr {100.0 * $spread}] [expr {100.0 * $settled_fraction}]]
    }
    return $spread
}

# time from start until every later crest stays within 10 % of the 500 mV target, in ms
proc post::settling {times values start stop} {
    variable period
    variable capture
    set peaks [tester::cycle_peaks $times $values $period $start $stop]
    settled_end "crests before [format %g [expr {1e3 * $stop}]] ms" [lmap peak [lrange $peaks end-[expr {$capture - 1}] end] {lindex $peak 1}]
    return [expr {1e3 * [measure::settle_time $peaks $start [expr {$tester::target_mv / 1e3}] 0.1]}]
}

# time from start until every later crest stays within 10 % of the settled peak at stop, in ms
proc post::release {times values start stop} {
    variable period
    set peaks [tester::cycle_peaks $times $values $period $start $stop]
    return [expr {1e3 * [measure::settle_time $peaks $start [settled $times $values $stop] 0.1]}]
}

proc post::largest {spreads} {
    return [tcl::mathfunc::max {*}[dict values $spreads]]
}

# the trim register must hold the reset code from start to stop
proc post::register {folder start stop {name register.txt}} {
    variable reset_code
    measure::register_check [file join $folder $name] [list [list $start $stop $reset_code]]
}

# power-up at 180 mV, 300 mV from 40 ms, back to 180 mV at 70 ms. Each plateau ends well after the
# bound of the row that it shows (startup 20 ms, attack 10 ms, release 100 ms). Attack and release
# follow the crests, the regulated level is the amplitude.
proc post::main {folder} {
    lassign [capture $folder main] times values
    set worst 0.0
    foreach name {180 300 180_after} stop {40e-3 70e-3 180e-3} {
        set crests [crests $times $values $stop]
        settled_end "the $name mV plateau" $crests
        print peak_${name}_mv [expr {1e3 * [tester::mean $crests]}]
        set amplitudes [amplitudes $times $values $stop]
        settled_end "the $name mV plateau" $amplitudes amplitudes
        set amplitude [tester::mean $amplitudes]
        print amp_${name}_mv [expr {1e3 * $amplitude}]
        set worst [expr {max($worst, [error_pct $amplitude])}]
    }
    print amp_err_pct $worst
    print attack_ms [settling $times $values 40e-3 70e-3]
    print release_ms [release $times $values 70e-3 180e-3]
    register $folder 0.2e-3 180e-3
}

# 250 mV from the preset of benches/preset.spice; see the deck for the lead
proc post::regulate {folder} {
    lassign [capture $folder regulate] times values
    set stop [lindex $times end]
    set amplitudes [amplitudes $times $values $stop]
    set amplitude [tester::mean $amplitudes]
    set error [error_pct $amplitude]
    print amp_mv [expr {1e3 * $amplitude}]
    print amp_err_pct $error
    set spread [expr {100.0 * [measure::spread $amplitudes] / ($tester::target_mv / 1e3)}]
    print cycle_spread_pct $spread
    print sense_edges [sense_edges $folder]
    register $folder 0 $stop
    # regulation, at most 10 %
    measure::margin_check amp_err_pct [expr {10.0 - $error}] [list "the capture" $spread]
}

# crossings of half the supply by the detector's drive sense over the whole run
proc post::sense_edges {folder} {
    lassign [measure::read_wrdata [file join $folder sense.txt] 2] times sense supply
    set levels [lmap value $supply {expr {$value / 2.0}}]
    return [llength [measure::crossings $times $sense $levels]]
}

# 100 mV in one run, 250 and then 400 mV in a second, each run from a preset of its own
proc post::comp {folder} {
    lassign [capture $folder comp_100] first_times first_values
    lassign [capture $folder comp_250] second_times second_values
    set levels {}
    set spreads {}
    foreach input {100 250 400} run {first second second} stop {10e-3 7e-3 18e-3} {
        set amplitudes [amplitudes [set ${run}_times] [set ${run}_values] $stop]
        set amplitude [tester::mean $amplitudes]
        print amp_${input}_mv [expr {1e3 * $amplitude}]
        lappend levels $amplitude
        set sorted [lsort -real $amplitudes]
        dict set spreads "$input mV" [expr {20.0 * log10([lindex $sorted end] / [lindex $sorted 0])}]
    }
    set sorted [lsort -real $levels]
    set figure [expr {20.0 * log10([lindex $sorted end] / [lindex $sorted 0])}]
    print spread_db $figure
    print cycle_spread_db [largest $spreads]
    register $folder 0 10e-3 register_100.txt
    register $folder 0 18e-3 register_250.txt
    # compression and compression_mismatch, both at most 1 dB
    measure::margin_check spread_db [expr {1.0 - $figure}] $spreads
}

# power-up at 180 mV, 300 mV from 20 ms: the attack row's 10 ms bound ends before the capture
proc post::step {folder} {
    lassign [capture $folder step] times values
    print peak_300_mv [expr {1e3 * [settled $times $values 32e-3]}]
    print attack_ms [settling $times $values 20e-3 32e-3]
    register $folder 0.2e-3 32e-3
}

# the run goes on past the startup row's 20 ms bound, so that a late settling still counts
proc post::startup {folder} {
    lassign [capture $folder startup] times values
    print peak_mv [expr {1e3 * [settled $times $values 22e-3]}]
    print settle_ms [settling $times $values 0 22e-3]
    register $folder 0.2e-3 22e-3
}

# distortion over the last 4 cycles, after the preset state has settled
proc post::thd {folder} {
    variable period
    lassign [capture $folder thd] times values
    set stop [lindex $times end]
    set figure [measure::thd $times $values [expr {1.0 / $period}] $stop 4 9]
    print thd_pct $figure
    set crests [crests $times $values $stop]
    set spread [expr {100.0 * [measure::spread $crests] / [tester::mean $crests]}]
    print crest_spread_pct $spread
    register $folder 0 $stop
    # thd, at most 1 %
    measure::margin_check thd_pct [expr {1.0 - $figure}] [list "the capture" $spread]
}

# settled peak and trough at each input and front-end offset, in plateau order; the
# amplitude is half the peak-to-peak and its change is taken from the zero offset, in % of 500 mV.
# Its row has no bound, so the largest spread of any capture is a figure of its own.
proc post::offset {folder} {
    lassign [capture $folder offset] times values
    set inverted [lmap value $values {expr {-$value}}]
    set stop 0.0
    set worst 0.0
    set spreads {}
    foreach input {100 250} plateau {12e-3 8e-3} {
        set amplitudes {}
        foreach offset {-20 0 20} {
            set stop [expr {$stop + $plateau}]
            set name ${input}_[offset_name $offset]
            set peaks [crests $times $values $stop]
            set troughs [crests $times $inverted $stop]
            set peak [tester::mean $peaks]
            set trough [tester::mean $troughs]
            dict set spreads "$name peak" [measure::spread $peaks]
            dict set spreads "$name trough" [measure::spread $troughs]
            print peak_${name}_mv [expr {1e3 * $peak}]
            print trough_${name}_mv [expr {1e3 * $trough}]
            set amplitude [expr {500.0 * ($peak + $trough)}]
            print amp_${name}_mv $amplitude
            dict set amplitudes $offset $amplitude
        }
        set centre [dict get $amplitudes 0]
        foreach offset {-20 20} {
            set change [expr {100.0 * ([dict get $amplitudes $offset] - $centre) / 500.0}]
            print amp_change_${input}_[offset_name $offset]_pct $change
            if {abs($change) > abs($worst)} {
                set worst $change
            }
        }
    }
    print amp_change_worst_pct $worst
    print crest_spread_pct [expr {100.0 * [largest $spreads] / ($tester::target_mv / 1e3)}]
    register $folder 0 $stop
}

proc post::offset_name {offset} {
    if {$offset < 0} {
        return m[expr {-$offset}]
    }
    if {$offset > 0} {
        return p$offset
    }
    return 0
}

# the .noise operating point must be a regulating state, else the run is void
proc post::noise_state {figures corner} {
    variable vc_window
    variable vout_window_mv
    if {![dict exists $vc_window $corner]} {
        error "no VC window for corner '$corner'"
    }
    lassign [dict get $vc_window $corner] low high
    set vout [measure::figure $figures op_vout_v]
    set vtgt [measure::figure $figures op_vtgt_v]
    set vc [measure::figure $figures op_vc_v]
    set distance [expr {1e3 * ($vout - $vtgt)}]
    if {abs($distance) > $vout_window_mv} {
        error [format "VOUT %.4f V is %.1f mV from VTGT %.4f V, beyond %g mV: not a regulating state" \
            $vout $distance $vtgt $vout_window_mv]
    }
    if {$vc < $low || $vc > $high} {
        error [format "VC %.4f V lies outside %g to %g V, its span for gains 1.25 to 5 at %s: not a regulating state" \
            $vc $low $high $corner]
    }
    return [list $distance $vc]
}

# output noise by block and its largest devices, after the operating point is checked
proc post::noise {folder} {
    global env
    if {![info exists env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set"
    }
    set figures [measure::read_figures [file join $folder run.log]]
    lassign [noise_state $figures $env(SIGNOFF_CORNER)] distance vc
    print op_vout_from_vtgt_mv $distance
    set settle [file join $folder settle.txt]
    print op_settle_mv [noise_settling $settle]
    lassign [measure::read_wrdata $settle 2] times
    register $folder [expr {[lindex $times end] / 2.0}] [lindex $times end]
    noise_contributions [file join $folder noise_devices.txt]
}

# The transient that gives .noise its operating point starts from a preset, and the same transient
# is saved once. Its output must have stopped moving; the row has no bound, so the output's spread
# over the last half millisecond is printed as a figure of its own.
proc post::noise_settling {path} {
    lassign [measure::read_wrdata $path 2] times vout vcm
    set values [measure::difference $vout $vcm]
    set start [expr {[lindex $times end] - 0.5e-3}]
    if {[lindex $times 0] > $start} {
        error "$path holds less than 0.5 ms"
    }
    set window {}
    foreach time $times value $values {
        if {$time >= $start} {
            lappend window $value
        }
    }
    return [expr {1e3 * [measure::spread $window]}]
}

proc post::noise_contributions {path} {
    variable lines
    lassign [measure::noise_sources $path] total sources
    set flicker 0.0
    foreach block [measure::noise_blocks $sources] {
        lassign $block name rms block_flicker
        set flicker [expr {$flicker + $block_flicker ** 2}]
        if {$rms < 1e-3 * $total} {
            continue
        }
        print block_${name}_uvrms [expr {1e6 * $rms}]
        print block_${name}_flicker_pct [format %.2f [expr {100.0 * ($block_flicker / $rms) ** 2}]]
    }
    print flicker_pct [format %.2f [expr {100.0 * $flicker / $total ** 2}]]
    set rank 0
    foreach device [lrange [measure::noise_devices $sources] 0 4] {
        lassign $device name rms
        incr rank
        lappend lines [format "contributor %d: %s %.1f uV rms, %.1f %% of the power" \
            $rank [device_label $name] [expr {1e6 * $rms}] [expr {100.0 * ($rms / $total) ** 2}]]
    }
}

# m.xagc.xs2d.x19.msky130_fd_pr__nfet_01v8 reads xs2d.x19 (nfet_01v8)
proc post::device_label {device} {
    set parts [split $device .]
    set kind [lindex $parts 0]
    if {$kind eq "m"} {
        set model [regsub {^msky130_fd_pr__} [lindex $parts end] ""]
        set parts [lrange $parts 1 end-1]
    } else {
        set model resistor
        set parts [lrange $parts 1 end]
        if {[llength $parts] == 0} {
            return "$device (resistor)"
        }
    }
    if {[lindex $parts 0] eq "xagc"} {
        set parts [lrange $parts 1 end]
    }
    return "[join $parts .] ($model)"
}

# loop gain from the amplitude's response to a 2 % input step
proc post::loop {folder} {
    lassign [capture $folder loop] times values
    set first [crests $times $values 30e-3]
    set second [crests $times $values 50e-3]
    set before [tester::mean $first]
    set after [tester::mean $second]
    print peak_100_mv [expr {1e3 * $before}]
    set gain [loop_gain $before $after]
    print gain_100mv $gain

    # each crest of a capture read against the other capture's mean, in loop gain
    set spreads {}
    dict set spreads "the 100 mV capture" [measure::spread [lmap crest $first {crest_gain $crest $after}]]
    dict set spreads "the 102 mV capture" [measure::spread [lmap crest $second {crest_gain $before $crest}]]
    print crest_spread [largest $spreads]
    register $folder 0 50e-3
    # loop_gain, at least 6
    measure::margin_check gain_100mv [expr {$gain - 6.0}] $spreads
}

proc post::loop_gain {before after} {
    set ratio [expr {$after / $before}]
    if {$ratio <= 1.0} {
        error "output fell after the input rose: $before to $after"
    }
    return [expr {log(1.02) / log($ratio) - 1.0}]
}

# one crest against the other capture's mean; crests that overlap the other capture are unsettled
proc post::crest_gain {before after} {
    if {$after <= $before} {
        error [format "a crest of one capture reaches the other (%.6g against %.6g V): not settled" $before $after]
    }
    return [loop_gain $before $after]
}

# the supply current's mean over each cycle of the averaging window must agree, as the crests of a
# capture do; the current is averaged over 5 to 10 ms by the deck's own measure
proc post::idd {folder} {
    variable period
    set figures [measure::read_figures [file join $folder run.log]]
    set current [measure::figure $figures idd_ua]
    lassign [measure::read_wrdata [file join $folder idd.txt] 1] times supply
    set means [cycle_means $times [lmap value $supply {expr {-1e6 * $value}}] 5e-3 10e-3]
    set spread [measure::spread $means]
    print cycle_spread_ua $spread
    register $folder 0 10e-3
    # supply_current, at most 150 uA
    measure::margin_check idd_ua [expr {150.0 - $current}] [list "the averaging window" $spread]
}

# mean of the values over each whole period from start to stop, by the trapezoidal rule
proc post::cycle_means {times values start stop} {
    variable period
    if {[lindex $times 0] > $start + 1e-9 || [lindex $times end] < $stop - 1e-9} {
        error "the capture does not span $start to $stop s"
    }
    set count [expr {int(floor(($stop - $start) / $period + 1e-9))}]
    set means {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set from [expr {$start + $cycle * $period}]
        set to [expr {$from + $period}]
        set area 0.0
        set previous_time ""
        foreach time $times value $values {
            if {$time > $from && $previous_time ne "" && $previous_time < $to} {
                set left [expr {max($previous_time, $from)}]
                set right [expr {min($time, $to)}]
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set left_value [expr {$previous_value + $slope * ($left - $previous_time)}]
                set right_value [expr {$previous_value + $slope * ($right - $previous_time)}]
                set area [expr {$area + 0.5 * ($left_value + $right_value) * ($right - $left)}]
            }
            set previous_time $time
            set previous_value $value
        }
        lappend means [expr {$area / $period}]
    }
    return $means
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set bench [lindex $argv 0]
    if {[llength $argv] > 1} {
        set folder [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "no run folder: give one or set SIGNOFF_DIR"
        exit 2
    }
    if {[info commands post::$bench] eq ""} {
        puts stderr "unknown bench $bench"
        exit 2
    }
    if {[catch {post::run post::$bench $folder} message]} {
        # the figures read before the failure, for the log
        puts [join $post::lines \n]
        puts stderr "$bench: $message"
        exit 1
    }
    puts $message
}
