source [file join [file dirname [file normalize [info script]]] tester.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure measure.tcl]

namespace eval trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # preset hold state for every transient: CH (VC less H) starts about 50 mV above the settled
    # state at every corner and code, so the loop still settles by attack; a code's preset moves H
    # and VC by its tap, 6 mV a code
    variable hold_start 1.078
    variable control_start 0.89
    variable tap_step 0.006

    variable input_peak 0.25
    variable frequency 1000.0
    variable untrimmed 8

    variable kit sky130A
    variable corners {
        tt {fet tt res nom cap nom rescap res_typical__cap_typical vdd 1.8 temp 27}
        ss {fet ss res high cap high rescap res_high__cap_high vdd 1.71 temp 0}
        ff {fet ff res low cap low rescap res_low__cap_low vdd 1.89 temp 70}
    }

    # first load edge, then one code per hold
    variable reset_end 20e-6
    variable data_lead 20e-6
    variable first_edge 60e-6
    variable load_width 10e-6
    variable single_stop 12e-3
    variable print_step 10e-6
    # the register's latches can flip under ngspice at longer steps, under gear too
    # (code 0101 turned to 1010 two cycles after its load at 5 us)
    variable max_step 2e-6

    # decks that load a code keep the sign-off's reltol but a truncation tolerance of 0.7 in place
    # of 7. At trtol=7 a step longer than a flop's regeneration time was accepted with its slave
    # latch on the other root, at a data edge and in quiet stretches, at trtol=2 in a quiet
    # stretch of one trimrange run, and at trtol=1 where the wake timer ended a power-down in one
    # pdretention run (design notes).
    variable register_reltol 1e-3
    variable register_trtol 0.7

    # single-code runs of the search and the check, and their captures
    variable code_stop 8e-3
    variable capture_cycles 3
    variable captures {}
}

proc trim::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        return -code error "trim: code '$code' is not 0 to 15"
    }
    return [format %d%d%d%d [expr {($code >> 3) & 1}] [expr {($code >> 2) & 1}] \
        [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

proc trim::code_of {bits} {
    if {![regexp {^[01]{4}$} $bits]} {
        return -code error "trim: '$bits' is not a 4-bit code"
    }
    set code 0
    foreach bit [split $bits ""] {
        set code [expr {2*$code + $bit}]
    }
    return $code
}

proc trim::worst_error_pct {amplitudes_mv} {
    if {[llength $amplitudes_mv] == 0} {
        return -code error "trim: no amplitudes to judge"
    }
    set worst 0.0
    foreach amplitude $amplitudes_mv {
        set worst [expr {max($worst, [tester::error_pct $amplitude])}]
    }
    return $worst
}

# positive when 500 mV lies between the two end codes
proc trim::margin_pct {lowest_mv highest_mv} {
    set target_mv $tester::target_mv
    set margin [expr {min($target_mv - $lowest_mv, $highest_mv - $target_mv)}]
    return [expr {$margin/$target_mv*100.0}]
}

proc trim::step_max_pct {amplitudes_mv} {
    set target_mv $tester::target_mv
    if {[llength $amplitudes_mv] < 2} {
        return -code error "trim: fewer than two amplitudes for a step"
    }
    set largest 0.0
    foreach previous [lrange $amplitudes_mv 0 end-1] next [lrange $amplitudes_mv 1 end] {
        set largest [expr {max($largest, abs($next - $previous))}]
    }
    return [expr {$largest/$target_mv*100.0}]
}

# wrdata capture of v(vout) and v(vcm): time vout time vcm on every line
proc trim::read_capture {path} {
    if {![file isfile $path]} {
        return -code error "trim: capture $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set samples {}
    set number 0
    set previous ""
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            return -code error "trim: $path line $number has [llength $fields] fields, expected 4"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                return -code error "trim: $path line $number has a non-numeric field '$field'"
            }
        }
        lassign $fields time vout time_vcm vcm
        if {abs($time - $time_vcm) > 1e-12 + 1e-9*abs($time)} {
            return -code error "trim: $path line $number has two different times"
        }
        if {$previous ne "" && $time < $previous} {
            return -code error "trim: $path line $number goes back in time"
        }
        set previous $time
        lappend samples [list $time $vout $vcm]
    }
    if {[llength $samples] == 0} {
        return -code error "trim: capture $path is empty"
    }
    return $samples
}

