source [file join [file dirname [file dirname [file normalize [info script]]]] trim trim.tcl]

namespace eval model {
    variable root $trim::root
    variable frequency 1000.0

    # block sweeps
    variable control_points {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7}
    variable gain_input 0.1
    variable swing_input 0.4
    variable gain_degree 6
    variable fit_tolerance 0.03
    variable offset_degree 3
    variable hold_low 1.048
    variable hold_high 1.098
    # 1 mV a point: at 2 mV the chain's points took about 30 Newton iterations each, at 1 mV 11
    variable hold_step 0.001
    variable fit_window 0.02
    variable fit_controls {0.3 1.5}
    variable rest {0.9 0 1.074}

    # string node of code 0000, and how far the tree may move the selected tap
    variable first_tap 171
    variable tap_tolerance 2e-4

    # detector with h held: crest above h per segment, then one saturating segment. One cycle
    # a segment read the balance within 0.01 mV of two, and 10 us steps within 0.01 mV of 2 us.
    # The design balances near 15 mV; the 70 mV segment keeps a sink eight times too strong (the
    # release fault's 1.64 nA at tt and 0 C, balancing near 50 mV) inside the fit, so that such a
    # sink reads as a release out of its window and not as a bench without a value.
    variable hold_level 1.1
    variable output_centre 0.6
    variable crest_offsets {0.006 0.012 0.020 0.035 0.070}
    variable saturating_peak 1.45
    variable segment_cycles 1
    variable detector_step 10e-6

    # model transients
    variable settle_stop 40e-3
    variable release_steps {40e-3 80e-3 330e-3}
}

# models and cells for a transistor deck
proc model::deck_head {title mode corner seed} {
    set lines [list $title]
    if {$mode eq "signoff"} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
                return -code error "model: $name does not name a file"
            }
            lappend lines ".include [file normalize $::env($name)]"
        }
        foreach path [trim::parent_files] {
            lappend lines ".include $path"
        }
    } else {
        lappend lines [trim::model_header $corner $seed]
        foreach path [trim::block_files] {
            lappend lines ".include $path"
        }
    }
    return $lines
}

# lines that move the deck to one supply and temperature
proc model::condition_lines {condition} {
    lassign $condition vdd temp
    return [list "option temp=$temp" "alter vvdd dc=$vdd"]
}

# values from one end to the other in equal steps, either way
proc model::grid {from to step} {
    set count [expr {int(round(abs($to - $from)/$step))}]
    set sign [expr {$to < $from ? -1.0 : 1.0}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.4f [expr {$from + $sign*$index*$step}]]
    }
    return $values
}

# points {vc vin hold} of one supply's dc chain. Each point starts from the one before: the
# control and input move in small steps, the output is walked onto each rail and back, and the
# hold level of the difference amplifier runs through its sweep alongside. The chain starts and
# ends at rest (vc 0.9 V, no input, hold on the code 1000 tap).
proc model::dc_chain {} {
    variable control_points
    variable gain_input
    variable swing_input
    variable hold_low
    variable hold_high
    variable hold_step
    variable rest

    lassign $rest rest_control rest_input rest_hold
    set top [lindex $control_points end]
    set bottom [lindex $control_points 0]
    set pairs {}
    foreach control [grid $rest_control $top 0.1] {
        lappend pairs [list $control 0]
    }
    foreach input [concat [grid $gain_input $swing_input $gain_input] [grid [expr {$swing_input - $gain_input}] -$swing_input $gain_input] \
            [grid [expr {$gain_input - $swing_input}] $gain_input $gain_input]] {
        lappend pairs [list $top $input]
    }
    foreach control [grid [expr {$top - 0.1}] $bottom 0.1] {
        lappend pairs [list $control $gain_input]
    }
    foreach control [grid $bottom [expr {$rest_control - 0.1}] 0.1] {
        lappend pairs [list $control 0]
    }
    lappend pairs [list $rest_control 0]

    set holds [concat [grid $rest_hold $hold_high $hold_step] [lrange [grid $hold_high $hold_low $hold_step] 1 end] \
        [lrange [grid $hold_low $rest_hold $hold_step] 1 end]]
    set points {}
    for {set index 0} {$index < max([llength $pairs], [llength $holds])} {incr index} {
        set pair [expr {$index < [llength $pairs] ? [lindex $pairs $index] : [list $rest_control 0]}]
        set hold [expr {$index < [llength $holds] ? [lindex $holds $index] : $rest_hold}]
        lappend points [lmap value [list {*}$pair $hold] {format %.4f $value}]
    }
    return $points
}

