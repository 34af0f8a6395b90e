namespace eval measure {}

# wrdata files hold a scale column before every vector: t v1 t v2 ...
# (complex vectors as f re im)
proc measure::read_wrdata {path nvectors {complex 0}} {
    if {![file exists $path]} {
        error "no capture file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set columns {}
    for {set index 0} {$index <= $nvectors} {incr index} {
        lappend columns {}
    }
    set width [expr {$complex ? 3 : 2}]
    set expected [expr {$width * $nvectors}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $expected} {
            error "$path line $number: expected $expected fields, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path line $number: not a number: $field"
            }
        }
        lset columns 0 end+1 [lindex $fields 0]
        for {set index 1} {$index <= $nvectors} {incr index} {
            set first [expr {$width * ($index - 1) + 1}]
            if {$complex} {
                lset columns $index end+1 [lrange $fields $first [expr {$first + 1}]]
            } else {
                lset columns $index end+1 [lindex $fields $first]
            }
        }
    }
    if {[llength [lindex $columns 0]] < 3} {
        error "$path holds no capture"
    }
    return $columns
}

proc measure::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "vectors differ in length"
    }
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# crossings of the values through the levels, each as {time rise|fall}, the time interpolated;
# a sample on its level keeps the side of the one before, so touching the level is no crossing
proc measure::crossings {times values levels} {
    if {[llength $values] != [llength $times] || [llength $levels] != [llength $times]} {
        error "vectors differ in length"
    }
    if {[llength $times] < 2} {
        error "fewer than two samples"
    }
    set result {}
    set side 0
    foreach time $times value $values level $levels {
        set distance [expr {$value - $level}]
        if {$distance == 0} {
            continue
        }
        set now [expr {$distance > 0 ? 1 : -1}]
        if {$side != 0 && $now != $side} {
            set at [expr {$last_time + $last_distance / ($last_distance - $distance) * ($time - $last_time)}]
            lappend result [list $at [expr {$now > 0 ? "rise" : "fall"}]]
        }
        set side $now
        set last_time $time
        set last_distance $distance
    }
    return $result
}

# time from start until every later peak stays within tolerance of target
proc measure::settle_time {peaks start target tolerance} {
    if {[llength $peaks] == 0} {
        error "no peaks"
    }
    set band [expr {abs($target) * $tolerance}]
    set entry ""
    foreach peak $peaks {
        lassign $peak time value
        if {$time < $start} {
            continue
        }
        if {abs($value - $target) > $band} {
            set entry ""
        } elseif {$entry eq ""} {
            set entry $time
        }
    }
    if {$entry eq ""} {
        error "peaks never settle within [expr {100 * $tolerance}] % of $target"
    }
    return [expr {$entry - $start}]
}

# the trim register's outputs against the code that it must hold: a wrdata capture of v(vdd) and
# trim3 to trim0, and windows {start stop code}. A bit reads 1 at or above 0.9 of the supply and 0
# at or below 0.1 of it, at every sample inside a window, and every window must hold samples.
proc measure::register_check {path windows} {
    if {[llength $windows] == 0} {
        error "register check: no window to check"
    }
    lassign [read_wrdata $path 5] times supply bit3 bit2 bit1 bit0
    foreach window $windows {
        if {[llength $window] != 3} {
            error "register check: window '$window' is not {start stop code}"
        }
        lassign $window start stop code
        if {![string is double -strict $start] || ![string is double -strict $stop] || $stop < $start} {
            error "register check: window '$window' has no valid span"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "register check: code '$code' is not 0 to 15"
        }
        set count 0
        foreach time $times vdd $supply v3 $bit3 v2 $bit2 v1 $bit1 v0 $bit0 {
            if {$time < $start || $time > $stop} {
                continue
            }
            incr count
            register_levels $vdd [list $v3 $v2 $v1 $v0] $code [format "at %.6g s" $time]
        }
        if {$count == 0} {
            error "register check: no sample from $start to $stop s in $path"
        }
    }
    return [llength $windows]
}

# trim3 to trim0 against a code at one point, for example an operating point
proc measure::register_levels {vdd levels code where} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "register check: code '$code' is not 0 to 15"
    }
    if {[llength $levels] != 4} {
        error "register check: [llength $levels] trim outputs $where, not 4"
    }
    foreach value [concat [list $vdd] $levels] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "register check: '$value' $where is not a number"
        }
    }
    if {$vdd <= 0} {
        error "register check: supply $vdd V $where"
    }
    foreach value $levels bit {3 2 1 0} {
        set expected [expr {($code >> $bit) & 1}]
        if {$expected ? $value < 0.9 * $vdd : $value > 0.1 * $vdd} {
            error [format "register check: trim%d reads %.3f V of %.3f V %s, where code %s needs %d" \
                $bit $value $vdd $where [format %04b $code] $expected]
        }
    }
}