# output against vcm in mV, as times and values for the tester
proc trim::output_mv {samples} {
    set times {}
    set values {}
    foreach sample $samples {
        lassign $sample time vout vcm
        lappend times $time
        lappend values [expr {1000.0*($vout - $vcm)}]
    }
    return [list $times $values]
}

# corner models assembled as in the kit library sections
proc trim::model_header {corner {seed ""} {kit_name ""}} {
    variable corners
    variable kit
    if {$kit_name eq ""} {
        set kit_name $kit
    }
    if {![dict exists $corners $corner]} {
        return -code error "trim: unknown corner '$corner', expected one of [dict keys $corners]"
    }
    if {$seed ne "" && ![string is integer -strict $seed]} {
        return -code error "trim: seed '$seed' is not an integer"
    }
    set pdk_root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk_root $::env(PDK_ROOT)
    }
    set library [file join $pdk_root $kit_name libs.tech combined]
    if {![file isfile [file join $library sky130.lib.spice]]} {
        return -code error "trim: no model library for kit '$kit_name' under $pdk_root"
    }

    dict with corners $corner {}
    set mismatch [expr {$seed eq "" ? 0 : 1}]
    set lines [list "* models for corner $corner"]
    lappend lines ".param mc_mm_switch=$mismatch mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    foreach part [list parameters_fet_$fet parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $library/continuous/$part.spice"
    }
    foreach part [list corners/$fet.spice corners/$fet/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        lappend lines ".include $library/$part"
    }
    foreach line $lines {
        if {[regexp {^\.include (.*)$} $line -> path] && ![file isfile $path]} {
            return -code error "trim: model file $path is missing"
        }
    }
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }

    # tight by default: at ngspice's own tolerances the register's flops can miss a load edge.
    # The trim runs set the register's tolerances after this line, so theirs take effect.
    lappend lines ".option reltol=1e-4"
    lappend lines ".temp $temp" ".param vdd=$vdd vref=1.2"
    return [join $lines \n]
}

proc trim::block_files {} {
    variable root
    set files [lsort [glob -nocomplain -directory [file join $root spice] *.spice]]
    if {[llength $files] == 0} {
        return -code error "trim: no block files in [file join $root spice]"
    }
    set register [file join $root build nosval_trim_reg.spice]
    if {![file isfile $register]} {
        return -code error "trim: $register is missing, build the trim register first"
    }
    lappend files $register
    return $files
}

# blocks above the leaf cells, which the sign-off netlist does not hold
proc trim::parent_files {} {
    variable root
    set list [file join $root benches parents.spice]
    if {![file isfile $list]} {
        return -code error "trim: $list is missing"
    }
    set channel [open $list r]
    set files {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            lappend files [file join $root $path]
        }
    }
    close $channel
    if {[llength $files] == 0} {
        return -code error "trim: $list names no block"
    }
    return $files
}

# piecewise-linear digital source with 2 ns edges
proc trim::pwl {levels} {
    set points [list 0 [lindex $levels 0 1]]
    foreach level [lrange $levels 1 end] {
        lassign $level time value
        set before [lindex $points end]
        lappend points [format %.9g $time] $before [format %.9g [expr {$time + 2e-9}]] $value
    }
    return "pwl([join $points])"
}

proc trim::edges {codes hold first_hold} {
    variable first_edge
    set edges {}
    for {set index 0} {$index < [llength $codes]} {incr index} {
        if {$index == 0} {
            lappend edges $first_edge
        } else {
            lappend edges [expr {$first_edge + $first_hold + ($index - 1)*$hold}]
        }
    }
    return $edges
}

