package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure measure.tcl]
source [file join $here .. measure post.tcl]
set cases [file join $here cases]

# scratch folder outside the work tree, for the files that makeFile writes
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] nosval_measure_tests_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set pi [expr {acos(-1)}]

# sampled sine: amplitude, offset, sign, period, step, length
proc sine {amplitude offset sign frequency step length} {
    global pi
    set times {}
    set values {}
    for {set t 0.0} {$t <= $length + 1e-12} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$offset + $sign * $amplitude * sin(2 * $pi * $frequency * $t)}]
    }
    return [list $times $values]
}

# capture of a stepped amplitude, written as wrdata would
proc capture_file {path segments} {
    global pi
    set channel [open $path w]
    foreach segment $segments {
        lassign $segment start stop amplitude
        for {set t $start} {$t < $stop - 1e-12} {set t [expr {$t + 10e-6}]} {
            puts $channel [format " %.9e %.9e %.9e %.9e" $t [expr {0.6 + $amplitude * sin(2 * $pi * 1e3 * $t)}] $t 0.6]
        }
    }
    close $channel
}

# register capture of code 1000 at 1.8 V, as the decks write it, every 0.1 ms to length
proc reset_register {folder length} {
    set channel [open [file join $folder register.txt] w]
    for {set index 0} {$index * 0.1e-3 <= $length + 1e-12} {incr index} {
        set t [format %.6g [expr {$index * 0.1e-3}]]
        puts $channel "$t 1.8 $t 1.8 $t 0 $t 0 $t 0"
    }
    close $channel
}

proc figure_of {text name} {
    if {![regexp "(?n)^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

# a run folder holding a capture case under the bench's name and a register case
proc case_run {name capture {register ""}} {
    global cases
    set folder [makeDirectory $name]
    file copy -force [file join $cases $capture] [file join $folder [lindex [split $name _] 0].txt]
    if {$register eq ""} {
        reset_register $folder 0.2
    } else {
        file copy -force [file join $cases $register] [file join $folder register.txt]
    }
    return $folder
}

test peak-known-sine {a 0.5 V sine is found within 0.5 %} -body {
    lassign [sine 0.5 0.0 1 1e3 13e-6 10e-3] times values
    set peak [tester::settled_peak $times $values 1e-3 10e-3 3]
    expr {abs($peak - 0.5) / 0.5 < 0.005}
} -result 1

test peak-offset-and-sign {offset and inverted sine still give the positive peak} -body {
    lassign [sine 0.25 0.6 -1 1e3 7e-6 5e-3] times values
    set peak [tester::settled_peak $times $values 1e-3 5e-3 3]
    format %.4f $peak
} -result 0.8500

test peak-not-half {a factor of two is not hidden by the refinement} -body {
    lassign [sine 0.2 0.0 1 1e3 50e-6 4e-3] times values
    set peak [tester::settled_peak $times $values 1e-3 4e-3 3]
    expr {abs($peak - 0.2) < 0.001}
} -result 1

test peak-too-short {a capture shorter than the window fails} -body {
    lassign [sine 0.5 0.0 1 1e3 10e-6 2e-3] times values
    tester::settled_peak $times $values 1e-3 5e-3 3
} -returnCodes error -match glob -result *

test settle-rising {settling from below: the first peak inside the band counts} -body {
    set peaks {{0.5e-3 0.30} {1.5e-3 0.40} {2.5e-3 0.46} {3.5e-3 0.49} {4.5e-3 0.50}}
    measure::settle_time $peaks 0 0.5 0.1
} -result 0.0025

test settle-falling {settling from above with a dip back out restarts the count} -body {
    set peaks {{0.5e-3 0.80} {1.5e-3 0.52} {2.5e-3 0.44} {3.5e-3 0.47} {4.5e-3 0.50}}
    measure::settle_time $peaks 0 0.5 0.1
} -result 0.0035

test settle-never {a last peak outside the band fails} -body {
    measure::settle_time {{0.5e-3 0.5} {1.5e-3 0.7}} 0 0.5 0.1
} -returnCodes error -match glob -result *never*

test thd-known {1 % of third harmonic reads 1 %} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-6}]
        lappend times $t
        lappend values [expr {0.5 * sin(2 * $pi * 1e3 * $t) + 0.005 * sin(2 * $pi * 3e3 * $t)}]
    }
    format %.3f [measure::thd $times $values 1e3 4e-3 4 9]
} -result 1.000

test read-garbled {a non-numeric field fails} -body {
    measure::read_wrdata [file join $cases capture_garbled.txt] 1
} -returnCodes error -match glob -result {*not a number*}

test read-truncated {a short line fails} -body {
    measure::read_wrdata [file join $cases capture_truncated.txt] 2
} -returnCodes error -match glob -result {*expected 4 fields*}

test read-empty {an empty capture fails} -body {
    measure::read_wrdata [file join $cases capture_empty.txt] 2
} -returnCodes error -match glob -result {*no capture*}

test read-missing {a missing capture fails} -body {
    measure::read_wrdata [file join $cases no_such_capture.txt] 2
} -returnCodes error -match glob -result {*no capture file*}

test margin-analytic {two-pole loop: margin from the sampled response} -body {
    set samples {}
    for {set k 0} {$k <= 140} {incr k} {
        set f [expr {pow(10, 1 + $k / 20.0)}]
        # T = 1000 / ((1 + jf/100) (1 + jf/1e5))
        set a [list 1.0 [expr {$f / 100.0}]]
        set b [list 1.0 [expr {$f / 1e5}]]
        lappend samples [list $f {*}[measure::cdiv {1000.0 0.0} [measure::cmul $a $b]]]
    }
    lassign [measure::phase_margin $samples] margin crossing
    # exact: crossing near 78.6 kHz, margin 180 - atan(786) - atan(0.786)
    set exact [expr {180 - (atan(786.2) + atan(0.7862)) * 180 / $pi}]
    list [expr {abs($margin - $exact) < 0.5}] [expr {abs($crossing - 78.6e3) / 78.6e3 < 0.02}]
} -result {1 1}

