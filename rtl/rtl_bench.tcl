namespace eval rtlbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc rtlbench::work_folder {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build rtl]
    }
    file mkdir $folder
    return $folder
}

proc rtlbench::run {folder top files} {
    set image [file join $folder $top.vvp]
    set output [file join $folder $top.log]
    file delete $image $output

    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$files 2>@1} message]} {
        return -code error "rtl: iverilog failed on $top: $message"
    }
    if {[catch {exec vvp -n $image > $output 2>@1} message]} {
        return -code error "rtl: vvp failed on $top: $message"
    }
    if {![file isfile $output]} {
        return -code error "rtl: $output is missing"
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    return $text
}

# every counted item has its own tagged line, which must agree with the printed count
proc rtlbench::read_figures {text figure tag} {
    set values {}
    set tagged 0
    foreach line [split $text \n] {
        if {[string match "$tag: *" $line]} {
            incr tagged
        } elseif {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {$name ni [list checks $figure]} continue
            if {[dict exists $values $name]} {
                return -code error "rtl: $name is printed twice"
            }
            if {![regexp {^[0-9]+$} $value]} {
                return -code error "rtl: $name is '$value', not a count"
            }
            dict set values $name [scan $value %d]
        }
    }
    foreach name [list checks $figure] {
        if {![dict exists $values $name]} {
            return -code error "rtl: no line '$name = N' in the simulation output"
        }
    }
    if {[dict get $values checks] == 0} {
        return -code error "rtl: the bench made no checks"
    }
    if {$tagged != [dict get $values $figure]} {
        return -code error "rtl: $figure is [dict get $values $figure] but $tagged '$tag:' lines were printed"
    }
    return $values
}
