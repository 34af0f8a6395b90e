#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here flow_reports.tcl]

proc flow_make {work log args} {
    global root
    set config [file join $root flow config.mk]
    set command [list make -C $::env(FLOW_HOME) --no-print-directory DESIGN_CONFIG=$config \
        WORK_HOME=$work NUM_CORES=2 {*}$args]
    if {$log eq ""} {
        return [exec {*}$command 2>@1]
    }
    if {[catch {exec {*}$command > $log 2>@1}]} {
        set tail [lrange [split [flowreport::read_text $log] \n] end-20 end]
        return -code error "flow: make failed, see $log\n[join $tail \n]"
    }
}

proc flow_setting {work name} {
    set output [flow_make $work "" print-$name]
    if {![regexp -line "^$name: (.*)\$" $output -> value] || [string trim $value] eq ""} {
        return -code error "flow: the configuration does not set $name"
    }
    return [string trim $value]
}

if {[catch {
    if {![info exists ::env(FLOW_HOME)] || [file pathtype $::env(FLOW_HOME)] ne "absolute"
            || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "flow: FLOW_HOME does not name the OpenROAD flow"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
    } else {
        set work [file join $root build flow]
    }

    # always a fresh run, so that no report of an earlier design is read
    file delete -force $work
    file mkdir $work
    flow_make $work [file join $work make.log]

    set base sky130hd/nosval_trim_reg/base
    set results [file join $work results $base]
    foreach name {6_final.gds 6_final.odb 6_final.v 6_final.spef} {
        if {![file isfile [file join $results $name]]} {
            error "flow: [file join $results $name] is missing"
        }
    }

    set violations [flowreport::route_violations \
        [flowreport::read_text [file join $work logs $base 5_2_route.log]] \
        [flowreport::read_text [file join $work reports $base 5_route_drc.rpt]]]

    set corners [flow_setting $work CORNERS]
    set timing ""
    foreach corner $corners {
        set ::env(STA_CORNER) $corner
        set ::env(STA_LIBERTY) [flow_setting $work [string toupper $corner]_LIB_FILES]
        set ::env(STA_RESULTS) $results
        set ::env(STA_SDC) [file join $here nosval_trim_reg.sdc]
        set log [file join $work sta_$corner.log]
        if {[catch {exec sta -no_init -exit [file join $here sta_corner.tcl] > $log 2>@1} message]} {
            error "flow: OpenSTA failed at $corner: $message"
        }
        append timing [flowreport::read_text $log]
    }
    set slacks [flowreport::slacks $timing {slow fast}]
} message]} {
    puts stderr $message
    exit 1
}

puts "route_violations = $violations"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_slack_%s_ns = %.4f" $check $corner [dict get $slacks $corner $check]]
    }
}