test margin-positive-feedback {a loop whose gain starts below one fails} -body {
    measure::phase_margin {{10 0.5 0} {100 0.4 0}}
} -returnCodes error -match glob -result *below*

test tian-two-pole {Tian's probe matches the return ratio of a loaded loop} -body {
    set folder [makeDirectory tian_run]
    file copy -force [file join $cases tian_two_pole.sp] $folder
    exec sh -c "cd $folder && ngspice -b tian_two_pole.sp" > [file join $folder log.txt] 2>@1
    lassign [measure::read_wrdata [file join $folder tian_reference.txt] 1 1] frequencies reference
    lassign [measure::read_wrdata [file join $folder tian_voltage.txt] 1 1] - vx
    lassign [measure::read_wrdata [file join $folder tian_current.txt] 1 1] - current
    set worst 0.0
    set samples {}
    foreach f $frequencies r $reference x $vx i $current {
        set y [list [expr {[lindex $x 0] + 1.0}] [lindex $x 1]]
        set loop [measure::tian $x $y $i]
        lappend samples [list $f {*}$loop]
        set difference [list [expr {[lindex $loop 0] - [lindex $r 0]}] [expr {[lindex $loop 1] - [lindex $r 1]}]]
        lassign $difference dr di
        lassign $r rr ri
        set worst [expr {max($worst, hypot($dr, $di) / hypot($rr, $ri))}]
    }
    set probed [lindex [measure::phase_margin $samples] 0]
    set exact {}
    foreach f $frequencies r $reference {
        lappend exact [list $f {*}$r]
    }
    set expected [lindex [measure::phase_margin $exact] 0]
    removeDirectory tian_run
    list [expr {$worst < 1e-4}] [expr {abs($probed - $expected) < 0.05}] [expr {$expected > 10 && $expected < 20}]
} -result {1 1 1}

test probe-margin {the probe's two captures give the margin of the known return ratio} -body {
    set folder [makeDirectory probe_run]
    file copy -force [file join $cases tian_two_pole.sp] $folder
    exec sh -c "cd $folder && ngspice -b tian_two_pole.sp" > [file join $folder log.txt] 2>@1
    file rename [file join $folder tian_voltage.txt] [file join $folder loop_v.txt]
    file rename [file join $folder tian_current.txt] [file join $folder loop_i.txt]
    lassign [measure::read_wrdata [file join $folder tian_reference.txt] 1 1] frequencies reference
    set exact {}
    foreach f $frequencies r $reference {
        lappend exact [list $f {*}$r]
    }
    set expected [lindex [measure::phase_margin $exact] 0]
    set probed [lindex [measure::probe_margin $folder loop] 0]
    file delete [file join $folder loop_i.txt]
    set missing [catch {measure::probe_margin $folder loop}]
    removeDirectory probe_run
    list [expr {abs($probed - $expected) < 0.05}] $missing
} -result {1 1}

test noise-total-unit {onoise_total is the rms voltage, as the noise bench reads it} -body {
    set folder [makeDirectory noise_run]
    file copy -force [file join $cases noise_resistor.sp] $folder
    set log [exec sh -c "cd $folder && ngspice -b noise_resistor.sp" 2>@1]
    removeDirectory noise_run
    if {![regexp {vout_uvrms = (\S+)} $log -> value]} {
        error "no vout_uvrms in the ngspice output"
    }
    expr {abs($value - 2.879) < 0.03}
} -result 1

test post-loop-gain {a 2 % input step read as 0.2 % output gives a loop gain near 9} -setup {
    set folder [makeDirectory loop_run]
    capture_file [file join $folder loop.txt] {{0 30e-3 0.5} {30e-3 50e-3 0.501}}
    reset_register $folder 50e-3
} -body {
    set text [post::run post::loop $folder]
    regexp {gain_100mv = (\S+)} $text - gain
    # ln(1.02) / ln(1.002) - 1
    expr {abs($gain - 8.911) < 0.01}
} -cleanup {
    removeDirectory loop_run
} -result 1

test post-loop-falls {an output that falls on a rising input fails} -setup {
    set folder [makeDirectory loop_fall]
    capture_file [file join $folder loop.txt] {{0 30e-3 0.5} {30e-3 50e-3 0.49}}
    reset_register $folder 50e-3
} -body {
    post::run post::loop $folder
} -cleanup {
    removeDirectory loop_fall
} -returnCodes error -match glob -result *fell*

# the two comp runs: 100 mV for 10 ms, then 250 mV for 7 ms and 400 mV to 18 ms
proc comp_case {folder first second third} {
    capture_file [file join $folder comp_100.txt] [list [list 0 10e-3 $first]]
    capture_file [file join $folder comp_250.txt] [list [list 0 7e-3 $second] [list 7e-3 18e-3 $third]]
    foreach name {register_100.txt register_250.txt} {
        reset_register $folder 18e-3
        file rename -force [file join $folder register.txt] [file join $folder $name]
    }
}

test post-comp-order {the spread takes the largest over the smallest in either order} -setup {
    set up [makeDirectory comp_up]
    set down [makeDirectory comp_down]
    comp_case $up 0.48 0.5 0.52
    comp_case $down 0.52 0.5 0.48
} -body {
    set first [lindex [regexp -inline {spread_db = (\S+)} [post::run post::comp $up]] 1]
    set second [lindex [regexp -inline {spread_db = (\S+)} [post::run post::comp $down]] 1]
    list $first $second
} -cleanup {
    removeDirectory comp_up
    removeDirectory comp_down
} -result {0.695242 0.695242}

test post-comp-beyond {a spread beyond the 1 dB limit leaves no margin to settle against} -setup {
    set folder [makeDirectory comp_wide]
    comp_case $folder 0.45 0.5 0.55
} -body {
    post::run post::comp $folder
} -cleanup {
    removeDirectory comp_wide
} -returnCodes error -match glob -result {spread_db: no margin left*}

