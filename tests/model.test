package require tcltest
namespace import ::tcltest::*

# scratch folders outside the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] nosval_model_tests_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
source [file join $here .. model model.tcl]

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc write_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a chain's path points {vc vin out}: every control point at no input and at 100 mV, in either order
proc path_points {gain_of offset_of {limit 10.0} {reverse 0}} {
    set points {}
    foreach vin [list 0 $model::gain_input] {
        foreach control $model::control_points {
            set out [expr {[$offset_of $control] + min([$gain_of $control]*$vin, $limit)}]
            lappend points [list $control $vin $out]
        }
    }
    return [expr {$reverse ? [lreverse $points] : $points}]
}

proc linear_gain {control} {
    return [expr {1.0 + 5.0*($control - 0.3)}]
}

proc offset_slope {control} {
    return [expr {0.002*($control - 1.0)}]
}

# difference amplifier: vc = target + a (target - h), held between the rails, at every hold level
proc diff_points {a target {sign -1}} {
    set points {}
    foreach hold [model::grid $model::hold_low $model::hold_high $model::hold_step] {
        set control [expr {$target - $sign*$a*($target - $hold)}]
        lappend points [list $hold [expr {min(max($control, 0.02), 1.78)}]]
    }
    return $points
}

# a dc deck's wrdata: the scale before each of the 20 vectors, one row a point
proc sweep_file {name first rows} {
    set lines {}
    set step $first
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.8e $step] [format %.8e $value]
        }
        lappend lines " [join $fields "  "] "
        incr step
    }
    return [write_file $name "[join $lines \n]\n"]
}

proc sweep_row {out vcd} {
    set row [list $out $vcd 1.0737 0.6]
    for {set code 0} {$code < 16} {incr code} {
        lappend row [expr {1.026 + 0.006*$code}]
    }
    return $row
}

# parameter extraction
test polyfit-known {a cubic through exact points gives its coefficients back} -body {
    set xs {-1 -0.5 0 0.25 0.5 1}
    set ys [lmap x $xs {expr {2.0 - 3.0*$x + 0.5*$x*$x + 1.5*$x*$x*$x}}]
    lmap coefficient [model::polyfit $xs $ys 3] {format %.6f $coefficient}
} -result {2.000000 -3.000000 0.500000 1.500000}

test polyfit-slope {fitted slope of a synthetic gain curve, 4 per volt, not 2 or 8} -body {
    set xs {}
    set ys {}
    foreach control $model::control_points {
        lappend xs $control
        lappend ys [expr {1.2 + 4.0*$control + 0.3*sin($control)}]
    }
    set fit [model::polyfit $xs $ys 6]
    set slope [expr {([model::polyval $fit 1.01] - [model::polyval $fit 0.99])/0.02}]
    within $slope [expr {4.0 + 0.3*cos(1.0)}] 0.01
} -result 1

test polyfit-too-few {fewer points than coefficients fail} -body {
    model::polyfit {0 1} {1 2} 3
} -returnCodes error -match glob -result {*cannot fit*}

test crossing-rising {the crossing of a rising list, interpolated} -body {
    model::crossing {0 1 2 3} {0 10 20 30} 25
} -result 2.5

test crossing-none {a level never reached gives nothing} -body {
    model::crossing {0 1 2} {0 1 2} 5
} -result {}

test path-gain {gain over 100 mV and offset at each vc of a synthetic path, in either order} -body {
    lmap reverse {0 1} {
        set curves [model::path_curves [path_points linear_gain offset_slope 10.0 $reverse]]
        set gains [dict get $curves gains]
        set offsets [dict get $curves offsets]
        list [format %.4f [lindex $gains 0]] [format %.4f [lindex $gains end]] \
            [format %.4f [lindex $offsets 0]] [format %.4f [lindex $offsets end]]
    }
} -result {{1.0000 8.0000 -0.0014 0.0014} {1.0000 8.0000 -0.0014 0.0014}}

test path-gain-limited {a path that clips below 100 mV times its gain gives the secant} -body {
    set curves [model::path_curves [path_points linear_gain offset_slope 0.45]]
    format %.4f [lindex [dict get $curves gains] end]
} -result 4.5000

test path-missing-point {a chain without one of the control points fails} -body {
    model::path_curves [lrange [path_points linear_gain offset_slope] 1 end]
} -returnCodes error -match glob -result {*no point at vc 0.3 and vin 0*}

