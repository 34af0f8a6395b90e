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

# dc sweep of the path as ngspice writes it: vc inner, input 0 then 100 mV outer
proc path_file {name gain_of offset_of {limit 10.0}} {
    set lines {}
    foreach vin [list 0 $model::gain_input] {
        foreach control $model::control_points {
            set out [expr {[$offset_of $control] + min([$gain_of $control]*$vin, $limit)}]
            lappend lines [format " %.8e  %.8e " $control $out]
        }
    }
    return [write_file $name "[join $lines \n]\n"]
}

proc linear_gain {control} {
    return [expr {1.0 + 5.0*($control - 0.3)}]
}

proc offset_slope {control} {
    return [expr {0.002*($control - 1.0)}]
}

# difference amplifier: vc = target + a (target - h), held between the rails
proc diff_file {name a target {sign -1}} {
    set lines {}
    set count [expr {int(round(($model::hold_high - $model::hold_low)/$model::hold_step)) + 1}]
    for {set index 0} {$index < $count} {incr index} {
        set hold [expr {$model::hold_low + $index*$model::hold_step}]
        set control [expr {$target - $sign*$a*($target - $hold)}]
        set control [expr {min(max($control, 0.02), 1.78)}]
        lappend lines [format " %.8e  %.8e " $hold $control]
    }
    return [write_file $name "[join $lines \n]\n"]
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

test path-gain {gain over 100 mV and offset at each vc of a synthetic path} -body {
    set curves [model::path_curves [path_file path_linear.txt linear_gain offset_slope]]
    set gains [dict get $curves gains]
    set offsets [dict get $curves offsets]
    list [format %.4f [lindex $gains 0]] [format %.4f [lindex $gains end]] \
        [format %.4f [lindex $offsets 0]] [format %.4f [lindex $offsets end]]
} -result {1.0000 8.0000 -0.0014 0.0014}

test path-gain-limited {a path that clips below 100 mV times its gain gives the secant} -body {
    set curves [model::path_curves [path_file path_limited.txt linear_gain offset_slope 0.45]]
    format %.4f [lindex [dict get $curves gains] end]
} -result 4.5000

test swing-orders {lowest and highest output whatever their order} -body {
    list [model::swing [write_file swing_up.txt " -4.0e-01 -5.5e-01\n 4.0e-01 8.5e-01\n"]] \
        [model::swing [write_file swing_down.txt " 4.0e-01 8.5e-01\n -4.0e-01 -5.5e-01\n"]]
} -result {{-5.5e-01 8.5e-01} {-5.5e-01 8.5e-01}}

test swing-one-sided {an output that never crosses vcm fails} -body {
    model::swing [write_file swing_stuck.txt " -4.0e-01 1.0e-01\n 4.0e-01 8.5e-01\n"]
} -returnCodes error -match glob -result {*both ways*}

test path-short {a sweep with a point missing fails} -body {
    set path [path_file path_short.txt linear_gain offset_slope]
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 0 end-1]
    close $channel
    model::path_curves [write_file path_cut.txt "[join $lines \n]\n"]
} -returnCodes error -match glob -result {*points, expected*}

test path-garbled {a non-numeric point fails} -body {
    set path [path_file path_good.txt linear_gain offset_slope]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    model::path_curves [write_file path_garbled.txt [string map {"e-01" "e-0x"} $text]]
} -returnCodes error -match glob -result {*non-numeric*}

test path-missing {a missing sweep fails} -body {
    model::path_curves [file join [temporaryDirectory] no_such_path.txt]
} -returnCodes error -match glob -result {*missing*}

test diff-line {gain and offset of an inverting stage of 60, clipped at the rails} -body {
    set line [model::diff_line [diff_file diff_60.txt 60.0 1.085] 1.085]
    list [format %.2f [dict get $line a]] [format %.4f [dict get $line vc_at_target]] \
        [format %.2f [dict get $line low]] [format %.2f [dict get $line high]]
} -result {60.00 1.0850 0.02 1.78}

test diff-not-inverting {a stage that does not invert fails} -body {
    model::diff_line [diff_file diff_wrong.txt 60.0 1.085 1] 1.085
} -returnCodes error -match glob -result {*does not invert*}

test diff-target-outside {a target outside the sweep fails} -body {
    model::diff_line [diff_file diff_far.txt 60.0 1.085] 1.5
} -returnCodes error -match glob -result {*outside*}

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

test model-peak {the crest sits an ideal rectifier's error above h, and h the proportional error above the target} -setup {
    set folder [file join [temporaryDirectory] model_peak]
    set osdi [model::compile $folder]
} -body {
    set peak [model::peak [file join $folder run] $osdi [linear_parameters] 8 0.25]
    set control [expr {0.9 + 0.8*(0.51/0.25 - 2.5)/3.2}]
    set hold [expr {1.092 + (1.092 - $control)/60.0}]
    set expected [expr {1000.0*($hold - 0.6 + [model::ideal_crest 200e-12 3e6 0.5 1000.0])}]
    within $peak $expected 0.5
} -result 1

test model-code {one code up raises the crest by one 9 mV tap} -setup {
    set folder [file join [temporaryDirectory] model_code]
    set osdi [model::compile $folder]
} -body {
    set low [model::peak [file join $folder low] $osdi [linear_parameters] 8 0.25]
    set high [model::peak [file join $folder high] $osdi [linear_parameters] 9 0.25]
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
    model::peak [file join $folder run] $osdi $parameters 8 0.25
} -returnCodes error -match glob -result {*unrecognized parameter*}

file delete -force $scratch
cleanupTests