test post-comp-unsettled {a 100 mV run still settling at the loop-gain limit reads 0.79 dB, and is refused} -setup {
    set folder [makeDirectory comp_unsettled]
    comp_case $folder 0.44 0.5 0.51
    file copy -force [file join $cases settling_comp_100_unsettled.txt] [file join $folder comp_100.txt]
} -body {
    list [catch {post::run post::comp $folder} message] $message [format %.2f [figure_of [join $post::lines \n] spread_db]]
} -cleanup {
    removeDirectory comp_unsettled
} -match glob -result {1 {spread_db: the cycles of 100 mV spread over * more than a tenth of the margin*} 0.79}

test post-comp-register {comp whose second run's register falls to 0000 at 12 ms is refused} -setup {
    set folder [makeDirectory comp_flip]
    comp_case $folder 0.49 0.5 0.51
    set channel [open [file join $folder register_250.txt] w]
    for {set index 0} {$index <= 150} {incr index} {
        set t [format %.6g [expr {$index * 0.1e-3}]]
        puts $channel "$t 1.8 $t [expr {$index < 120 ? 1.8 : 0}] $t 0 $t 0 $t 0"
    }
    close $channel
} -body {
    post::run post::comp $folder
} -cleanup {
    removeDirectory comp_flip
} -returnCodes error -match glob -result {register check: trim3 reads 0.000 V*}

# capture of plateaus shifted off VCM: start, stop, amplitude, shift
proc shifted_capture {path segments} {
    global pi
    set channel [open $path w]
    foreach segment $segments {
        lassign $segment start stop amplitude shift
        for {set t $start} {$t < $stop - 1e-12} {set t [expr {$t + 10e-6}]} {
            puts $channel [format " %.9e %.9e %.9e %.9e" $t [expr {0.6 + $shift + $amplitude * sin(2 * $pi * 1e3 * $t)}] $t 0.6]
        }
    }
    close $channel
}

test post-comp-amplitude {a 100 mV plateau 50 mV above VCM with the same crest: the amplitude moves, 0.915 dB} -setup {
    set folder [makeDirectory comp_shifted]
    comp_case $folder 0.5 0.5 0.5
    shifted_capture [file join $folder comp_100.txt] {{0 10e-3 0.45 0.05}}
} -body {
    set text [post::run post::comp $folder]
    list [format %.1f [figure_of $text amp_100_mv]] [format %.1f [figure_of $text amp_400_mv]] \
        [format %.3f [figure_of $text spread_db]]
} -cleanup {
    removeDirectory comp_shifted
} -result {450.0 500.0 0.915}

set offset_plateaus {0 12e-3 24e-3 36e-3 44e-3 52e-3 60e-3}

proc offset_case {path amplitudes shifts} {
    global offset_plateaus
    set segments {}
    foreach amplitude $amplitudes shift $shifts start [lrange $offset_plateaus 0 end-1] stop [lrange $offset_plateaus 1 end] {
        lappend segments [list $start $stop $amplitude $shift]
    }
    shifted_capture $path $segments
}

test post-offset-known {peak, trough and amplitude change of each plateau, worst by magnitude} -setup {
    set folder [makeDirectory offset_run]
    offset_case [file join $folder offset.txt] {0.55 0.5 0.42 0.54 0.5 0.47} {-0.05 0 0.08 -0.04 0 0.03}
    reset_register $folder 60e-3
} -body {
    set text [post::run post::offset $folder]
    list [format %.1f [figure_of $text peak_100_m20_mv]] [format %.1f [figure_of $text trough_100_m20_mv]] \
        [format %.1f [figure_of $text amp_100_p20_mv]] [format %.2f [figure_of $text amp_change_100_m20_pct]] \
        [format %.2f [figure_of $text amp_change_100_p20_pct]] [format %.2f [figure_of $text amp_change_250_m20_pct]] \
        [format %.2f [figure_of $text amp_change_250_p20_pct]] [format %.2f [figure_of $text amp_change_worst_pct]]
} -cleanup {
    removeDirectory offset_run
} -result {500.0 600.0 420.0 10.00 -16.00 8.00 -6.00 -16.00}

test post-offset-order {the worst change is found whichever offset gives it} -setup {
    set folder [makeDirectory offset_order]
    offset_case [file join $folder offset.txt] {0.42 0.5 0.55 0.5 0.5 0.53} {0 0 0 0 0 0}
    reset_register $folder 60e-3
} -body {
    set text [post::run post::offset $folder]
    list [format %.2f [figure_of $text amp_change_100_m20_pct]] [format %.2f [figure_of $text amp_change_worst_pct]]
} -cleanup {
    removeDirectory offset_order
} -result {-16.00 -16.00}

test post-offset-spread {the largest crest spread of any capture, peak or trough, is printed in % of 500 mV} -setup {
    set flat [makeDirectory offset_flat]
    set drifting [makeDirectory offset_drifting]
    offset_case [file join $flat offset.txt] {0.5 0.5 0.5 0.5 0.5 0.5} {0 0 0 0 0 0}
    # the 100 mV, +20 mV plateau falls by 1 mV a cycle, so its last 3 crests and troughs spread by 2 mV
    shifted_capture [file join $drifting offset.txt] {{0 24e-3 0.5 0} {24e-3 36e-3 0.5 0} {36e-3 60e-3 0.5 0}}
    set channel [open [file join $drifting offset.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $drifting offset.txt] w]
    foreach line $lines {
        lassign $line t vout t2 vcm
        if {$t >= 24e-3 && $t < 36e-3} {
            set vout [expr {0.6 + (0.5 - ($t - 24e-3)) * sin(2 * $pi * 1e3 * $t)}]
        }
        puts $channel [format " %.9e %.9e %.9e %.9e" $t $vout $t $vcm]
    }
    close $channel
    reset_register $flat 60e-3
    reset_register $drifting 60e-3
} -body {
    list [expr {[figure_of [post::run post::offset $flat] crest_spread_pct] < 1e-3}] \
        [format %.3f [figure_of [post::run post::offset $drifting] crest_spread_pct]]
} -cleanup {
    removeDirectory offset_flat
    removeDirectory offset_drifting
} -result {1 0.400}