# the chains of every condition, grouped by temperature so that each temperature is one sweep:
# points {vdd vc vin hold}, sweeps {temp first last}, and the first point and length of each
# condition's chain. The coldest sweep comes first and gives the operating point for the
# nodeset: from a nodeset at 27 C, the first points at 0 C fell back to gmin stepping.
proc model::dc_plan {conditions} {
    set chain [dc_chain]
    set temperatures [lsort -real -unique [lmap condition $conditions {lindex $condition 1}]]
    set points {}
    set sweeps {}
    set blocks [lrepeat [llength $conditions] {}]
    foreach temp $temperatures {
        set first [llength $points]
        set index 0
        foreach condition $conditions {
            lassign $condition vdd condition_temp
            if {$condition_temp == $temp} {
                lset blocks $index [list [llength $points] [llength $chain]]
                foreach point $chain {
                    lappend points [list $vdd {*}$point]
                }
            }
            incr index
        }
        lappend sweeps [list $temp $first [expr {[llength $points] - 1}]]
    }
    return [dict create points $points sweeps $sweeps blocks $blocks]
}

# divider, vcm buffer, signal path and difference amplifier: the circuit of the dc decks. The
# supply, control, input and hold level follow the plan's points as the step source is swept.
proc model::dc_circuit {plan} {
    set tables {}
    foreach column {0 1 2 3} {
        set pairs {}
        set index 0
        foreach point [dict get $plan points] {
            lappend pairs $index [lindex $point $column]
            incr index
        }
        lappend tables [join $pairs ", "]
    }
    lassign $tables supply control input hold
    return [string map [list @SUPPLY@ $supply @CONTROL@ $control @INPUT@ $input @HOLD@ $hold] {
* the chain of points, one step of vstep each
vstep step 0 dc 0
rstep step 0 1meg
bvdd vdd 0 v = pwl(v(step), @SUPPLY@)
ibias 0 ibias 1u
ribias ibias 0 100meg
xbias ibias isnk_s2d1 isnk_s2d2 isnk_d2s isnk_vcm isrc_det isrc_hold isrc_inv isrc_vga isrc_rel isrc_wake pwrdn vdd 0 nosval_bias
rpwrdn pwrdn 0 100
rsrc_wake isrc_wake 0 600k
rsrc_det isrc_det 0 600k
rsrc_rel isrc_rel 0 600k

* divider and vcm buffer, code 1000 through 100 ohm
vvref vref_s 0 {vref}
rvref vref_s vref 100
rt3 vdd trim3 100
rt2 0 trim2 100
rt1 0 trim1 100
rt0 0 trim0 100
xdivider vref vcmtap vtgt trim3 trim2 trim1 trim0 pwrdn vdd 0 nosval_divider
xvcm vcmtap vcm vcm vdd 0 isnk_vcm nosval_opamp_p
cvcm vcm 0 20p

* signal path, input and control through real source impedances
bsig vin_s vcm v = pwl(v(step), @INPUT@)
rsig vin_s vin 10k
bvc vc_s 0 v = pwl(v(step), @CONTROL@)
rvc vc_s vc 1k
xs2d vin vcm s2dp s2dn vdd 0 isnk_s2d1 isnk_s2d2 nosval_s2d
xvga s2dp s2dn vc vgap vgan vcm vdd 0 isrc_vga nosval_vga
xd2s vgap vgan vcm vout vdd 0 isnk_d2s nosval_d2s
cvout vout 0 5p

* difference amplifier, h from a source
bhold hold_s 0 v = pwl(v(step), @HOLD@)
rhold hold_s hold 1k
xdiff hold vtgt vcd hbuf pwrdn vdd 0 isrc_hold isrc_inv nosval_diff
cvcd vcd 0 40p
}]
}