# largest less smallest of the cycles of one capture, each its crest or its amplitude
proc measure::spread {levels} {
    if {[llength $levels] < 2} {
        error "spread: [llength $levels] cycle, at least two needed"
    }
    foreach level $levels {
        if {![string is double -strict $level] || [string match -nocase *nan* $level] || [string match -nocase *inf* $level]} {
            error "spread: cycle '$level' is not a number"
        }
    }
    return [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
}

# A bench that starts from a preset reads settled figures only if the cycles of each capture agree
# within a tenth of the figure's margin, its distance from the limit of the tightest row that it
# feeds. spreads holds {label spread} pairs in the figure's unit, which unit names in the messages.
proc measure::margin_check {figure margin spreads {unit ""}} {
    if {![tester::finite $margin]} {
        error "$figure: margin '$margin' is not a number"
    }
    if {$margin <= 0} {
        error [format "%s: no margin left (%.4g%s) to judge the settling against" $figure $margin $unit]
    }
    foreach {label spread} $spreads {
        if {![tester::finite $spread] || $spread < 0} {
            error "$figure: spread '$spread' of $label is not a distance"
        }
        if {$spread > $margin / 10.0} {
            error [format "%s: the cycles of %s spread over %.4g%s, more than a tenth of the margin %.4g%s: not settled" \
                $figure $label $spread $unit $margin $unit]
        }
    }
}

# value at time by linear interpolation
proc measure::sample {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $high]} {
        error "time $time outside the capture"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# harmonic distortion in percent over whole periods ending at stop
proc measure::thd {times values frequency stop periods harmonics} {
    set period [expr {1.0 / $frequency}]
    set start [expr {$stop - $periods * $period}]
    set points [expr {256 * $periods}]
    set step [expr {($stop - $start) / $points}]
    set pi [expr {acos(-1)}]
    set resampled {}
    for {set index 0} {$index < $points} {incr index} {
        lappend resampled [sample $times $values [expr {$start + $index * $step}]]
    }
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $harmonics} {incr harmonic} {
        set re 0.0
        set im 0.0
        set index 0
        foreach value $resampled {
            set angle [expr {2 * $pi * $harmonic * $periods * $index / double($points)}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im + $value * sin($angle)}]
            incr index
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $points}]
    }
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        error "no fundamental"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

# complex arithmetic on {re im} pairs
proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Tian's probe: "vprobe y x dc 0 ac 1" from the loop side y to the driving
# side x, and "iprobe 0 x dc 0 ac 1" into x, run one at a time.
#   voltage run: vx and vy, the voltages on either side
#   current run: iprobe, the current through vprobe
# Middlebrook's combination of the two gives the loop gain exactly.
proc measure::tian {vx vy iprobe} {
    set tv [cdiv [list [expr {-[lindex $vx 0]}] [expr {-[lindex $vx 1]}]] $vy]
    set ti [cdiv [list [expr {-1.0 - [lindex $iprobe 0]}] [expr {-[lindex $iprobe 1]}]] $iprobe]
    set product [cmul $tv $ti]
    set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
    set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
    return [cdiv $numerator $denominator]
}

