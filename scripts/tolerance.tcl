#!/usr/bin/env tclsh
# usage: tclsh -encoding utf-8 scripts/tolerance.tcl CONFIG REFERENCE_VALUES CANDIDATE_VALUES
#
# Prints the side-by-side table of the solver tolerance in the design notes: every figure of the
# reference run (spec/values.csv of a run at the reference tolerance) beside the same row at the same
# place in the candidate run, and the tenth of the row's margin that the move may take. The margin is
# the reference figure's distance from the row's limit; a row without a limit is judged against a
# tenth of its reference figure. A place of the reference that the candidate lacks, or a values file
# that cannot be read, fails. The last line counts the figures that moved by more than their tenth.

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval tolerance {}

# allowance of one figure: a tenth of its margin, or of its size where the row has no limit
proc tolerance::allowance {row value} {
    if {[datasheet::has_limit $row]} {
        return [expr {max(0.0, [datasheet::margin $row $value])/10.0}]
    }
    return [expr {abs($value)/10.0}]
}

proc tolerance::place_key {entry} {
    return [list [dict get $entry row] [dict get $entry where]]
}

# rows of the table: {row where reference candidate move allowance within}, in the reference's order
proc tolerance::compare {config reference candidate} {
    set rows {}
    foreach row [dict get $config rows] {
        dict set rows [dict get $row name] $row
    }
    set found {}
    foreach entry $candidate {
        dict set found [place_key $entry] [dict get $entry value]
    }
    set table {}
    set missing {}
    foreach entry $reference {
        set name [dict get $entry row]
        if {![dict exists $rows $name]} {
            return -code error "tolerance: row '$name' of the reference is not in the configuration"
        }
        set key [place_key $entry]
        if {![dict exists $found $key]} {
            lappend missing "$name at [dict get $entry where]"
            continue
        }
        set value [dict get $entry value]
        set other [dict get $found $key]
        set move [expr {abs($other - $value)}]
        set allowed [allowance [dict get $rows $name] $value]
        lappend table [list $name [dict get $entry where] $value $other $move $allowed [expr {$move <= $allowed}]]
    }
    if {[llength $missing]} {
        return -code error "tolerance: the candidate has no figure for [join $missing {, }]"
    }
    if {[llength $table] == 0} {
        return -code error "tolerance: the reference holds no figure"
    }
    return $table
}

proc tolerance::number {value} {
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    return [format %.${digits}f $value]
}

# an RST simple table, one line a figure, then the count of figures outside their tenth
proc tolerance::rst {table} {
    set header {Row Place Reference Candidate Move "Tenth of margin" Within}
    set cells [list $header]
    set over 0
    foreach item $table {
        lassign $item name where value other move allowed within
        if {!$within} {
            incr over
        }
        lappend cells [list $name $where [number $value] [number $other] [number $move] [number $allowed] \
            [expr {$within ? {yes} : {no}}]]
    }
    set widths [lrepeat [llength $header] 0]
    foreach line $cells {
        set index 0
        foreach cell $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach line $cells {
        set text [join [lmap cell $line width $widths {format %-*s $width $cell}] "  "]
        lappend lines [string trimright $text]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule "" "[llength $table] figures, $over moved by more than a tenth of their margin"
    return [join $lines \n]
}

proc tolerance::main {arguments} {
    if {[llength $arguments] != 3} {
        return -code error "usage: tclsh scripts/tolerance.tcl CONFIG REFERENCE_VALUES CANDIDATE_VALUES"
    }
    lassign $arguments config_path reference_path candidate_path
    set config [datasheet::read_config $config_path]
    set table [compare $config [datasheet::read_values $reference_path] [datasheet::read_values $candidate_path]]
    puts [rst $table]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tolerance::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