# the operating point at the plan's first point, every node's voltage printed to op.txt
proc model::op_deck {plan mode corner seed} {
    set temp [lindex [dict get $plan sweeps] 0 0]
    set lines [deck_head "nosval model: operating point of the dc circuit" $mode $corner $seed]
    lappend lines [dc_circuit $plan] ".option klu" ".control" "set num_threads=1" "option temp=$temp" \
        "op" "print all > op.txt" ".endc" ".end" ""
    return [join $lines \n]
}

# vectors that the dc deck writes at every point, after the scale
proc model::dc_vectors {} {
    variable first_tap
    set vectors {out v(vcd) v(vtgt) v(vcm)}
    for {set code 0} {$code < 16} {incr code} {
        lappend vectors "v(xdivider.s[expr {$first_tap + $code}])"
    }
    return $vectors
}

# the plan as one dc sweep a temperature, each starting from the nodeset. With a sweep for every
# supply, temperature and curve, the first point of each fell back to gmin stepping, and the deck
# of five conditions took 37 s at tt.
proc model::dc_deck {plan mode corner seed {nodeset ""}} {
    set lines [deck_head "nosval model: dc of the divider, signal path and difference amplifier" $mode $corner $seed]
    lappend lines [dc_circuit $plan]
    if {$nodeset ne ""} {
        lappend lines $nodeset
    }
    lappend lines "" ".option klu" ".control" "set num_threads=1"
    foreach sweep [dict get $plan sweeps] {
        lassign $sweep temp first last
        lappend lines "" "option temp=$temp" "dc vstep $first $last 1" "let out = v(vout) - v(vcm)" \
            "wrdata dc_t$temp.txt [join [dc_vectors]]"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# one sweep's wrdata: a row of the dc vectors for each point from first to last, in order
proc model::read_sweep {path first last} {
    set count [llength [dc_vectors]]
    set columns [measure::read_wrdata $path $count]
    set steps [lindex $columns 0]
    if {[llength $steps] != $last - $first + 1} {
        return -code error "model: $path holds [llength $steps] points, expected [expr {$last - $first + 1}]"
    }
    set rows {}
    set index $first
    foreach step $steps {
        if {abs($step - $index) > 1e-6} {
            return -code error "model: $path has point $step where $index belongs"
        }
        lappend rows [lmap column [lrange $columns 1 end] {lindex $column [expr {$index - $first}]}]
        incr index
    }
    foreach row $rows {
        foreach value $row {
            if {![tester::finite $value]} {
                return -code error "model: $path holds '$value'"
            }
        }
    }
    return $rows
}

# the rows of every point of the plan, from the deck's files in folder
proc model::read_plan {folder plan} {
    set rows {}
    foreach sweep [dict get $plan sweeps] {
        lassign $sweep temp first last
        lappend rows {*}[read_sweep [file join $folder dc_t$temp.txt] $first $last]
    }
    if {[llength $rows] != [llength [dict get $plan points]]} {
        return -code error "model: the sweeps hold [llength $rows] points, the plan [llength [dict get $plan points]]"
    }
    return $rows
}

# one condition's curves from its chain: {vc vin out} of the path, {hold vcd} of the difference
# amplifier, and the divider and vcm at rest
proc model::chain_values {plan rows index} {
    lassign [lindex [dict get $plan blocks] $index] first count
    if {$first eq ""} {
        return -code error "model: condition $index has no chain"
    }
    set path {}
    set diff {}
    for {set point $first} {$point < $first + $count} {incr point} {
        lassign [lindex [dict get $plan points] $point] vdd control input hold
        set row [lindex $rows $point]
        lappend path [list $control $input [lindex $row 0]]
        lappend diff [list $hold [lindex $row 1]]
    }
    set rest [lindex $rows $first]
    return [dict create path $path diff $diff vtgt [lindex $rest 2] vcm [lindex $rest 3] taps [lrange $rest 4 end]]
}

# output at the first point of a chain with this control and input
proc model::path_output {path control input} {
    foreach point $path {
        lassign $point point_control point_input output
        if {abs($point_control - $control) < 1e-6 && abs($point_input - $input) < 1e-6} {
            return $output
        }
    }
    return -code error "model: the chain has no point at vc $control and vin $input"
}

# piecewise-linear amplitude for the detector: each segment starts at a trough
proc model::detector_segments {} {
    variable hold_level
    variable output_centre
    variable crest_offsets
    variable saturating_peak
    variable segment_cycles
    variable frequency
    set period [expr {1.0/$frequency}]
    set amplitudes {}
    foreach offset $crest_offsets {
        lappend amplitudes [expr {$hold_level + $offset - $output_centre}]
    }
    lappend amplitudes [expr {$saturating_peak - $output_centre}]
    set segments {}
    set start 0.0
    foreach amplitude $amplitudes {
        set stop [expr {$start + $segment_cycles*$period}]
        lappend segments [list $start $stop $amplitude]
        set start $stop
    }
    return $segments
}

# detector alone with h held: sink at dc, hold capacitor in ac, then a 1 khz transient
proc model::detector_deck {conditions mode corner seed} {
    variable hold_level
    variable output_centre
    variable frequency
    variable detector_step

    set lines [deck_head "nosval model: detector with its hold node held" $mode $corner $seed]
    set segments [detector_segments]
    set points {}
    foreach segment $segments {
        lassign $segment start stop amplitude
        if {[llength $points] == 0} {
            lappend points 0 $amplitude
        } else {
            lappend points [format %.9g $start] [lindex $points end] [format %.9g [expr {$start + 1e-7}]] $amplitude
        }
    }
    set stop [lindex $segments end 1]

    lappend lines [string map [list @HOLD@ $hold_level @CENTRE@ $output_centre \
            @AMPLITUDE@ "pwl([join $points])" @F@ $frequency] {
vvdd vdd 0 {vdd}
ibias 0 ibias 1u
ribias ibias 0 100meg
xbias ibias sink1 sink2 sink3 sink4 isrc_det src_hold src_inv src_vga isrc_rel src_wake pwrdn vdd 0 nosval_bias
rpwrdn pwrdn 0 100
rsrc_wake src_wake 0 600k
rsink1 sink1 vdd 1meg
rsink2 sink2 vdd 1meg
rsink3 sink3 vdd 1meg
rsink4 sink4 vdd 1meg
rsrc_hold src_hold 0 600k
rsrc_inv src_inv 0 600k
rsrc_vga src_vga 0 600k

* output of the signal path: the sine starts at its trough so the amplitude steps there
vamp amplitude 0 @AMPLITUDE@
bout out_s 0 v = @CENTRE@ - v(amplitude)*cos(2*pi*@F@*time)
vshift out_s out_m dc 0
rout out_m out 1k
vh h_s 0 @HOLD@
rh h_s h 1k
vhb hb_s 0 dc 0.9 ac 1
rhb hb_s hb 1k
* hold state released, the parking switch open
rfreeze freeze 0 100
vhbuf hbuf_s 0 @HOLD@
rhbuf hbuf_s hbuf 10k
xdet out h hb hbuf freeze vdd 0 isrc_det isrc_rel nosval_det

.control
set num_threads=1}]

    set index 0
    foreach condition $conditions {
        lappend lines "" "* condition $index" {*}[condition_lines $condition]
        lappend lines "alter vh dc=$hold_level" "op" "let value = -i(vh)" "echo \"c${index}_i_rel = \$&value\""
        lappend lines "ac lin 1 $frequency $frequency" "let value = imag(i(vh))/(2*pi*$frequency)" \
            "echo \"c${index}_ch = \$&value\""
        lappend lines "alter vh dc=0.9" "alter vshift dc=-0.9" "op" \
            "let value = v(xdet.d) - v(h)" "echo \"c${index}_att_v = \$&value\"" \
            "let value = -i(vh)" "echo \"c${index}_att_i = \$&value\"" \
            "alter vh dc=$hold_level" "alter vshift dc=0"
        lappend lines [format "tran 5u %.9g 0 %g" $stop $detector_step]
        set segment_index 0
        foreach segment $segments {
            lassign $segment start stop
            set from [format %.9g [expr {$stop - 1.0/$frequency}]]
            set to [format %.9g $stop]
            lappend lines "meas tran current avg i(vh) from=$from to=$to" \
                "echo \"c${index}_segment${segment_index}_i = \$&current\""
            incr segment_index
        }
        lappend lines "meas tran dpeak max v(xdet.d) from=$from to=$to" "echo \"c${index}_d_max = \$&dpeak\""
        incr index
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# one ngspice run in a folder of its own; returns the log
proc model::ngspice {folder text} {
    # ngspice's own mode: under the sign-off's ngbehavior=hsa every point of the dc sweeps
    # fell back to gmin stepping, and a point could take seconds.
    # ngspice only warns of a parameter it does not know, and keeps the default.
    return [trim::run_ngspice $folder $text "set num_threads=1\nset ng_nomodcheck" \
        {failed|unrecognized parameter}]
}

# "name = value" lines of a log, each name once
proc model::read_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(c\d+_\w+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            return -code error "model: $name is not a number: '$value'"
        }
        if {[dict exists $values $name]} {
            return -code error "model: $name printed twice"
        }
        dict set values $name $value
    }
    return $values
}

proc model::value {values name} {
    if {![dict exists $values $name]} {
        return -code error "model: no value for $name"
    }
    return [dict get $values $name]
}

# least-squares polynomial, coefficients from the constant term up
proc model::polyfit {xs ys degree} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        return -code error "model: fit lists differ in length"
    }
    set size [expr {$degree + 1}]
    if {$count < $size} {
        return -code error "model: $count points cannot fit degree $degree"
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach x $xs y $ys {
        set powers {}
        set power 1.0
        for {set k 0} {$k <= 2*$degree} {incr k} {
            lappend powers $power
            set power [expr {$power*$x}]
        }
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $powers [expr {$row + $column}]]}]
            }
            lset matrix $row $size [expr {[lindex $matrix $row $size] + $y*[lindex $powers $row]}]
        }
    }

    # gauss-jordan with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            return -code error "model: singular fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set scale [lindex $matrix $pivot $pivot]
        set pivot_row {}
        foreach element [lindex $matrix $pivot] {
            lappend pivot_row [expr {$element/$scale}]
        }
        lset matrix $pivot $pivot_row
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [lindex $matrix $row $pivot]
            set updated {}
            foreach element [lindex $matrix $row] reference $pivot_row {
                lappend updated [expr {$element - $factor*$reference}]
            }
            lset matrix $row $updated
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [lindex $matrix $row $size]
    }
    return $coefficients
}