# phase margin in degrees from loop gain samples {frequency re im}
proc measure::phase_margin {samples} {
    if {[llength $samples] < 2} {
        error "too few loop gain samples"
    }
    set pi [expr {acos(-1)}]
    set previous ""
    set unwrapped ""
    foreach sample $samples {
        lassign $sample frequency re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$unwrapped ne ""} {
            while {$phase - $unwrapped > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $unwrapped < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        if {$previous eq ""} {
            if {$magnitude <= 1} {
                error "loop gain is below one at the lowest frequency"
            }
        } else {
            lassign $previous f0 m0 p0
            if {$m0 > 1 && $magnitude <= 1} {
                set x [expr {log10($m0) / (log10($m0) - log10($magnitude))}]
                set crossing [expr {$p0 + $x * ($phase - $p0)}]
                return [list [expr {180.0 + $crossing}] [expr {pow(10, log10($f0) + $x * (log10($frequency) - log10($f0)))}]]
            }
        }
        set previous [list $frequency $magnitude $phase]
        set unwrapped $phase
    }
    error "loop gain never falls to one"
}

# phase margin of a loop probed by Tian's method: NAME_v.txt holds the probe
# node's voltage with the voltage source driven, NAME_i.txt the source's
# current with the current source driven
proc measure::probe_margin {folder name} {
    lassign [read_wrdata [file join $folder ${name}_v.txt] 1 1] frequencies vx
    lassign [read_wrdata [file join $folder ${name}_i.txt] 1 1] check currents
    if {[llength $check] != [llength $frequencies]} {
        error "$name: the two runs differ in length"
    }
    set samples {}
    foreach frequency $frequencies x $vx current $currents {
        set y [list [expr {[lindex $x 0] + 1.0}] [lindex $x 1]]
        lappend samples [list $frequency {*}[tian $x $y $current]]
    }
    return [phase_margin $samples]
}

# "name = number" lines of a log; a name printed twice keeps its last value
proc measure::read_figures {path} {
    if {![file exists $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc measure::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [catch {expr {abs($value) <= 1.7976931348623157e308}} finite] || !$finite} {
        error "$name is '$value', not a finite number"
    }
    return $value
}

# noise sources from ngspice's integrated noise plot ("print all" after noise with a summary):
# onoise_total, then each device's total and each of its sources, for example
#   onoise_total.m.xagc.xs2d.x19.msky130_fd_pr__nfet_01v8.1overf  (MOS: 1overf, id, ig*, r*)
#   onoise_total_r.xagc.xd2s.x4.x0.rbody_thermal                 (resistor: *_thermal, *_1overf)
# Only the sources are kept, so no device counts twice; their powers must add up to the total.
proc measure::noise_sources {path} {
    if {![file exists $path]} {
        error "no noise summary $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set total ""
    set sources {}
    foreach line [split $text \n] {
        if {![regexp {^\s*onoise_total(\S*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path: onoise_total$key is '$value', not a number"
        }
        if {$key eq ""} {
            set total $value
            continue
        }
        set name [string range $key 1 end]
        if {[regexp {^(m\..*)\.(1overf|id|ig[bds]|r[a-z]+)$} $name -> device source]} {
            lappend sources [list $device $source $value]
        } elseif {[regexp {^(.*)\.((?:rbody|rhead)_(?:thermal|1overf))$} $name -> device source]
                || [regexp {^(r[^.]*)_(thermal|1overf)$} $name -> device source]} {
            lappend sources [list $device $source $value]
        }
    }
    if {$total eq ""} {
        error "$path has no onoise_total"
    }
    if {[llength $sources] == 0} {
        error "$path has no noise source"
    }
    set power 0.0
    foreach source $sources {
        set power [expr {$power + [lindex $source 2] ** 2}]
    }
    if {abs(sqrt($power) - $total) > 0.01 * $total} {
        error "$path: the sources add up to [format %.4g [expr {sqrt($power)}]] V rms against a total of $total"
    }
    return [list $total $sources]
}

# macro block of a device: the instance below xagc, or "bench" for the testbench's own parts
proc measure::noise_block {device} {
    set parts [split [regsub {^[a-z]\.} $device ""] .]
    if {[lindex $parts 0] ne "xagc"} {
        return bench
    }
    if {[llength $parts] < 3} {
        return agc
    }
    return [regsub {^x} [lindex $parts 1] ""]
}

# {name rms flicker_rms} for each block, largest first
proc measure::noise_blocks {sources} {
    set power {}
    set flicker {}
    foreach source $sources {
        lassign $source device kind value
        set block [noise_block $device]
        if {![dict exists $power $block]} {
            dict set power $block 0.0
            dict set flicker $block 0.0
        }
        dict set power $block [expr {[dict get $power $block] + $value ** 2}]
        if {[string match *1overf $kind]} {
            dict set flicker $block [expr {[dict get $flicker $block] + $value ** 2}]
        }
    }
    set blocks {}
    dict for {block sum} $power {
        lappend blocks [list $block [expr {sqrt($sum)}] [expr {sqrt([dict get $flicker $block])}]]
    }
    return [lsort -real -decreasing -index 1 $blocks]
}

# {device rms} for each device, largest first
proc measure::noise_devices {sources} {
    set power {}
    foreach source $sources {
        lassign $source device kind value
        if {![dict exists $power $device]} {
            dict set power $device 0.0
        }
        dict set power $device [expr {[dict get $power $device] + $value ** 2}]
    }
    set devices {}
    dict for {device sum} $power {
        lappend devices [list $device [expr {sqrt($sum)}]]
    }
    return [lsort -real -decreasing -index 1 $devices]
}

# .nodeset lines from an operating point that ngspice's "print all > FILE" wrote: the nets of the
# cells, not the nodes inside a device or the branch currents
proc measure::nodeset {path} {
    if {![file isfile $path]} {
        return -code error "nodeset: no operating point $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pairs {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return -code error "nodeset: unread line in $path: '$line'"
        }
        if {[string match *#branch $name] || [string match m.* $name]} continue
        lappend pairs "v($name)=$value"
    }
    if {[llength $pairs] == 0} {
        return -code error "nodeset: $path holds no node voltage"
    }
    set lines {}
    for {set index 0} {$index < [llength $pairs]} {incr index 8} {
        lappend lines "[expr {$index == 0 ? ".nodeset" : "+"}] [join [lrange $pairs $index [expr {$index + 7}]]]"
    }
    return [join $lines \n]
}
