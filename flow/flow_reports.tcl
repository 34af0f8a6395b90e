namespace eval flowreport {
    variable number {-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?}
}

proc flowreport::read_text {path} {
    if {![file isfile $path]} {
        return -code error "flow: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# violations left after the last iteration of the detailed router, and antenna nets after it
proc flowreport::route_log_violations {text} {
    set lines [split $text \n]
    set done [lsearch -regexp $lines {DRT-0198\].*Complete detail routing}]
    if {$done < 0} {
        return -code error "flow: the route log has no end of detailed routing"
    }
    set drc ""
    foreach line [lrange $lines 0 $done] {
        if {[regexp {DRT-0199\]\s+Number of violations = (\S+)\.$} $line -> count]} {
            set drc $count
        }
    }
    set antenna ""
    foreach line [lrange $lines $done end] {
        if {[regexp {ANT-0002\] Found (\S+) net violations\.$} $line -> count]} {
            set antenna $count
        }
    }
    foreach {name value} [list "violation count" $drc "antenna count" $antenna] {
        if {![regexp {^[0-9]+$} $value]} {
            return -code error "flow: the route log has no $name"
        }
    }
    return [list [scan $drc %d] [scan $antenna %d]]
}

proc flowreport::drc_report_violations {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string match "violation type:*" [string trim $line]]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s} $line]} {
            return -code error "flow: unexpected line in the DRC report: '$line'"
        }
    }
    return $count
}

# the router's log and its DRC report should agree, so the larger count stands
proc flowreport::route_violations {log_text report_text} {
    lassign [route_log_violations $log_text] drc antenna
    set reported [drc_report_violations $report_text]
    return [expr {max($drc, $reported) + $antenna}]
}

# OpenSTA's output for each corner, headed by "corner NAME"
proc flowreport::slacks {text corners} {
    variable number
    set result {}
    set corner ""
    foreach line [split $text \n] {
        if {[regexp {^(Error|Warning)} $line]} {
            return -code error "flow: OpenSTA reported '$line'"
        }
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            if {[dict exists $result $corner]} {
                return -code error "flow: corner $corner is timed twice"
            }
            dict set result $corner {}
            continue
        }
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> check value]} continue
        if {$corner eq ""} {
            return -code error "flow: a slack comes before any corner"
        }
        if {![regexp "^$number\$" $value]} {
            return -code error "flow: $check slack at $corner is '$value'"
        }
        set name [dict get {max setup min hold} $check]
        if {[dict exists $result $corner $name]} {
            return -code error "flow: two $name slacks at $corner"
        }
        dict set result $corner $name $value
    }
    set ordered {}
    foreach corner $corners {
        foreach name {setup hold} {
            if {![dict exists $result $corner $name]} {
                return -code error "flow: no $name slack at $corner"
            }
            dict set ordered $corner $name [dict get $result $corner $name]
        }
    }
    return $ordered
}
