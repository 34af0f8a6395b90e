package require tcltest
namespace import ::tcltest::*

# scratch folders outside the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] nosval_tests_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts datasheet.tcl]
source -encoding utf-8 $script
set cases [file join $here cases]
set project [file dirname $here]

proc case {name} {
    return [file join $::cases $name]
}

proc row_named {config name} {
    foreach row [dict get $config rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

proc entries {values} {
    lmap value $values {dict create value $value corner tt conditions {} sample 0 statistic ""}
}

proc worst_value {row values} {
    dict get [datasheet::worst $row [entries $values]] value
}

proc figures_of {config values name} {
    set result {}
    dict for {corner entry} [datasheet::corner_worst [row_named $config $name] $values] {
        lappend result $corner [dict get $entry value] [dict get $entry where]
    }
    return $result
}

# toml subset
test toml-known {corners, inline tables, comments and escapes read back} -body {
    set document [datasheet::read_toml [case datasheet_limits.toml]]
    set slow [lindex [dict get $document corner] 1]
    set window [lindex [dict get $document spec] 2]
    list [dict get $document kind] [dict get $document models no_liberty] [dict get $slow vdd] \
        [dict get $slow temp] [dict get $window at] [dict get $window max] \
        [dict get [lindex [dict get $document spec] 0] about] [dict get [lindex [dict get $document spec] 1] unit]
} -result {models test 1.71 0 {temp {0 70} vdd 1.8} 100.0 {a max row with samples, "quoted" words, and a # inside} %}

test toml-unterminated-string {a string left open fails} -body {
    datasheet::read_toml [case datasheet_string.toml]
} -returnCodes error -match glob -result {*line 2: unterminated string*}

test toml-multiline-array {an array over two lines is not read} -body {
    datasheet::read_toml [case datasheet_array.toml]
} -returnCodes error -match glob -result {*line 3: unterminated array*}

test toml-trailing {text after a value fails} -body {
    datasheet::read_toml [case datasheet_trailing.toml]
} -returnCodes error -match glob -result {*line 3: text after the value: 5*}

test toml-twice {a key given twice in a table fails} -body {
    datasheet::read_toml [case datasheet_twice.toml]
} -returnCodes error -match glob -result {*key name is given twice*}

test toml-missing {a missing file fails} -body {
    datasheet::read_toml [case no_such.toml]
} -returnCodes error -match glob -result {*cannot read*}

# limits
test limits-case {included rows first, min and max in place, the own row last} -body {
    set config [datasheet::read_config [case datasheet_config.toml]]
    set rows [dict get $config rows]
    list [dict get $config corners] [lmap row $rows {dict get $row name}] \
        [lmap row $rows {list [dict get $row min] [dict get $row max]}] \
        [lmap row $rows {dict get $row own}] [dict get [lindex $rows 3] stretch] \
        [dict get [lindex $rows 4] statistic] [dict get [lindex $rows 2] bench]
} -result {{tt tt slow ss} {spread margin window quiet sink_spread} {{{} 4} {0 {}} {20 100.0} {{} {}} {{} 0.03}} {0 0 0 0 1} 1 sigma/mean model}

test limits-project {the project's limits: attack a max, stability a min, release both} -body {
    set config [datasheet::read_config [file join $project signoff nosval.toml]]
    set result {}
    foreach name {attack stability release compression_mismatch trim_range untrimmed} {
        set row [row_named $config $name]
        lappend result $name [dict get $row min] [dict get $row max] [dict get $row own]
    }
    lappend result [llength [dict get $config rows]] [dict get [row_named $config release] at]
} -result {attack {} 10 0 stability 55 {} 0 release 20 100 0 compression_mismatch {} 1.0 1 trim_range 0 {} 0 untrimmed {} 5 0 43 {temp {0 70}}}

test limits-core {the core's four rows} -body {
    set config [datasheet::read_config [file join $project signoff nosval_core.toml]]
    lmap row [dict get $config rows] {list [dict get $row name] [dict get $row min] [dict get $row max]}
} -result {{vga_span 4 {}} {divider_step {} 2} {s2d_stability 55 {}} {d2s_stability 55 {}}}

test limit-text {limits as the table writes them} -body {
    set config [datasheet::read_config [case datasheet_config.toml]]
    lmap row [dict get $config rows] {datasheet::limit_text $row}
} -result {{≤ 4 %} {≥ 0 %} {20 to 100 ms} none {σ/mean ≤ 0.03}}

test corner-text {corners described from their settings} -body {
    datasheet::corner_text [dict get [datasheet::read_config [case datasheet_config.toml]] settings]
} -result {tt (tt, 1.8 V, 27 C) and slow (ss, 1.71 V, 0 C, high resistors and capacitors)}

# values.csv
test values-known {samples, conditions and a quoted statistic read back} -body {
    set values [datasheet::read_values [case datasheet_values.csv]]
    set second [lindex $values 1]
    set window [lindex $values 13]
    set spread [lindex $values end]
    list [llength $values] [dict get $second row] [dict get $second corner] [dict get $second sample] \
        [dict get $second value] [dict get $window conditions] [dict get $window corner] \
        [dict get $spread corner] [dict get $spread statistic] [dict get $spread value] [dict get $spread unit]
} -result {19 spread tt 2 3.5 {temp 70} tt slow {sigma/mean of 8 samples} 0.0412 {}}

test values-missing {a missing values file fails} -body {
    datasheet::read_values [case no_such_values.csv]
} -returnCodes error -match glob -result {*no values file*}

test values-text {a value that is not a number fails} -body {
    datasheet::read_values [case datasheet_values_text.csv]
} -returnCodes error -match glob -result {*line 3: 'oops' is not a finite number*}

test values-nan {nan fails} -body {
    datasheet::read_values [case datasheet_values_nan.csv]
} -returnCodes error -match glob -result {*'nan' is not a finite number*}

test values-short {a line of four fields fails} -body {
    datasheet::read_values [case datasheet_values_short.csv]
} -returnCodes error -match glob -result {*line 2: 4 fields, not 5*}

test values-header {another header fails} -body {
    datasheet::read_values [case datasheet_values_header.csv]
} -returnCodes error -match glob -result {*does not begin with row,where,value,unit,netlist*}

test values-empty {a header alone fails} -body {
    datasheet::read_values [case datasheet_values_empty.csv]
} -returnCodes error -match glob -result {*holds no figures*}

test values-quote {an open quote fails} -body {
    datasheet::read_values [case datasheet_values_quote.csv]
} -returnCodes error -match glob -result {*line 2: unbalanced quotes*}

test values-where {an unknown word in the place fails} -body {
    datasheet::read_values [case datasheet_values_where.csv]
} -returnCodes error -match glob -result {*cannot read 'sample' in the place 'tt sample one'*}

test where-forms {every form of the place} -body {
    lmap where {fast {slow sample 12} {tt temp=70 vdd=1.71} {tt temp=0 sample 3} {slow, 3sigma of 8 samples}} {
        set parsed [datasheet::parse_where $where]
        list [dict get $parsed corner] [dict get $parsed conditions] [dict get $parsed sample] [dict get $parsed statistic]
    }
} -result {{fast {} 0 {}} {slow {} 12 {}} {tt {temp 70 vdd 1.71} 0 {}} {tt {temp 0} 3 {}} {slow {} 0 {3sigma of 8 samples}}}

# worst of samples
test worst-max {a max row takes the largest, in both orders} -body {
    set row [row_named [datasheet::read_config [case datasheet_config.toml]] spread]
    list [worst_value $row {1.0 3.0}] [worst_value $row {3.0 1.0}] [worst_value $row {2.0 5.0 1.0}]
} -result {3.0 3.0 5.0}

test worst-min {a min row takes the smallest, in both orders} -body {
    set row [row_named [datasheet::read_config [case datasheet_config.toml]] margin]
    list [worst_value $row {1.0 3.0}] [worst_value $row {3.0 1.0}] [worst_value $row {-2.0 5.0}]
} -result {1.0 1.0 -2.0}

test worst-window {a row with both limits takes the one nearer its bar, in both orders} -body {
    set row [row_named [datasheet::read_config [case datasheet_config.toml]] window]
    list [worst_value $row {25.0 90.0}] [worst_value $row {90.0 25.0}] [worst_value $row {98.0 23.0}] [worst_value $row {23.0 98.0}]
} -result {25.0 25.0 98.0 98.0}

test worst-no-limit {a row without limits takes the largest} -body {
    set row [row_named [datasheet::read_config [case datasheet_config.toml]] quiet]
    list [worst_value $row {378.0 32491.0}] [worst_value $row {32491.0 378.0}]
} -result {32491.0 32491.0}

test corner-worst {worst seed and worst condition at each corner of the case} -body {
    set config [datasheet::read_config [case datasheet_config.toml]]
    set values [datasheet::read_values [case datasheet_values.csv]]
    list [figures_of $config $values spread] [figures_of $config $values margin] [figures_of $config $values window]
} -result {{tt 3.5 {tt sample 2} slow 3.25 {slow sample 2}} {tt 10.5 {tt sample 2} slow 10.75 {slow sample 2}} {tt 25.5 {tt temp=70} slow 95.0 {slow temp=0}}}

# status and text
test status-rows {met, missed, stretch, and no value at all or at one corner} -body {
    set config [datasheet::read_config [case datasheet_config.toml]]
    set values [datasheet::read_values [case datasheet_values.csv]]
    set corners [dict get $config corners]
    set result {}
    foreach name {spread margin window quiet sink_spread} {
        set row [row_named $config $name]
        lappend result [datasheet::status $row [datasheet::corner_worst $row $values] $corners]
    }
    set row [row_named $config spread]
    lappend result [datasheet::status $row {} $corners]
    lappend result [datasheet::status $row [dict remove [datasheet::corner_worst $row $values] slow] $corners]
} -result {met met met {stretch, reported} missed {no value} {no value at slow}}

test figure-text {three significant digits, units and conditions} -body {
    set row [row_named [datasheet::read_config [case datasheet_config.toml]] window]
    list [datasheet::number_text 1.88186] [datasheet::number_text 0.018384] [datasheet::number_text 65.18] \
        [datasheet::number_text 32491.1] [datasheet::number_text 10.0] [datasheet::number_text -0.5] \
        [datasheet::figure_text $row [dict create value 48.84 conditions {temp 70}]]
} -result {1.88 0.0184 65.2 32491 10.0 -0.500 {48.8 ms (70 C)}}

test sampling-text {seeds counted from the figures} -body {
    set config [datasheet::read_config [case datasheet_config.toml]]
    set values [datasheet::read_values [case datasheet_values.csv]]
    lmap name {spread window sink_spread} {datasheet::sampling_text [row_named $config $name] $values}
} -result {{worst of 3 seeds} {} {σ/mean of 8 samples}}

# levels
test level-benches {extracted core, extracted and schematic from the runs' netlists} -body {
    lmap kind {core drawn plain} {datasheet::bench_level [case datasheet_bench_$kind]}
} -result {{extracted core} extracted schematic}

test level-unknown-netlist {a netlist without its cell list fails} -body {
    datasheet::bench_level [case datasheet_bench_bare]
} -returnCodes error -match glob -result {*does not begin with its bench's cell list*}

test level-no-runs {a bench folder without runs fails} -body {
    datasheet::bench_level [case no_such_bench]
} -returnCodes error -match glob -result {*no run of * holds a cells.spice*}

test level-no-value {a row without figures takes its bench's level where the bench ran, else unknown} -setup {
    set spec [makeDirectory datasheet_spec]
    file mkdir [file join $spec comp tt]
    file copy [file join $cases datasheet_bench_core tt cells.spice] [file join $spec comp tt cells.spice]
} -body {
    set row [row_named [datasheet::read_config [file join $project signoff nosval.toml]] compression_mismatch]
    list [datasheet::row_level $row {} $spec] [datasheet::row_level $row {} [case no_such_spec]]
} -cleanup {
    removeDirectory datasheet_spec
} -result {{extracted core} unknown}

test level-fixed {model and logic rows take their bench's level, run or not} -body {
    set config [datasheet::read_config [file join $project signoff nosval.toml]]
    lmap name {release model_agreement amplitude_trimmed_mismatch logic_bench flow_hold_fast} {
        datasheet::row_level [row_named $config $name] {} [case no_such_spec]
    }
} -result {model {model against the extracted core} model logic logic}

# bench logs
test figures-known {name = number lines, compression points sorted by input} -body {
    list [dict get [datasheet::read_figures [case datasheet_post.txt]] spread_db] \
        [datasheet::compression_points [case datasheet_post.txt]]
} -result {0.226267 {{100 498.25} {250 508} {400 511.5}}}

test figures-garbled {a figure that is not a number fails} -body {
    datasheet::read_figures [case datasheet_post_garbled.txt]
} -returnCodes error -match glob -result {*amp_250_mv is 'lost'*}

test figures-empty {a log without figures fails} -body {
    datasheet::read_figures [case datasheet_post_empty.txt]
} -returnCodes error -match glob -result {*holds no 'name = number' line*}

test figures-missing {a missing log fails} -body {
    datasheet::read_figures [case no_such_post.txt]
} -returnCodes error -match glob -result {*no log*}

test trim-known {codes in order with their amplitudes, written from 1111 down} -body {
    set points [datasheet::trim_points [case datasheet_trimstep.txt]]
    list [llength $points] [lindex $points 0] [lindex $points 6] [lindex $points end]
} -result {16 {0 436.50} {6 490.50} {15 571.50}}

test trim-short {a missing code fails} -body {
    datasheet::trim_points [case datasheet_trimstep_short.txt]
} -returnCodes error -match glob -result {*holds 15 of the 16 codes*}

test trim-garbled {a garbled amplitude fails} -body {
    datasheet::trim_points [case datasheet_trimstep_garbled.txt]
} -returnCodes error -match glob -result {*cannot read 'code 0110 amplitude 490,50 mV'*}

test trim-twice {a code given twice fails} -body {
    datasheet::trim_points [case datasheet_trimstep_twice.txt]
} -returnCodes error -match glob -result {*code 0111 is given twice*}

# main bench input and output
test steps-known {three sine sources in series with suffixes} -body {
    lassign [datasheet::input_steps [case datasheet_steps.sp]] frequency steps
    list $frequency [lmap step $steps {format "%.3f %.3f" {*}$step}] [datasheet::steps_text $steps]
} -result {1000.0 {{0.000 0.200} {0.030 0.350} {0.060 0.150}} {The input starts at 200 mV peak and steps to 350 mV at 30 ms and then to 150 mV at 60 ms.}}

test steps-frequencies {sources of two frequencies fail} -body {
    datasheet::input_steps [case datasheet_steps_mixed.sp]
} -returnCodes error -match glob -result {*differ in frequency*}

test steps-none {a deck without a sine source fails} -body {
    datasheet::input_steps [case datasheet_steps_none.sp]
} -returnCodes error -match glob -result {*has no sine source*}

test envelope-known {least and greatest of each 1 ms, the lone last sample dropped} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 40} {incr index} {
        set time [expr {$index*0.1e-3}]
        lappend times $time
        lappend values [expr {($time < 2e-3 ? 0.2 : 0.5)*sin(2*acos(-1)*1000*$time + 0.3)}]
    }
    lmap bin [datasheet::envelope $times $values 1e-3] {format "%.4f %.3f %.3f" {*}$bin}
} -result {{0.0005 -0.200 0.200} {0.0015 -0.200 0.200} {0.0025 -0.500 0.500} {0.0035 -0.500 0.500}}

test envelope-empty {a waveform of one sample fails} -body {
    datasheet::envelope {0.0} {0.5} 1e-3
} -returnCodes error -match glob -result {*no waveform*}

# the generator as a command
test command-no-run {the generator refuses to write without the run's name} -body {
    exec tclsh $script -out [temporaryDirectory]
} -returnCodes error -match glob -result {*name the sign-off run*}

test command-no-values {a run folder without values fails before anything is written} -setup {
    set out [makeDirectory datasheet_out]
} -body {
    catch {exec tclsh $script -run "test run" -from [file join [temporaryDirectory] no_such_build] -out $out} message
    list [string match "*no values file*" $message] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory datasheet_out
} -result {1 {}}

# release of the model beside the transistors
test release-read {transistor releases by corner and temperature, with their source} -body {
    lassign [datasheet::read_releases [case datasheet_release.csv]] source releases
    list $source [dict get $releases "slow 0"] [dict get $releases "slow 70"] [dict size $releases]
} -result {{the main bench, commit abc1234, drawn core extracted} 45.80 48.80 4}

test release-table {model and transistor release side by side in the file's order, a missing model figure not run} -body {
    lassign [datasheet::read_releases [case datasheet_release.csv]] source releases
    datasheet::release_table [datasheet::read_values [case datasheet_values_release.csv]] $releases
} -result {| Corner | Temperature | Model | Transistors |
|---|---|---|---|
| tt | 0 C | 40.8 ms | 41.8 ms |
| tt | 70 C | 42.8 ms | 43.9 ms |
| slow | 70 C | not run | 48.8 ms |
| slow | 0 C | 44.8 ms | 45.8 ms |}

test release-garbled {a release that is not a number fails} -body {
    datasheet::read_releases [case datasheet_release_garbled.csv]
} -returnCodes error -match glob -result {*not a release line*}

test release-missing {a missing release file fails} -body {
    datasheet::read_releases [case no_such_release.csv]
} -returnCodes error -match glob -result {*make release-check*}

test noise-bands-known {total, ECG and EMG band in that order} -body {
    datasheet::noise_bands [case datasheet_noise_run.txt]
} -result {378.093 41.4756 48.3488}

test noise-bands-missing {a log without the EMG band fails} -body {
    datasheet::noise_bands [case datasheet_noise_run_short.txt]
} -returnCodes error -match glob -result {*no emg_uvrms*}

test noise-blocks-known {blocks largest first whatever the file's order, flicker share and contributors} -body {
    lassign [datasheet::noise_blocks [case datasheet_noise_post.txt]] blocks flicker devices
    lassign [datasheet::noise_blocks [case datasheet_noise_post_order.txt]] reordered
    list [lrange [lmap block $blocks {lindex $block 0}] 0 3] [lrange [lmap block $reordered {lindex $block 0}] 0 3] \
        [lindex $blocks 0 2] $flicker [llength $devices] [lindex $devices 0] [lindex $devices 4 1]
} -result {{s2d vga d2s diff} {s2d vga d2s diff} 54.7124 53.127 5 {xs2d.x19 nfet_01v8 155.7 17.0} pfet_01v8}

test noise-blocks-flicker {a block without its flicker share fails} -body {
    datasheet::noise_blocks [case datasheet_noise_post_flicker.txt]
} -returnCodes error -match glob -result {*no flicker share for block s2d*}

test noise-blocks-contributor {a contributor line in another unit fails} -body {
    datasheet::noise_blocks [case datasheet_noise_post_contributor.txt]
} -returnCodes error -match glob -result {*cannot read 'contributor 1:*}

test noise-blocks-empty {a log of other figures fails} -body {
    datasheet::noise_blocks [case datasheet_noise_run.txt]
} -returnCodes error -match glob -result {*names no block*}

test noise-text {one band row per corner and one row per block} -body {
    set text [datasheet::noise_text "CI run of 1234567" "extracted core" {tt {378.093 41.4756 48.3488} slow {377.9 40.786 50.035}} \
        [datasheet::noise_blocks [case datasheet_noise_post.txt]]]
    list [regexp {\| tt \| 378 µV \| 41.5 µV \| 48.3 µV \|} $text] [regexp {\| slow \| 378 µV \| 40.8 µV \| 50.0 µV \|} $text] \
        [regexp {\| s2d \| 335 µV \| 54.7 % \|} $text] [regexp {\| xs2d.x19 \| nfet_01v8 \| 156 µV \| 17.0 % \|} $text] \
        [regexp {53.1 % of the output noise} $text]
} -result {1 1 1 1 1}

test offset-known {six points in plateau order, no change at zero offset} -body {
    set points [datasheet::offset_points [case datasheet_offset_post.txt]]
    list [llength $points] [lmap point $points {lrange $point 0 1}] [lindex $points 0 2] [lindex $points 2 5] [lindex $points 1 5]
} -result {6 {{100 -20} {100 0} {100 20} {250 -20} {250 0} {250 20}} 497.732 -16.3647 0.0}

test offset-missing {a missing trough fails} -body {
    datasheet::offset_points [case datasheet_offset_post_short.txt]
} -returnCodes error -match glob -result {*no trough_250_p20_mv*}

test offset-text {signed offsets, the change left blank at zero} -body {
    set text [datasheet::offset_text "CI run of 1234567" "extracted core" [datasheet::offset_points [case datasheet_offset_post.txt]]]
    list [regexp {\| 100 mV \| \+20 mV \| 499.8 mV \| 332.6 mV \| 416.2 mV \| -16.4 % \|} $text] \
        [regexp {\| 250 mV \| 0 mV \| 508.3 mV \| 508.5 mV \| 508.4 mV \|  \|} $text] \
        [regexp {\| 250 mV \| -20 mV \| [^\n]* \| \+8.6 % \|} $text] [regexp {clipped at ground} $text]
} -result {1 1 1 1}

test offset-text-unclipped {no clipping sentence while every trough stays under 590 mV} -body {
    set points {{100 -20 500 580 540 8.4} {100 0 500 500 500 0.0} {100 20 500 420 460 -8.0}
        {250 -20 508 560 534 5.2} {250 0 508 508 508 0.0} {250 20 508 460 484 -4.8}}
    regexp {clipped} [datasheet::offset_text "CI run of 1234567" "extracted core" $points]
} -result 0

cleanupTests
file delete -force $scratch