# deck for one run: the codes are loaded in turn, one per hold
# options: -codes -hold -first_hold -stop -capture_start -corner -seed -signoff -vdd -temp -input_peak
#   -modes: levels of the pins pwrdn and gain_hold as {time value} lists, low when not given
#   -preset: h and vc at the start, -max_step: the transient's largest step
#   -measures: control lines run after the transient
#   -input_steps: {time change} pairs, each a sine of that peak added from a zero crossing
#   -reset_end: time at which RST_N rises
#   -reltol, -trtol: the deck's own relative and truncation tolerances, after the models, none when empty
proc trim::deck {args} {
    variable hold_start
    variable control_start
    variable input_peak
    variable frequency
    variable reset_end
    variable data_lead
    variable load_width
    variable max_step
    variable print_step
    variable single_stop
    variable first_edge
    variable untrimmed

    set options [dict create -codes [list $untrimmed] -hold "" -first_hold "" -stop "" -capture_start 0 \
        -corner tt -seed "" -signoff 0 -vdd "" -temp "" -input_peak $input_peak \
        -modes {} -preset [list $hold_start $control_start] -max_step $max_step -measures {} -input_steps {} -reset_end $reset_end \
        -reltol "" -trtol ""]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            return -code error "trim: unknown deck option $name"
        }
        dict set options $name $value
    }
    dict with options {}
    foreach code ${-codes} {
        bits $code
    }
    if {${-hold} eq ""} {
        if {${-stop} eq ""} {
            set -stop $single_stop
        }
        set -hold [expr {${-stop} - $first_edge}]
    }
    if {${-first_hold} eq ""} {
        set -first_hold ${-hold}
    }
    if {${-stop} eq ""} {
        set -stop [expr {$first_edge + ${-first_hold} + ([llength ${-codes}] - 1)*${-hold}}]
    }

    set lines [list "nosval trim run, codes [join [lmap code ${-codes} {bits $code}] {, }]"]

    # models and cells
    if {${-signoff}} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
                return -code error "trim: $name does not name a file"
            }
            lappend lines ".include [file normalize $::env($name)]"
        }
        foreach path [parent_files] {
            lappend lines ".include $path"
        }
    } else {
        lappend lines [model_header ${-corner} ${-seed}]
        foreach path [block_files] {
            lappend lines ".include $path"
        }
    }
    if {${-temp} ne ""} {
        lappend lines ".temp ${-temp}"
    }
    if {${-vdd} ne ""} {
        lappend lines ".param vdd=${-vdd}"
    }
    foreach {name value} [list reltol ${-reltol} trtol ${-trtol}] {
        if {$value eq ""} continue
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "trim: $name '$value' is not a positive number"
        }
        lappend lines ".option $name=$value"
    }

    lappend lines "" "xagc vdd 0 vin vout vcm vref ibias d3 d2 d1 d0 ld rstn pwrdn gain_hold nosval_agc" ""
    lappend lines "vvdd vdd_s 0 {vdd}" "rvdd vdd_s vdd 1"
    lappend lines "vvref vref_s 0 {vref}" "rvref vref_s vref 100"
    # the chip's bias source has a supply of its own, so vvdd carries the macro's current alone
    lappend lines "vbias_supply bias_s 0 {vdd}" "iibias bias_s ibias 1u" "ribias bias_s ibias 100meg"
    set node vcm
    set index 0
    foreach {time change} [concat {*}${-input_steps}] {
        lappend lines "vstep$index step$index $node sin(0 $change $frequency $time)"
        set node step$index
        incr index
    }
    lappend lines "vsig vin_s $node sin(0 ${-input_peak} $frequency)" "rsig vin_s vin 10k"
    lappend lines "cload vout 0 5p"
    foreach pin {pwrdn gain_hold} {
        if {[dict exists ${-modes} $pin]} {
            lappend lines "v$pin ${pin}_s 0 [pwl [dict get ${-modes} $pin]]" "r$pin ${pin}_s $pin 100"
        } else {
            lappend lines "r$pin $pin 0 100"
        }
    }
    lappend lines ""

    # reset, data and load edges
    set vdd_level "{vdd}"
    lappend lines "vrstn rstn_s 0 [pwl [list {0 0} [list ${-reset_end} $vdd_level]]]" "rrstn rstn_s rstn 100"
    set edges [edges ${-codes} ${-hold} ${-first_hold}]
    set load [list {0 0}]
    foreach edge $edges {
        lappend load [list $edge $vdd_level] [list [expr {$edge + $load_width}] 0]
    }
    lappend lines "vld ld_s 0 [pwl $load]" "rld ld_s ld 100"
    foreach bit {3 2 1 0} {
        set levels [list {0 0}]
        foreach code ${-codes} edge $edges {
            set value [expr {($code >> $bit) & 1 ? $vdd_level : 0}]
            lappend levels [list [expr {$edge - $data_lead}] $value]
        }
        lappend lines "vd$bit d${bit}_s 0 [pwl $levels]" "rd$bit d${bit}_s d$bit 100"
    }

    # gear integration: under the trapezoidal rule the flops' storage nodes can ring and
    # flip back to the reset code long after a load, as seen at 340 us in a trimstep run;
    # KLU takes the same steps in less time than the sparse solver
    lappend lines "" ".option method=gear klu"
    lassign ${-preset} h0 vc0
    lappend lines "" ".ic v(xagc.h)=$h0 v(xagc.vc)=$vc0" ""
    lappend lines ".control" "set num_threads=1"
    lappend lines [format "tran %g %.9g %.9g %g" $print_step ${-stop} ${-capture_start} ${-max_step}]
    lappend lines {*}${-measures}
    lappend lines "wrdata capture.txt v(vout) v(vcm)" "wrdata register.txt [register_vectors]" ".endc" ".end" ""
    return [dict create text [join $lines \n] edges $edges stop ${-stop}]
}