test swing-orders {lowest and highest output whatever their order in the chain} -body {
    set up {{1.7 -0.4 -0.55} {1.7 0.4 0.85}}
    list [model::swing $up] [model::swing [lreverse $up]]
} -result {{-0.55 0.85} {-0.55 0.85}}

test swing-one-sided {an output that never crosses vcm fails} -body {
    model::swing {{1.7 -0.4 0.1} {1.7 0.4 0.85}}
} -returnCodes error -match glob -result {*both ways*}

test diff-line {gain and offset of an inverting stage of 60, clipped at the rails, in either order} -body {
    lmap points [list [diff_points 60.0 1.073] [lreverse [diff_points 60.0 1.073]]] {
        set line [model::diff_line $points 1.073]
        list [format %.2f [dict get $line a]] [format %.4f [dict get $line vc_at_target]] \
            [format %.2f [dict get $line low]] [format %.2f [dict get $line high]]
    }
} -result {{60.00 1.0730 0.02 1.78} {60.00 1.0730 0.02 1.78}}

test diff-first-visit {a hold level visited twice counts at its first visit} -body {
    set points [concat [diff_points 60.0 1.073] {{1.084 1.5}}]
    format %.2f [dict get [model::diff_line $points 1.073] a]
} -result 60.00

test diff-not-inverting {a stage that does not invert fails} -body {
    model::diff_line [diff_points 60.0 1.073 1] 1.073
} -returnCodes error -match glob -result {*does not invert*}

test diff-target-outside {a target outside the sweep fails} -body {
    model::diff_line [diff_points 60.0 1.073] 1.5
} -returnCodes error -match glob -result {*outside*}

test diff-missing-level {a sweep without one of its hold levels fails} -body {
    model::diff_line [lrange [diff_points 60.0 1.073] 1 end] 1.073
} -returnCodes error -match glob -result {*no point at hold 1.0480*}

# the dc chain and its plan
test grid-both-ways {a grid up and down} -body {
    list [model::grid 0.9 1.2 0.1] [model::grid 0.4 -0.4 0.2]
} -result {{0.9000 1.0000 1.1000 1.2000} {0.4000 0.2000 0.0000 -0.2000 -0.4000}}

test chain-covers {the chain starts and ends at rest and visits every point that the fits read} -body {
    set chain [model::dc_chain]
    set path [lmap point $chain {lrange $point 0 1}]
    set missing 0
    foreach vin [list 0 $model::gain_input] {
        foreach control $model::control_points {
            if {[lsearch -exact -real -index 0 [lsearch -all -inline -exact -real -index 1 $path $vin] $control] < 0} {
                incr missing
            }
        }
    }
    foreach vin [list $model::swing_input -$model::swing_input] {
        if {[lsearch -exact [lmap point $path {expr {[lindex $point 0] == 1.7 && [lindex $point 1] == $vin}}] 1] < 0} {
            incr missing
        }
    }
    foreach hold [model::grid $model::hold_low $model::hold_high $model::hold_step] {
        if {[lsearch -exact -real -index 2 $chain $hold] < 0} {
            incr missing
        }
    }
    list [lindex $chain 0] [lindex $chain end] $missing
} -result {{0.9000 0.0000 1.0740} {0.9000 0.0000 1.0740} 0}

test chain-steps {no point moves the control or input by more than 0.1 V or the hold by more than 1 mV} -body {
    set largest {0.0 0.0 0.0}
    set chain [model::dc_chain]
    foreach previous [lrange $chain 0 end-1] next [lrange $chain 1 end] {
        foreach column {0 1 2} {
            lset largest $column [expr {max([lindex $largest $column], abs([lindex $next $column] - [lindex $previous $column]))}]
        }
    }
    lmap value $largest {format %.3f $value}
} -result {0.100 0.100 0.001}

test plan-groups {one sweep a temperature, the coldest first, with each condition's chain} -body {
    set plan [model::dc_plan {{1.8 27} {1.71 0} {1.71 70} {1.89 0} {1.89 70}}]
    set length [llength [model::dc_chain]]
    set sweeps [lmap sweep [dict get $plan sweeps] {
        lassign $sweep temp first last
        list $temp [expr {$first/$length}] [expr {($last + 1)/$length}]
    }]
    set blocks [lmap block [dict get $plan blocks] {expr {[lindex $block 0]/$length}}]
    set supplies [lmap block [dict get $plan blocks] {lindex [dict get $plan points] [lindex $block 0] 0}]
    list $sweeps $blocks $supplies
} -result {{{0 0 2} {27 2 3} {70 3 5}} {2 0 3 1 4} {1.8 1.71 1.71 1.89 1.89}}