proc model::polyval {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value*$x + $coefficient}]
    }
    return $value
}

# x where a rising list first reaches level, by linear interpolation
proc model::crossing {xs ys level} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$y0 < $level && $y1 >= $level} {
            return [expr {$x0 + double($level - $y0)*($x1 - $x0)/($y1 - $y0)}]
        }
    }
    return ""
}

# gain over the first 100 mV of input and offset at each control voltage, from a chain's
# {vc vin out} points
proc model::path_curves {path} {
    variable control_points
    variable gain_input
    set gains {}
    set offsets {}
    foreach control $control_points {
        set offset [path_output $path $control 0]
        lappend gains [expr {([path_output $path $control $gain_input] - $offset)/$gain_input}]
        lappend offsets $offset
    }
    return [dict create gains $gains offsets $offsets]
}

# output swing from the path driven hard both ways at the top control voltage
proc model::swing {path} {
    variable control_points
    variable swing_input
    set top [lindex $control_points end]
    set lowest [path_output $path $top -$swing_input]
    set highest [path_output $path $top $swing_input]
    if {$lowest >= 0 || $highest <= 0} {
        return -code error "model: the path does not swing both ways about vcm ($lowest, $highest V)"
    }
    return [list $lowest $highest]
}

# slope and offset of the difference amplifier around a target, from a chain's {hold vcd} points:
# the first visit of each hold level of the sweep
proc model::diff_line {diff target} {
    variable fit_controls
    variable hold_low
    variable hold_high
    variable hold_step
    variable fit_window
    set holds {}
    set controls {}
    foreach level [grid $hold_low $hold_high $hold_step] {
        set found ""
        foreach point $diff {
            if {abs([lindex $point 0] - $level) < 1e-6} {
                set found [lindex $point 1]
                break
            }
        }
        if {$found eq ""} {
            return -code error "model: the chain has no point at hold $level"
        }
        lappend holds $level
        lappend controls $found
    }
    set xs {}
    set ys {}
    foreach hold $holds control $controls {
        if {abs($hold - $target) <= $fit_window && $control > [lindex $fit_controls 0]
                && $control < [lindex $fit_controls 1]} {
            lappend xs [expr {$hold - $target}]
            lappend ys $control
        }
    }
    if {[llength $xs] < 5} {
        return -code error "model: target $target is outside the difference amplifier's sweep"
    }
    lassign [polyfit $xs $ys 1] at_target slope
    if {$slope >= 0} {
        return -code error "model: the difference amplifier does not invert (slope $slope)"
    }
    set sorted [lsort -real $controls]
    return [dict create a [expr {-$slope}] vc_at_target $at_target \
        low [lindex $sorted 0] high [lindex $sorted end]]
}