# one ngspice run in its own folder; returns its log
# init: lines of a start-up file of the folder's own, in place of the caller's
# fatal: log lines beyond the usual errors that fail the run
proc trim::run_ngspice {folder text {init ""} {fatal ""}} {
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set log [file join $folder ngspice.log]
    file delete -force $log
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    if {[auto_execok ngspice] eq ""} {
        return -code error "trim: ngspice is not on the path"
    }
    set environment ""
    if {$init ne ""} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel $init
        close $channel
        set environment {SPICE_USERINIT_DIR="$1" }
    }
    set status [catch {
        exec -ignorestderr sh -c "cd \"\$1\" && ${environment}exec ngspice -b deck.sp > ngspice.log 2>&1" \
            sh [file normalize $folder]
    } message]
    if {![file isfile $log]} {
        return -code error "trim: ngspice wrote no log in $folder"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set pattern {(^|\s)error\y|timestep too small|simulation\(s\) aborted}
    if {$fatal ne ""} {
        append pattern |$fatal
    }
    foreach line [split $output \n] {
        if {[string match "Circuit: *" $line]} continue
        if {[regexp -nocase $pattern $line]} {
            return -code error "trim: ngspice reported '[string trim $line]' in $folder"
        }
    }
    if {$status} {
        return -code error "trim: ngspice failed in $folder: $message"
    }
    return $output
}

# the supply and the trim register's outputs, for measure::register_check
proc trim::register_vectors {} {
    return "v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)"
}

# one ngspice run that writes capture.txt; returns the captured samples
proc trim::simulate {folder text} {
    file delete -force [file join $folder capture.txt] [file join $folder register.txt]
    run_ngspice $folder $text
    return [read_capture [file join $folder capture.txt]]
}

# preset hold state of a code: h on its tap, ch as at code 1000
proc trim::preset {code} {
    variable hold_start
    variable control_start
    variable tap_step
    variable untrimmed
    bits $code
    set shift [expr {$tap_step*($code - $untrimmed)}]
    return [list [format %.4f [expr {$hold_start + $shift}]] [format %.4f [expr {$control_start + $shift}]]]
}

# amplitude of each cycle that ends at stop, in mV
proc trim::capture_amplitudes {samples stop cycles} {
    variable frequency
    lassign [output_mv $samples] times values
    set period [expr {1.0/$frequency}]
    return [tester::cycle_amplitudes $times $values $period [expr {$stop - $cycles*$period}] $stop]
}

# captures that a bench judges once its figure is known: a label and the cycle amplitudes of each
proc trim::record {label amplitudes} {
    variable captures
    lappend captures [list $label $amplitudes]
}

# every capture's cycle amplitudes must lie within tolerance_mv of each other; returns the widest
# spread
proc trim::settle_check {captures tolerance_mv reason} {
    if {![tester::finite $tolerance_mv]} {
        return -code error "trim: tolerance '$tolerance_mv' is not a number"
    }
    if {[llength $captures] == 0} {
        return -code error "trim: no capture to judge"
    }
    set widest 0.0
    foreach capture $captures {
        lassign $capture label amplitudes
        if {[llength $amplitudes] < 2} {
            return -code error "trim: capture $label holds [llength $amplitudes] cycles"
        }
        foreach amplitude $amplitudes {
            if {![tester::finite $amplitude]} {
                return -code error "trim: capture $label has an amplitude '$amplitude'"
            }
        }
        set sorted [lsort -real $amplitudes]
        set spread [expr {[lindex $sorted end] - [lindex $sorted 0]}]
        if {$tolerance_mv <= 0} {
            return -code error "trim: no margin left to judge capture $label against ($reason)"
        }
        if {$spread > $tolerance_mv} {
            return -code error [format "trim: capture %s not settled: cycle amplitudes %s mV differ by %.3f mV,\
                more than %.3f mV (%s)" $label [join [lmap amplitude $amplitudes {format %.3f $amplitude}] ", "] \
                $spread $tolerance_mv $reason]
        }
        set widest [expr {max($widest, $spread)}]
    }
    return $widest
}