proc three_rows {} {
    return [list [sweep_row 0.5 1.2] [sweep_row 0.6 1.1] [sweep_row 0.7 1.0]]
}

test sweep-read {rows of a sweep, in order, from the scale-before-each-vector wrdata} -body {
    set rows [model::read_sweep [sweep_file sweep_good.txt 4 [three_rows]] 4 6]
    list [llength $rows] [format %.2f [lindex $rows 1 0]] [format %.2f [lindex $rows 0 1]] \
        [format %.3f [lindex $rows 0 12]]
} -result {3 0.60 1.20 1.074}

test sweep-out-of-order {a sweep whose points are not the plan's fails} -body {
    model::read_sweep [sweep_file sweep_order.txt 5 [three_rows]] 4 6
} -returnCodes error -match glob -result {*point 5.0* where 4 belongs*}

test sweep-short {a sweep with a point missing fails} -body {
    model::read_sweep [sweep_file sweep_short.txt 4 [three_rows]] 4 7
} -returnCodes error -match glob -result {*holds 3 points, expected 4*}

test sweep-garbled {a non-numeric field fails} -body {
    set path [sweep_file sweep_garbled_source.txt 4 [three_rows]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    model::read_sweep [write_file sweep_garbled.txt [string map {"e-01" "e-0x"} $text]] 4 6
} -returnCodes error -match glob -result {*not a number*}

test sweep-missing {a missing sweep fails} -body {
    model::read_sweep [file join [temporaryDirectory] no_such_sweep.txt] 0 1
} -returnCodes error -match glob -result {*no capture file*}

test chain-values {a condition's path, difference amplifier and divider from its rows} -body {
    set plan [model::dc_plan {{1.8 27} {1.71 0}}]
    set rows {}
    foreach point [dict get $plan points] {
        lassign $point vdd control input hold
        lappend rows [sweep_row [expr {$vdd + $control + $input}] [expr {$hold*10.0}]]
    }
    set values [model::chain_values $plan $rows 1]
    set first [lindex [dict get $values path] 0]
    list [format %.2f [lindex $first 2]] [format %.3f [lindex [dict get $values diff] 0 1]] \
        [dict get $values vtgt] [format %.3f [lindex [dict get $values taps] 15]]
} -result {2.61 10.740 1.0737 1.116}

test ideal-crest {crest error of an ideal rectifier, 200 pA through 3 Mohm at 1 kHz} -body {
    format %.2f [expr {1000.0*[model::ideal_crest 200e-12 3e6 0.5 1000.0]}]
} -result 12.60

test detector-crest {the balance point of synthetic segment currents, 2 mV of lag on top of the ideal} -body {
    set sink 200e-12
    set values [dict create c0_i_rel $sink]
    set ideal [model::ideal_crest $sink 3e6 0.5 1000.0]
    set index 0
    foreach offset $model::crest_offsets {
        # detector charge rises as the 3/2 power of the crest above h and the lag
        set above [expr {max($offset - 0.002, 0.0)}]
        set current [expr {$sink*pow($above/$ideal, 1.5)}]
        dict set values c0_segment${index}_i [expr {$current - $sink}]
        incr index
    }
    format %.2f [expr {1000.0*([model::detector_crest $values 0] - $ideal)}]
} -result 2.00

test detector-crest-strong-sink {a sink of 1.64 nA, the release fault's, balances inside the segments} -body {
    set sink 1.64e-9
    set values [dict create c0_i_rel $sink]
    set ideal [model::ideal_crest $sink 3e6 0.5 1000.0]
    set index 0
    foreach offset $model::crest_offsets {
        set above [expr {max($offset - 0.002, 0.0)}]
        set current [expr {$sink*pow($above/$ideal, 1.5)}]
        dict set values c0_segment${index}_i [expr {$current - $sink}]
        incr index
    }
    list [format %.0f [expr {1000.0*$ideal}]] [format %.2f [expr {1000.0*([model::detector_crest $values 0] - $ideal)}]]
} -result {51 2.00}

test detector-never-balances {a detector that always gives less than the sink fails} -body {
    set values [dict create c0_i_rel 200e-12]
    set index 0
    foreach offset $model::crest_offsets {
        dict set values c0_segment${index}_i -150e-12
        incr index
    }
    model::detector_crest $values 0
} -returnCodes error -match glob -result {*never balances*}

test values-read {printed values by name} -body {
    set values [model::read_values "c0_i_rel = 1.9E-10\nnoise line\nc1_tap8 = 1.085\n"]
    list [model::value $values c0_i_rel] [model::value $values c1_tap8]
} -result {1.9E-10 1.085}

test values-nan {a value that is not a number fails} -body {
    model::read_values "c0_ch = nan\n"
} -returnCodes error -match glob -result {*not a number*}

test values-twice {a value printed twice fails} -body {
    model::read_values "c0_ch = 1\nc0_ch = 2\n"
} -returnCodes error -match glob -result {*twice*}

test values-missing {a value the extraction needs and the log lacks fails} -body {
    model::value [model::read_values "c0_ch = 1\n"] c0_i_rel
} -returnCodes error -match glob -result {*no value for c0_i_rel*}

# the model itself in ngspice
proc linear_parameters {} {
    set parameters [dict create vc_mid 0.9 vc_half 0.8 g0 2.5 g1 3.2 g2 0 g3 0 g4 0 g5 0 g6 0 \
        os0 0 os1 0 os2 0 os3 0 vout_lo 0.05 vout_hi 1.6 e_det 0 d_max 1.4 r_att 3e6 \
        i_rel 200e-12 ch 40e-12 a_diff 60.0 vc_os 0 vc_lo 0.05 vc_hi 1.75 vcm_dc 0.6]
    for {set code 0} {$code < 16} {incr code} {
        dict set parameters tap$code [expr {1.02 + 0.009*$code}]
    }
    return $parameters
}

test model-amplitude {with no offset the amplitude is the crest, which sits an ideal rectifier's error above h, and h the proportional error above the target} -setup {
    set folder [file join [temporaryDirectory] model_peak]
    set osdi [model::compile $folder]
} -body {
    set amplitude [model::amplitude [file join $folder run] $osdi [linear_parameters] 8 0.25]
    set control [expr {0.9 + 0.8*(0.51/0.25 - 2.5)/3.2}]
    set hold [expr {1.092 + (1.092 - $control)/60.0}]
    set expected [expr {1000.0*($hold - 0.6 + [model::ideal_crest 200e-12 3e6 0.5 1000.0])}]
    within $amplitude $expected 0.5
} -result 1

test model-offset {an output offset of +30 mV lowers the amplitude by 30 mV less the loop's 0.5 mV} -setup {
    set folder [file join [temporaryDirectory] model_offset]
    set osdi [model::compile $folder]
} -body {
    set centred [model::amplitude [file join $folder centred] $osdi [linear_parameters] 8 0.25]
    set shifted [model::amplitude [file join $folder shifted] $osdi [dict replace [linear_parameters] os0 0.03] 8 0.25]
    within [expr {$centred - $shifted}] 29.5 2
} -result 1

test model-code {one code up raises the amplitude by one 9 mV tap} -setup {
    set folder [file join [temporaryDirectory] model_code]
    set osdi [model::compile $folder]
} -body {
    set low [model::amplitude [file join $folder low] $osdi [linear_parameters] 8 0.25]
    set high [model::amplitude [file join $folder high] $osdi [linear_parameters] 9 0.25]
    within [expr {$high - $low}] 9.0 0.3
} -result 1

test model-release {release of a linear gain slope: 0.83 of gain at 4 per volt and 4.9 V/s is 42 ms} -setup {
    set folder [file join [temporaryDirectory] model_release]
    set osdi [model::compile $folder]
} -body {
    set release [dict get [model::release [file join $folder run] $osdi [linear_parameters]] release_ms]
    set rate [expr {200e-12/(40e-12*(1.0 + 1.0/60.0))}]
    set gain_final [expr {500.0/180.0}]
    set expected [expr {1000.0*(0.9*$gain_final - 500.0/300.0)/(4.0*$rate)}]
    within $release $expected 1.5
} -result 1

test model-unknown-parameter {a parameter the model does not know fails, not only warns} -setup {
    set folder [file join [temporaryDirectory] model_error]
    set osdi [model::compile $folder]
} -body {
    set parameters [linear_parameters]
    dict set parameters attack_gain 1
    model::amplitude [file join $folder run] $osdi $parameters 8 0.25
} -returnCodes error -match glob -result {*unrecognized parameter*}

file delete -force $scratch
cleanupTests