# crest above h at which the detector's charge balances the sink, then the model's share of it
proc model::detector_crest {values index} {
    variable crest_offsets
    set sink [value $values c${index}_i_rel]
    set currents {}
    set segment 0
    foreach offset $crest_offsets {
        # the hold source takes what the detector gives beyond the sink
        lappend currents [expr {$sink + [value $values c${index}_segment${segment}_i]}]
        incr segment
    }
    set scaled {}
    foreach current $currents {
        lappend scaled [expr {$current > 0 ? pow($current, 2.0/3.0) : -pow(-$current, 2.0/3.0)}]
    }
    set crest [crossing $crest_offsets $scaled [expr {pow($sink, 2.0/3.0)}]]
    if {$crest eq ""} {
        return -code error "model: the detector's charge never balances the sink between\
            [lindex $crest_offsets 0] and [lindex $crest_offsets end] V above h"
    }
    return $crest
}

# crest error of an ideal rectifier through r_att against the same sink
proc model::ideal_crest {sink resistance amplitude frequency} {
    set omega [expr {2.0*acos(-1)*$frequency}]
    return [expr {pow(3.0*$sink*$resistance*$omega*sqrt($amplitude)/(4.0*$frequency*sqrt(2.0)), 2.0/3.0)}]
}

# model parameters of one condition, from its dc chain and the detector deck's log
proc model::parameters {folder plan rows index} {
    variable tap_tolerance
    variable control_points
    variable fit_tolerance
    variable gain_degree
    variable offset_degree
    variable frequency
    variable hold_level
    variable output_centre

    set chain [chain_values $plan $rows $index]
    set values [read_values [file_text [file join $folder detector ngspice.log]]]
    set parameters [dict create]

    for {set code 0} {$code < 16} {incr code} {
        dict set parameters tap$code [lindex [dict get $chain taps] $code]
    }
    set selected [dict get $chain vtgt]
    if {abs($selected - [dict get $parameters tap8]) > $tap_tolerance} {
        return -code error [format "model: code 1000 selects %.5f V, its tap is at %.5f V" \
            $selected [dict get $parameters tap8]]
    }
    dict set parameters vcm_dc [dict get $chain vcm]

    set curves [path_curves [dict get $chain path]]
    set middle [expr {([lindex $control_points 0] + [lindex $control_points end])/2.0}]
    set half [expr {([lindex $control_points end] - [lindex $control_points 0])/2.0}]
    set xs {}
    foreach control $control_points {
        lappend xs [expr {($control - $middle)/$half}]
    }
    dict set parameters vc_mid $middle
    dict set parameters vc_half $half
    set gains [dict get $curves gains]
    set fit [polyfit $xs $gains $gain_degree]
    foreach x $xs gain $gains {
        if {abs([polyval $fit $x] - $gain) > $fit_tolerance*$gain} {
            return -code error [format "model: the gain fit misses %.4g by more than %g %% at x = %.3g" \
                $gain [expr {100.0*$fit_tolerance}] $x]
        }
    }
    foreach coefficient $fit k [lrange {0 1 2 3 4 5 6} 0 $gain_degree] {
        dict set parameters g$k $coefficient
    }
    foreach coefficient [polyfit $xs [dict get $curves offsets] $offset_degree] k [lrange {0 1 2 3} 0 $offset_degree] {
        dict set parameters os$k $coefficient
    }
    lassign [swing [dict get $chain path]] lowest highest
    dict set parameters vout_lo [expr {[dict get $parameters vcm_dc] + $lowest}]
    dict set parameters vout_hi [expr {[dict get $parameters vcm_dc] + $highest}]

    set sink [value $values c${index}_i_rel]
    if {$sink <= 0} {
        return -code error "model: the release sink gives $sink A"
    }
    set attack_current [expr {$sink - [value $values c${index}_att_i]}]
    if {$attack_current <= 0} {
        return -code error "model: no current through the attack resistor"
    }
    set resistance [expr {[value $values c${index}_att_v]/$attack_current}]
    set amplitude [expr {$hold_level - $output_centre}]
    set crest [detector_crest $values $index]
    dict set parameters i_rel $sink
    dict set parameters r_att $resistance
    dict set parameters ch [value $values c${index}_ch]
    dict set parameters d_max [value $values c${index}_d_max]
    dict set parameters e_det [expr {$crest - [ideal_crest $sink $resistance $amplitude $frequency]}]

    set target [dict get $parameters tap8]
    set line [diff_line [dict get $chain diff] $target]
    dict set parameters a_diff [dict get $line a]
    dict set parameters vc_os [expr {[dict get $line vc_at_target] - $target}]
    dict set parameters vc_lo [dict get $line low]
    dict set parameters vc_hi [dict get $line high]
    dict set parameters crest_error [expr {1000.0*$crest}]
    return $parameters
}