test post-offset-short {a capture that ends before the last plateau fails} -setup {
    set folder [makeDirectory offset_short]
    shifted_capture [file join $folder offset.txt] {{0 40e-3 0.5 0}}
} -body {
    post::run post::offset $folder
} -cleanup {
    removeDirectory offset_short
} -returnCodes error -match glob -result *

# logic level with 2 us edges between low and high; edges is a list of {time rise|fall}
proc logic {edges high step length} {
    set times {}
    set values {}
    set count [expr {int(round($length / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set value [expr {[lindex $edges 0 1] eq "rise" ? 0.0 : $high}]
        foreach edge $edges {
            lassign $edge at direction
            set ramp [expr {min(1.0, max(0.0, ($t - $at + 1e-6) / 2e-6))}]
            if {$ramp > 0} {
                set value [expr {$direction eq "rise" ? $ramp * $high : (1.0 - $ramp) * $high}]
            }
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

proc levels {times level} {
    return [lmap t $times {set level}]
}

test crossings-known {four edges of a pulse train, at their times and in their directions} -body {
    lassign [logic {{1e-3 rise} {2e-3 fall} {3e-3 rise} {4.5e-3 fall}} 1.8 1.5e-6 6e-3] times values
    lmap crossing [measure::crossings $times $values [levels $times 0.9]] {
        list [format %.2f [expr {1e3 * [lindex $crossing 0]}]] [lindex $crossing 1]
    }
} -result {{1.00 rise} {2.00 fall} {3.00 rise} {4.50 fall}}

test crossings-inverted {a train that starts high falls first} -body {
    lassign [logic {{0.5e-3 fall} {1.5e-3 rise} {2.5e-3 fall}} 1.71 1.5e-6 3e-3] times values
    lmap crossing [measure::crossings $times $values [levels $times 0.855]] {lindex $crossing 1}
} -result {fall rise fall}

test crossings-quiet {a level held high, or touching half the supply and leaving it, has no crossing} -body {
    set times {0 1e-3 2e-3 3e-3 4e-3}
    list [llength [measure::crossings $times {1.8 1.8 1.8 1.8 1.8} [levels $times 0.9]]] \
        [llength [measure::crossings $times {1.8 1.2 0.9 1.3 1.8} [levels $times 0.9]]] \
        [llength [measure::crossings $times {1.8 1.2 0.9 0.4 1.8} [levels $times 0.9]]]
} -result {0 0 2}

test crossings-short {vectors of unequal length, or a single sample, fail} -body {
    list [catch {measure::crossings {0 1 2} {0 1} {0.5 0.5 0.5}}] [catch {measure::crossings {0} {0} {0.5}}]
} -result {1 1}

# drive sense capture as wrdata writes it: sense, then the supply
proc sense_file {path edges supply} {
    lassign [logic $edges $supply 2e-6 12e-3] times values
    set channel [open $path w]
    foreach t $times value $values {
        puts $channel [format " %.9e %.9e %.9e %.9e" $t $value $t $supply]
    }
    close $channel
}

test post-regulate-sense {three pulses of the sense read six edges, a sense held high none} -setup {
    set pulses [makeDirectory sense_pulses]
    set quiet [makeDirectory sense_quiet]
    foreach folder [list $pulses $quiet] {
        capture_file [file join $folder regulate.txt] {{0 12e-3 0.5}}
        reset_register $folder 12e-3
    }
    sense_file [file join $pulses sense.txt] {{1.25e-3 rise} {1.3e-3 fall} {2.25e-3 rise} {2.3e-3 fall} {3.25e-3 rise} {3.3e-3 fall}} 1.89
    sense_file [file join $quiet sense.txt] {{0 rise}} 1.71
} -body {
    list [figure_of [post::run post::regulate $pulses] sense_edges] [figure_of [post::run post::regulate $quiet] sense_edges]
} -cleanup {
    removeDirectory sense_pulses
    removeDirectory sense_quiet
} -result {6 0}

test post-regulate-sense-supply {the level is half of each corner's supply} -setup {
    set folder [makeDirectory sense_supply]
    capture_file [file join $folder regulate.txt] {{0 12e-3 0.5}}
    reset_register $folder 12e-3
    set channel [open [file join $folder sense.txt] w]
    foreach t {0 1e-3 2e-3 3e-3} sense {0.9 0.9 0.9 0.9} supply {1.71 1.71 1.89 1.89} {
        puts $channel [format " %.9e %.9e %.9e %.9e" $t $sense $t $supply]
    }
    close $channel
} -body {
    figure_of [post::run post::regulate $folder] sense_edges
} -cleanup {
    removeDirectory sense_supply
} -result 1

test post-regulate-sense-missing {a run without the sense capture fails} -setup {
    set folder [makeDirectory sense_missing]
    capture_file [file join $folder regulate.txt] {{0 12e-3 0.5}}
} -body {
    post::run post::regulate $folder
} -cleanup {
    removeDirectory sense_missing
} -returnCodes error -match glob -result {*no capture file*sense.txt}

test post-regulate-sense-garbled {a garbled or truncated sense capture fails} -setup {
    set garbled [makeDirectory sense_garbled]
    set truncated [makeDirectory sense_truncated]
    foreach folder [list $garbled $truncated] {
        capture_file [file join $folder regulate.txt] {{0 12e-3 0.5}}
    }
    file copy [file join $cases sense_garbled.txt] [file join $garbled sense.txt]
    file copy [file join $cases capture_truncated.txt] [file join $truncated sense.txt]
} -body {
    list [catch {post::run post::regulate $garbled} message] $message [catch {post::run post::regulate $truncated} message] $message
} -cleanup {
    removeDirectory sense_garbled
    removeDirectory sense_truncated
} -match glob -result {1 {*not a number: nan} 1 {*expected 4 fields*}}

# operating point of the noise bench at tt: VOUT 3.6 mV above VTGT, VC inside 0.511 to 1.334 V
set good_state {op_vout_v 1.0886 op_vtgt_v 1.0850 op_vc_v 0.8865}

test noise-state-good {a regulating state passes and gives VOUT's distance from VTGT} -body {
    lassign [post::noise_state $good_state tt] distance vc
    list [format %.1f $distance] $vc
} -result {3.6 0.8865}

test noise-state-vout-high {VOUT near the rail fails} -body {
    post::noise_state [dict replace $good_state op_vout_v 1.7582] fast
} -returnCodes error -match glob -result {*673.2 mV from VTGT*}

test noise-state-vout-low {VOUT 30 mV under VTGT fails} -body {
    post::noise_state [dict replace $good_state op_vout_v 1.0550] tt
} -returnCodes error -match glob -result {*-30.0 mV from VTGT*}

test noise-state-vc {VC below the gain-1.25 point or above the gain-5 point fails} -body {
    list [catch {post::noise_state [dict replace $good_state op_vc_v 0.50] tt} low] \
        [catch {post::noise_state [dict replace $good_state op_vc_v 1.34] tt} high] \
        [catch {post::noise_state [dict replace $good_state op_vc_v 0.55] slow}] \
        [catch {post::noise_state [dict replace $good_state op_vc_v 1.35] fast}]
} -result {1 1 1 0}

test noise-state-missing {a missing or non-numeric figure, or an unknown corner, fails} -body {
    list [catch {post::noise_state [dict remove $good_state op_vc_v] tt} missing] \
        [catch {post::noise_state [dict replace $good_state op_vtgt_v nan] tt} garbled] \
        [catch {post::noise_state $good_state nokit_typical} corner] \
        [string match *op_vc_v* $missing] [string match *op_vtgt_v* $garbled]
} -result {1 1 1 1 1}

test noise-sources-known {each source once, totals and sums left out} -body {
    lassign [measure::noise_sources [file join $cases noise_devices.txt]] total sources
    set blocks [measure::noise_blocks $sources]
    set devices [measure::noise_devices $sources]
    list $total [llength $sources] \
        [lmap block $blocks {list [lindex $block 0] [format %.2f [expr {1e6 * [lindex $block 1]}]] [format %.2f [expr {1e6 * [lindex $block 2]}]]}] \
        [lmap device $devices {post::device_label [lindex $device 0]}]
} -result {5.0000000000e-06 10 {{vga 4.00 0.00} {s2d 3.00 2.40} {bench 0.00 0.00}} {{xvga.x2.x0 (resistor)} {xs2d.x1 (nfet_01v8)} {rsource (resistor)}}}

test noise-blocks-order {blocks and devices rank largest first in either order} -body {
    set sources {
        {m.xagc.xdiff.xamp.xm1.msky130_fd_pr__nfet_01v8 1overf 1e-6}
        {m.xagc.xs2d.x7.msky130_fd_pr__nfet_01v8 id 2e-6}
        {r.xagc.xdet.xatt1.r0 rbody_thermal 3e-6}
    }
    list [lmap block [measure::noise_blocks $sources] {lindex $block 0}] \
        [lmap block [measure::noise_blocks [lreverse $sources]] {lindex $block 0}] \
        [lindex [measure::noise_devices $sources] 0 0]
} -result {{det s2d diff} {det s2d diff} r.xagc.xdet.xatt1.r0}

test noise-contributions-print {block figures and flicker shares from the summary} -body {
    set post::lines {}
    post::noise_contributions [file join $cases noise_devices.txt]
    set text [join $post::lines \n]
    list [figure_of $text block_vga_uvrms] [figure_of $text block_s2d_flicker_pct] [figure_of $text flicker_pct] \
        [regexp {contributor 1: xvga.x2.x0 \(resistor\) 4.0 uV rms, 64.0 % of the power} $text] \
        [regexp {block_bench} $text]
} -result {4 64 23.04 1 0}

test noise-sources-bad {a missing file or total, a garbled value or sources that miss the total fail} -body {
    list [catch {measure::noise_sources [file join $cases no_such_summary.txt]}] \
        [catch {measure::noise_sources [file join $cases noise_devices_no_total.txt]} total] \
        [catch {measure::noise_sources [file join $cases noise_devices_garbled.txt]} garbled] \
        [catch {measure::noise_sources [file join $cases noise_devices_short.txt]} short] \
        [string match *onoise_total* $total] [string match *nan* $garbled] [string match {*add up*} $short]
} -result {1 1 1 1 1 1 1}

# operating point as ngspice's print all writes it
test nodeset-nets {the nets of an operating point become a nodeset, the device nodes and branches left out} -body {
    measure::nodeset [makeFile "vcm = 6.000000e-01\nm.xbias.xnd.msky130_fd_pr__nfet_01v8#dbody = 1.0e-01\nxbias.pref = 1.234500e+00\nvvdd#branch = -7.0e-05\n" op_small.txt]
} -result {.nodeset v(vcm)=6.000000e-01 v(xbias.pref)=1.234500e+00}

test nodeset-continued {more than eight nets go on continuation lines} -body {
    set lines {}
    for {set index 0} {$index < 10} {incr index} {
        lappend lines "n$index = 0.$index"
    }
    split [measure::nodeset [makeFile "[join $lines \n]\n" op_long.txt]] \n
} -result {{.nodeset v(n0)=0.0 v(n1)=0.1 v(n2)=0.2 v(n3)=0.3 v(n4)=0.4 v(n5)=0.5 v(n6)=0.6 v(n7)=0.7} {+ v(n8)=0.8 v(n9)=0.9}}

test nodeset-garbled {an unread line fails} -body {
    measure::nodeset [makeFile "vcm = 6.0e-01\nvout = nan\n" op_garbled.txt]
} -returnCodes error -match glob -result {*unread line*}

test nodeset-empty {an operating point without nets fails} -body {
    measure::nodeset [makeFile "vvdd#branch = -7.0e-05\n" op_empty.txt]
} -returnCodes error -match glob -result {*no node voltage*}

test nodeset-missing {a missing operating point fails} -body {
    measure::nodeset [file join [temporaryDirectory] no_such_op.txt]
} -returnCodes error -match glob -result {*no operating point*}

# register capture as wrdata writes it: time and value for v(vdd) and trim3 to trim0;
# levels is a list of {from vdd b3 b2 b1 b0}, each holding from its time on
proc register_file {path levels length} {
    set channel [open $path w]
    for {set index 0} {$index * 10e-6 <= $length + 1e-12} {incr index} {
        set t [expr {$index * 10e-6}]
        foreach level $levels {
            if {$t >= [lindex $level 0]} {
                set values [lrange $level 1 end]
            }
        }
        set fields {}
        foreach value $values {
            lappend fields [format %.9e $t] [format %.9e $value]
        }
        puts $channel " [join $fields]"
    }
    close $channel
}

test register-holds {code 1000 held at 1.8 V passes both windows} -body {
    set path [makeFile {} register_holds.txt]
    register_file $path {{0 1.8 1.8 0 0 0}} 4e-3
    measure::register_check $path {{1e-3 2e-3 8} {3e-3 4e-3 8}}
} -result 2

test register-flip {trim1 rising inside the second window fails and names the bit} -body {
    set path [makeFile {} register_flip.txt]
    register_file $path {{0 1.8 1.8 0 0 0} {3.5e-3 1.8 1.8 0 1.8 0}} 4e-3
    list [catch {measure::register_check $path {{1e-3 2e-3 8} {3e-3 4e-3 8}}} message] \
        [string match "*trim1 reads 1.800 V*code 1000 needs 0*" $message]
} -result {1 1}

test register-flip-outside {a change between the windows, from 0011 to 1100, passes} -body {
    set path [makeFile {} register_between.txt]
    register_file $path {{0 1.8 0 0 1.8 1.8} {2.5e-3 1.8 1.8 1.8 0 0}} 4e-3
    measure::register_check $path {{1e-3 2e-3 3} {3e-3 4e-3 12}}
} -result 2

test register-wrong-order {the same capture with the codes swapped fails} -body {
    set path [makeFile {} register_swapped.txt]
    register_file $path {{0 1.8 0 0 1.8 1.8} {2.5e-3 1.8 1.8 1.8 0 0}} 4e-3
    catch {measure::register_check $path {{1e-3 2e-3 12} {3e-3 4e-3 3}}}
} -result 1

test register-supply-scaled {1.65 V reads 1 at 1.71 V but not at 1.89 V} -body {
    set low [makeFile {} register_low_supply.txt]
    set high [makeFile {} register_high_supply.txt]
    register_file $low {{0 1.71 1.65 0 0 0}} 2e-3
    register_file $high {{0 1.89 1.65 0 0 0}} 2e-3
    list [measure::register_check $low {{0 2e-3 8}}] [catch {measure::register_check $high {{0 2e-3 8}}}]
} -result {1 1}

test register-middle {a bit at half the supply is neither level} -body {
    set path [makeFile {} register_middle.txt]
    register_file $path {{0 1.8 1.8 0 0 0.9}} 2e-3
    catch {measure::register_check $path {{0 2e-3 8}}}
} -result 1

test register-empty-window {a window past the capture fails} -body {
    set path [makeFile {} register_short.txt]
    register_file $path {{0 1.8 1.8 0 0 0}} 2e-3
    list [catch {measure::register_check $path {{3e-3 4e-3 8}}} message] [string match "*no sample*" $message]
} -result {1 1}

test register-missing {no capture file fails} -body {
    catch {measure::register_check [file join $cases no_such_register.txt] {{0 1e-3 8}}}
} -result 1

test register-garbled {a capture with a text field fails} -body {
    catch {measure::register_check [file join $cases capture_garbled.txt] {{0 1e-3 8}}}
} -result 1

test register-no-windows {no window to check fails} -body {
    set path [makeFile {} register_none.txt]
    register_file $path {{0 1.8 1.8 0 0 0}} 2e-3
    catch {measure::register_check $path {}}
} -result 1

test register-bad-code {a code outside 0 to 15 fails} -body {
    set path [makeFile {} register_code.txt]
    register_file $path {{0 1.8 1.8 0 0 0}} 2e-3
    catch {measure::register_check $path {{0 2e-3 16}}}
} -result 1

# capture whose peak follows a lambda of time, every step to length, as wrdata writes it
proc shaped_capture {path length peak {step 25e-6}} {
    global pi
    set channel [open $path w]
    for {set index 0} {$index * $step <= $length + 1e-12} {incr index} {
        set t [expr {$index * $step}]
        puts $channel [format " %.9e %.9e %.9e %.9e" $t [expr {0.6 + [apply $peak $t] * sin(2 * $pi * 1e3 * $t)}] $t 0.6]
    }
    close $channel
}

test spread-known {largest less smallest in any order} -body {
    list [measure::spread {0.5 0.502 0.499}] [measure::spread {0.499 0.502 0.5}] [measure::spread {-1 2}]
} -result {0.0030000000000000027 0.0030000000000000027 3}

test spread-bad {one crest, a garbled or a nan crest fail} -body {
    list [catch {measure::spread {0.5}}] [catch {measure::spread {0.5 abc}}] [catch {measure::spread {0.5 nan}}]
} -result {1 1 1}

test register-levels {one point: code 1000 passes, 0000 and a garbled level fail} -body {
    list [catch {measure::register_levels 1.8 {1.79 0 0 0.01} 8 "at the operating point"}] \
        [catch {measure::register_levels 1.8 {0.02 0 0 0.01} 8 "at the operating point"} message] $message \
        [catch {measure::register_levels 1.8 {1.8 0 nan 0} 8 "at the operating point"}] \
        [catch {measure::register_levels 1.8 {1.8 0 0} 8 "at the operating point"}]
} -result {0 1 {register check: trim3 reads 0.020 V of 1.800 V at the operating point, where code 1000 needs 1} 1 1}

test settled-end-known {crests within 1 % pass with their spread, 2 % fail, rising or falling} -body {
    list [format %.4f [post::settled_end rising {0.500 0.502 0.5025}]] \
        [format %.4f [post::settled_end falling {0.5025 0.502 0.500}]] \
        [catch {post::settled_end rising {0.49 0.495 0.50}} message] $message \
        [catch {post::settled_end falling {0.50 0.495 0.49}}]
} -result {0.0050 0.0050 1 {rising: the last 3 crests spread over 2.02 % of their mean, more than 1 %: not settled} 1}

test settled-end-bad {crests that average below zero or are garbled fail} -body {
    list [catch {post::settled_end low {-0.1 -0.1 -0.1}}] [catch {post::settled_end garbled {0.5 x 0.5}}]
} -result {1 1}

test settling-target {crests settling from 600 mV are judged against 500 mV, not against their own end} -setup {
    set path [file join [makeDirectory settling_target] step.txt]
    # 100 mV above 500 mV, falling by half each millisecond after the step at 20 ms
    shaped_capture $path 32e-3 {t {expr {$t < 20e-3 ? 0.5 : 0.5 + 0.1 * pow(0.5, ($t - 20e-3) / 1e-3)}}}
} -body {
    lassign [measure::read_wrdata $path 2] times vout vcm
    format %.2f [post::settling $times [measure::difference $vout $vcm] 20e-3 32e-3]
} -cleanup {
    removeDirectory settling_target
} -result 1.25

test settling-high-level {an output that settles flat 12 % above the target never settles} -setup {
    set path [file join [makeDirectory settling_high] step.txt]
    shaped_capture $path 32e-3 {t {expr {$t < 20e-3 ? 0.5 : 0.56 + 0.1 * exp(-($t - 20e-3) / 1e-3)}}}
} -body {
    lassign [measure::read_wrdata $path 2] times vout vcm
    post::settling $times [measure::difference $vout $vcm] 20e-3 32e-3
} -cleanup {
    removeDirectory settling_high
} -returnCodes error -match glob -result {*never settle within 10.0 % of 0.5}

test post-startup-rising {a startup still rising at the release rate, 25 % low at 15 ms, is refused} -setup {
    set folder [case_run startup_rising settling_startup_rising.txt]
} -body {
    post::run post::startup $folder
} -cleanup {
    removeDirectory startup_rising
} -returnCodes error -match glob -result {crests before 22 ms: the last 3 crests spread over * more than 1 %: not settled}

test post-step-slow-attack {an attack that decays with a 7.9 ms time constant is refused} -setup {
    set folder [case_run step_slow settling_attack_slow.txt]
} -body {
    post::run post::step $folder
} -cleanup {
    removeDirectory step_slow
} -returnCodes error -match glob -result {crests before 32 ms: the last 3 crests spread over 2.* %*not settled}

test post-step-known {an attack settling from 600 mV reads from the step, with the settled peak} -setup {
    set folder [makeDirectory step_known]
    shaped_capture [file join $folder step.txt] 32e-3 {t {expr {$t < 20e-3 ? 0.5 : 0.5 + 0.1 * pow(0.5, ($t - 20e-3) / 1e-3)}}}
    reset_register $folder 32e-3
} -body {
    set text [post::run post::step $folder]
    list [format %.2f [figure_of $text attack_ms]] [format %.1f [figure_of $text peak_300_mv]]
} -cleanup {
    removeDirectory step_known
} -result {1.25 500.1}

test post-step-register {a step run whose register falls from 1000 to 0000 at 25 ms is refused} -setup {
    set folder [makeDirectory step_flip]
    shaped_capture [file join $folder step.txt] 32e-3 {t {expr {0.5}}}
    file copy [file join $cases register_reset_flip.txt] [file join $folder register.txt]
} -body {
    post::run post::step $folder
} -cleanup {
    removeDirectory step_flip
} -returnCodes error -result {register check: trim3 reads 0.000 V of 1.710 V at 0.025 s, where code 1000 needs 1}

test post-main-known {plateaus, attack against 500 mV and release against the settled peak} -setup {
    set folder [makeDirectory main_known]
    # 505, then 560 falling to 510 mV with a 1 ms time constant, then 400 mV rising by 2 mV per ms to 505 mV
    shaped_capture [file join $folder main.txt] 180e-3 {t {
        expr {$t < 40e-3 ? 0.505 : $t < 70e-3 ? 0.51 + 0.05 * exp(-($t - 40e-3) / 1e-3) : min(0.505, 0.4 + 2.0 * ($t - 70e-3))}
    }} 50e-6
    reset_register $folder 180e-3
} -body {
    set text [post::run post::main $folder]
    list [figure_of $text peak_180_mv] [figure_of $text peak_300_mv] [figure_of $text amp_300_mv] \
        [figure_of $text amp_err_pct] [format %.2f [figure_of $text attack_ms]] [format %.2f [figure_of $text release_ms]]
} -cleanup {
    removeDirectory main_known
} -result {505 510 510 2 0.25 27.25}

test margin-check-known {spreads within a tenth of the margin pass, a larger one fails in either place} -body {
    list [catch {measure::margin_check figure 0.5 {first 0.04 second 0.05}}] \
        [catch {measure::margin_check figure 0.5 {first 0.051 second 0.01}} first] $first \
        [catch {measure::margin_check figure 0.5 {first 0.01 second 0.051}} second] $second
} -result {0 1 {figure: the cycles of first spread over 0.051, more than a tenth of the margin 0.5: not settled} 1 {figure: the cycles of second spread over 0.051, more than a tenth of the margin 0.5: not settled}}

test margin-check-bad {no margin, a garbled margin or a garbled spread fail} -body {
    list [catch {measure::margin_check figure 0 {first 0}}] [catch {measure::margin_check figure -0.2 {first 0}}] \
        [catch {measure::margin_check figure abc {first 0}}] [catch {measure::margin_check figure 0.5 {first nan}}] \
        [catch {measure::margin_check figure 0.5 {first -0.01}}]
} -result {1 1 1 1 1}

test post-regulate-known {amplitude, error and cycle spread of a settled capture 30 mV above VCM} -setup {
    set folder [makeDirectory regulate_known]
    shifted_capture [file join $folder regulate.txt] {{0 12e-3 0.51 0.03}}
    reset_register $folder 12e-3
    sense_file [file join $folder sense.txt] {{0 rise}} 1.8
} -body {
    set text [post::run post::regulate $folder]
    list [format %.1f [figure_of $text amp_mv]] [format %.2f [figure_of $text amp_err_pct]] \
        [expr {[figure_of $text cycle_spread_pct] < 1e-3}]
} -cleanup {
    removeDirectory regulate_known
} -result {510.0 2.00 1}

test post-regulate-unsettled {crests still falling by 3 mV a cycle at the capture are refused} -setup {
    set folder [makeDirectory regulate_unsettled]
    shaped_capture [file join $folder regulate.txt] 12e-3 {t {expr {0.55 - 3.0 * $t}}}
    reset_register $folder 12e-3
    sense_file [file join $folder sense.txt] {{0 rise}} 1.8
} -body {
    post::run post::regulate $folder
} -cleanup {
    removeDirectory regulate_unsettled
} -returnCodes error -match glob -result {amp_err_pct: the cycles of the capture spread over 1.2*}

test post-loop-unsettled {a 100 mV capture still falling by 20 uV a cycle is refused} -setup {
    set folder [makeDirectory loop_unsettled]
    shaped_capture [file join $folder loop.txt] 50e-3 {t {expr {$t < 30e-3 ? 0.5 - 20e-3 * ($t - 30e-3) : 0.5003}}} 10e-6
    reset_register $folder 50e-3
} -body {
    list [catch {post::run post::loop $folder} message] $message [format %.1f [figure_of [join $post::lines \n] gain_100mv]]
} -cleanup {
    removeDirectory loop_unsettled
} -match glob -result {1 {gain_100mv: the cycles of the 100 mV capture spread over 5.6*} 36.4}

test post-loop-crossing {a capture whose crests reach the other capture's mean is refused} -body {
    list [catch {post::crest_gain 0.5003 0.5003} message] $message [format %.3f [post::crest_gain 0.5 0.501]]
} -result {1 {a crest of one capture reaches the other (0.5003 against 0.5003 V): not settled} 8.911}

test post-thd-known {distortion and the guard on a settled pure sine} -setup {
    set folder [makeDirectory thd_known]
    shaped_capture [file join $folder thd.txt] 12e-3 {t {expr {0.5}}} 2e-6
    reset_register $folder 12e-3
} -body {
    set text [post::run post::thd $folder]
    list [expr {[figure_of $text thd_pct] < 0.01}] [expr {[figure_of $text crest_spread_pct] < 1e-3}]
} -cleanup {
    removeDirectory thd_known
} -result {1 1}

test cycle-means-known {means of a constant and of a ramp over each millisecond} -body {
    set times {}
    set flat {}
    set ramp {}
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * 10e-6}]
        lappend times $t
        lappend flat 70.0
        lappend ramp [expr {1e3 * $t}]
    }
    list [lmap mean [post::cycle_means $times $flat 5e-3 10e-3] {format %.3f $mean}] \
        [lmap mean [post::cycle_means $times $ramp 5e-3 10e-3] {format %.3f $mean}]
} -result {{70.000 70.000 70.000 70.000 70.000} {5.500 6.500 7.500 8.500 9.500}}

test cycle-means-short {a capture that ends before the window fails} -body {
    post::cycle_means {0 1e-3 2e-3} {1 1 1} 0 5e-3
} -returnCodes error -match glob -result {*does not span*}

test post-idd-known {a supply current that differs by 1 uA between cycles stays within a tenth of the margin} -setup {
    set folder [makeDirectory idd_known]
    set channel [open [file join $folder idd.txt] w]
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * 10e-6}]
        puts $channel [format " %.9e %.9e" $t [expr {-70e-6 - 1e-6 * floor($t / 1e-3) / 9.0}]]
    }
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "idd_ua = 70.5"
    close $channel
    reset_register $folder 10e-3
} -body {
    format %.3f [figure_of [post::run post::idd $folder] cycle_spread_ua]
} -cleanup {
    removeDirectory idd_known
} -result 0.444

