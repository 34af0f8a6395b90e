#!/usr/bin/env tclsh
# usage: tclsh model/run_model.tcl -corner tt|ss|ff [-seed N]
source [file join [file dirname [file normalize [info script]]] model.tcl]

if {[catch {
    lassign [trim::command_options $argv] corner seed
    set label [expr {$seed eq "" ? "none" : $seed}]
    set folder [file join $model::root build model ${corner}_$label]
    set vdd [dict get $trim::corners $corner vdd]
    set temp [dict get $trim::corners $corner temp]
    set conditions {}
    foreach temperature [lsort -unique -integer [list $temp 0 70]] {
        lappend conditions [list $vdd $temperature]
    }

    set all [model::characterise $folder $conditions standalone $corner $seed]
    set osdi [model::compile $folder]
    set rows {}
    foreach condition $conditions parameters $all {
        set run [file join $folder [format %sv_%sc {*}$condition]]
        set release [model::release [file join $run release] $osdi $parameters]
        set amplitude [model::amplitude [file join $run settle] $osdi $parameters 8 0.25]
        lappend rows [list $condition $parameters $release $amplitude]
    }
} message]} {
    puts stderr $message
    exit 1
}

puts "model on corner $corner, blocks from the schematic[expr {$seed eq "" ? "" : ", mismatch seed $seed"}]"
puts [format "%-6s %-5s %9s %9s %9s %11s %10s %12s" vdd temp i_rel_pa ch_pf r_att_mohm crest_mv release_ms amp_250_mv]
foreach row $rows {
    lassign $row condition parameters release amplitude
    lassign $condition vdd temp
    puts [format "%-6s %-5s %9.1f %9.2f %9.2f %11.2f %10.2f %12.2f" $vdd $temp \
        [expr {1e12*[dict get $parameters i_rel]}] [expr {1e12*[dict get $parameters ch]}] \
        [expr {1e-6*[dict get $parameters r_att]}] [dict get $parameters crest_error] \
        [dict get $release release_ms] $amplitude]
}