proc model::file_text {path} {
    if {![file isfile $path]} {
        return -code error "model: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the transistor decks for a list of conditions: the operating point at the first, the dc
# chains from it, and the detector
proc model::characterise {folder conditions mode corner seed} {
    set plan [dc_plan $conditions]
    ngspice [file join $folder op] [op_deck $plan $mode $corner $seed]
    set start [measure::nodeset [file join $folder op op.txt]]
    ngspice [file join $folder dc] [dc_deck $plan $mode $corner $seed $start]
    set rows [read_plan [file join $folder dc] $plan]
    ngspice [file join $folder detector] [detector_deck $conditions $mode $corner $seed]
    set result {}
    for {set index 0} {$index < [llength $conditions]} {incr index} {
        lappend result [parameters $folder $plan $rows $index]
    }
    return $result
}

# the compiled model, built once per folder
proc model::compile {folder} {
    variable root
    if {[auto_execok openvaf] eq ""} {
        return -code error "model: openvaf is not on the path"
    }
    file mkdir $folder
    set osdi [file join [file normalize $folder] nosval_agc.osdi]
    if {[catch {exec openvaf [file join $root model nosval_agc.va] -o $osdi 2>@1} message]} {
        return -code error "model: openvaf failed: $message"
    }
    if {![file isfile $osdi]} {
        return -code error "model: openvaf wrote no $osdi"
    }
    return $osdi
}

# the model's own deck: amplitude steps as [list time peak ...], from a hold state below regulation
proc model::model_deck {osdi parameters code steps stop} {
    variable frequency
    set names {}
    foreach name [dict keys $parameters] {
        if {$name eq "crest_error"} continue
        lappend names "$name=[format %.10g [dict get $parameters $name]]"
    }
    set lines [list "nosval model run" ".control" "pre_osdi $osdi" ".endc"]
    lappend lines ".model agc nosval_agc code=$code [join $names]" "nagc vin vout vcm h vc gain_hold agc" "vgain_hold gain_hold 0 0"
    set node vcm
    set previous 0.0
    set index 0
    foreach {time peak} $steps {
        set next [expr {$index == [llength $steps]/2 - 1 ? "vin" : "s$index"}]
        lappend lines [format "vsig%d %s %s sin(0 %.9g %g %.9g)" $index $node $next \
            [expr {$peak - $previous}] $frequency $time]
        set node $next
        set previous $peak
        incr index
    }

    # high gain at the start, so the loop settles by attack
    set target [dict get $parameters tap$code]
    lappend lines [format ".ic v(h)=%.6g" [expr {$target - 0.01}]]
    lappend lines ".control" "set num_threads=1" [format "tran 10u %.9g 0 10u" $stop] \
        "wrdata model.txt v(vout) v(vcm)" ".endc" ".end" ""
    return [join $lines \n]
}

proc model::run {folder osdi parameters code steps stop} {
    ngspice $folder [model_deck $osdi $parameters $code $steps $stop]
    lassign [measure::read_wrdata [file join $folder model.txt] 2] times vout vcm
    return [list $times [measure::difference $vout $vcm]]
}

# settled amplitude at one input and code, in mV
proc model::amplitude {folder osdi parameters code input} {
    variable settle_stop
    variable frequency
    lassign [run $folder $osdi $parameters $code [list 0 $input] $settle_stop] times values
    return [expr {1000.0*[tester::settled_amplitude $times $values [expr {1.0/$frequency}] $settle_stop 3]}]
}

# release after the step from 300 to 180 mV, in ms
proc model::release {folder osdi parameters} {
    variable release_steps
    variable frequency
    lassign $release_steps high low stop
    lassign [run $folder $osdi $parameters 8 [list 0 0.18 $high 0.30 $low 0.18] $stop] times values
    set period [expr {1.0/$frequency}]
    set peaks [tester::cycle_peaks $times $values $period $low $stop]
    set final [tester::settled_peak $times $values $period $stop 3]
    set before [tester::settled_peak $times $values $period $low 3]
    return [dict create release_ms [expr {1000.0*[measure::settle_time $peaks $low $final 0.1]}] \
        peak_300_mv [expr {1000.0*$before}] peak_180_mv [expr {1000.0*$final}]]
}

proc model::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# parameters of a run, for its log
proc model::report {parameters} {
    foreach name {i_rel r_att ch e_det crest_error d_max a_diff vc_os vcm_dc tap8 g0 g1} {
        puts stderr [format "  %-12s %.6g" $name [dict get $parameters $name]]
    }
}

source [file join $model::root measure measure.tcl]