# a tenth of a figure's distance inside its row's bound, in the figure's unit; zero or less outside
proc trim::tenth_margin {figure bound side} {
    foreach value [list $figure $bound] {
        if {![tester::finite $value]} {
            return -code error "trim: '$value' is not a number"
        }
    }
    switch -- $side {
        max {return [expr {($bound - $figure)/10.0}]}
        min {return [expr {($figure - $bound)/10.0}]}
        default {return -code error "trim: bound side '$side' is neither max nor min"}
    }
}

# settled amplitude at one code for the search, in mV: a run of its own from the code's preset,
# with the register held to the code over the saved span
proc trim::measure_code {folder deck_options code} {
    variable frequency
    variable code_stop
    variable capture_cycles
    variable register_reltol
    variable register_trtol
    set period [expr {1.0/$frequency}]
    set capture_start [expr {$code_stop - ($capture_cycles + 1)*$period}]
    set run [deck -codes [list $code] -stop $code_stop -capture_start $capture_start -preset [preset $code] \
        -reltol $register_reltol -trtol $register_trtol {*}$deck_options]
    set run_folder [file join $folder code_[bits $code]]
    set samples [simulate $run_folder [dict get $run text]]
    set stop [dict get $run stop]
    measure::register_check [file join $run_folder register.txt] [list [list $capture_start $stop $code]]
    set amplitudes [capture_amplitudes $samples $stop $capture_cycles]
    record "[file tail $folder]/code_[bits $code]" $amplitudes
    return [tester::mean $amplitudes]
}

# register windows {start stop code} of a staircase: each code from the end of its load pulse
# to just before the next load edge
proc trim::hold_windows {codes edges ends} {
    variable load_width
    if {[llength $codes] != [llength $edges] || [llength $codes] != [llength $ends]} {
        return -code error "trim: [llength $codes] codes, [llength $edges] edges and [llength $ends] ends"
    }
    set windows {}
    foreach code $codes edge $edges end $ends {
        lappend windows [list [expr {$edge + $load_width}] [expr {$end - 1e-7}] $code]
    }
    return $windows
}

# several codes in one run, amplitude over the last cycles of each hold, in mV; the register must hold
# each code from its load pulse to the next load edge
proc trim::measure_sequence {folder codes hold cycles deck_options {first_hold ""}} {
    variable register_reltol
    variable register_trtol
    set run [deck -codes $codes -hold $hold -first_hold $first_hold -reltol $register_reltol \
        -trtol $register_trtol {*}$deck_options]
    set samples [simulate $folder [dict get $run text]]
    set edges [dict get $run edges]
    set ends [lrange $edges 1 end]
    lappend ends [dict get $run stop]

    measure::register_check [file join $folder register.txt] [hold_windows $codes $edges $ends]

    set levels {}
    foreach code $codes end $ends {
        set amplitudes [capture_amplitudes $samples $end $cycles]
        record [format "code %s (hold ending at %.2f ms)" [bits $code] [expr {1e3*$end}]] $amplitudes
        lappend levels [tester::mean $amplitudes]
    }
    return $levels
}

# command-line options of the form -name value
proc trim::parse_options {arguments defaults} {
    set options $defaults
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {![dict exists $defaults $name]} {
            return -code error "trim: unknown option '$name'"
        }
        set value ""
        if {[llength $arguments] > 0 && ![dict exists $defaults [lindex $arguments 0]]} {
            set arguments [lassign $arguments value]
        }
        dict set options $name $value
    }
    return $options
}

# corner and seed of a command line, checked against the kit
proc trim::command_options {arguments} {
    set options [parse_options $arguments {-corner tt -seed ""}]
    set corner [dict get $options -corner]
    set seed [dict get $options -seed]
    model_header $corner $seed
    return [list $corner $seed]
}

proc trim::code_file {corner seed} {
    variable root
    set label [expr {$seed eq "" ? "none" : $seed}]
    return [file join $root build trim code_${corner}_$label.txt]
}

proc trim::signoff_folder {bench} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        return -code error "trim: SIGNOFF_DIR is not set"
    }
    return [file join [file normalize $::env(SIGNOFF_DIR)] $bench]
}