test post-idd-missing {no supply current capture, or no idd_ua in the log, fails} -setup {
    set folder [makeDirectory idd_missing]
    reset_register $folder 10e-3
    set channel [open [file join $folder run.log] w]
    puts $channel "idd_ua = 70.5"
    close $channel
} -body {
    set first [catch {post::run post::idd $folder}]
    file copy -force [file join $cases capture_garbled.txt] [file join $folder idd.txt]
    set second [catch {post::run post::idd $folder}]
    set channel [open [file join $folder run.log] w]
    close $channel
    list $first $second [catch {post::run post::idd $folder}]
} -cleanup {
    removeDirectory idd_missing
} -result {1 1 1}

test noise-settling-known {the output's spread over the last half millisecond of the saved transient} -setup {
    set path [file join [makeDirectory noise_settling] settle.txt]
    set channel [open $path w]
    for {set index 0} {$index <= 200} {incr index} {
        set t [expr {$index * 10e-6}]
        puts $channel [format " %.9e %.9e %.9e %.9e" $t [expr {1.09 + 0.05 * exp(-$t / 0.2e-3)}] $t 0.6]
    }
    close $channel
} -body {
    set spread [post::noise_settling $path]
    # 50 mV times (exp(-7.5) - exp(-10))
    expr {abs($spread - 50.0 * (exp(-7.5) - exp(-10.0))) < 1e-4}
} -cleanup {
    removeDirectory noise_settling
} -result 1

test noise-settling-short {a saved transient shorter than half a millisecond, or none, fails} -setup {
    set path [file join [makeDirectory noise_short] settle.txt]
    set channel [open $path w]
    for {set index 0} {$index <= 20} {incr index} {
        puts $channel [format " %.9e %.9e %.9e %.9e" [expr {$index * 10e-6}] 1.09 [expr {$index * 10e-6}] 0.6]
    }
    close $channel
} -body {
    list [catch {post::noise_settling $path}] [catch {post::noise_settling [file join [file dirname $path] none.txt]}]
} -cleanup {
    removeDirectory noise_short
} -result {1 1}

cleanupTests
file delete -force $scratch
