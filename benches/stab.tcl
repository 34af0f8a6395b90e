# phase margin of every op-amp loop in place in the macro, by Tian's probe
# at each op-amp output; run by the sign-off tool with its SIGNOFF_* files

source [file join [file dirname [info script]] .. measure measure.tcl]

namespace eval stab {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc stab::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# copy a block with a probe between each op-amp and the net it drives;
# returns the copy and a list of {instance output-net}
proc stab::probe_block {text} {
    set lines {}
    set probes {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] >= 8 && [string match -nocase x* [lindex $fields 0]]
                && [regexp {^nosval_opamp_[pn]$} [lindex $fields 7]]} {
            set instance [lindex $fields 0]
            set net [lindex $fields 3]
            lset fields 3 ${net}_probe
            lappend lines [join $fields " "]
            lappend lines "vprobe_$instance $net ${net}_probe dc 0 ac 0"
            lappend lines "iprobe_$instance 0 ${net}_probe dc 0 ac 0"
            lappend probes [list $instance $net]
            continue
        }
        if {[string match -nocase .ends* [string trim $line]] && [string match *nosval_agc* $line]} {
            lappend lines "idetload h vss dc 0"
        }
        lappend lines $line
    }
    return [list [join $lines \n] $probes]
}

proc stab::instances {text} {
    set map {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]] && [regexp {^nosval_} [lindex $fields end]]} {
            dict set map [lindex $fields end] [lindex $fields 0]
        }
    }
    return $map
}

proc stab::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# loops: name, probe path prefix, probed net, settings before the runs
proc stab::loops {} {
    variable root
    set parents {}
    foreach line [split [read_text [file join $root benches parents.spice]] \n] {
        if {[regexp {^\.include\s+spice/(\S+)\.spice} $line -> parent]} {
            lappend parents $parent
        }
    }
    if {"nosval_agc" ni $parents} {
        error "benches/parents.spice does not name nosval_agc"
    }
    set agc [read_text [file join $root spice nosval_agc.spice]]
    set children [instances $agc]
    set blocks {}
    set loops {}
    foreach parent $parents {
        lassign [probe_block [read_text [file join $root spice $parent.spice]]] text probes
        dict set blocks $parent $text
        if {$parent eq "nosval_agc"} {
            set path xagc
        } elseif {[dict exists $children $parent]} {
            set path xagc.[dict get $children $parent]
        } else {
            error "nosval_agc holds no $parent"
        }
        foreach probe $probes {
            lassign $probe instance net
            set name [string map {nosval_ ""} $parent]_[string trimleft $instance x]
            lappend loops [list $name $path $instance $net]
        }
    }
    return [list $blocks $loops]
}

# the runs of one loop under one set of loads
proc stab::control {name path instance net settings} {
    set source v.$path.vprobe_$instance
    set current i.$path.iprobe_$instance
    set lines {}
    foreach setting $settings {
        lappend lines "alter $setting"
    }
    lappend lines "alter @$source\[acmag\]=1"
    lappend lines "ac dec 20 0.1 100meg"
    lappend lines "wrdata ${name}_v.txt v($path.${net}_probe)"
    lappend lines "alter @$source\[acmag\]=0"
    lappend lines "alter @$current\[acmag\]=1"
    lappend lines "ac dec 20 0.1 100meg"
    lappend lines "wrdata ${name}_i.txt i($source)"
    lappend lines "alter @$current\[acmag\]=0"
    return $lines
}

proc stab::margin {folder name} {
    lassign [measure::read_wrdata [file join $folder ${name}_v.txt] 1 1] frequencies vx
    lassign [measure::read_wrdata [file join $folder ${name}_i.txt] 1 1] check currents
    if {[llength $check] != [llength $frequencies]} {
        error "$name: the two runs differ in length"
    }
    set samples {}
    foreach frequency $frequencies x $vx current $currents {
        set y [list [expr {[lindex $x 0] + 1.0}] [lindex $x 1]]
        set loop [measure::tian $x $y $current]
        lappend samples [list $frequency {*}$loop]
    }
    return [measure::phase_margin $samples]
}

proc stab::run {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    variable root
    lassign [loops] blocks loops

    # every case sets all loads, so no case inherits another's
    set nominal {{cvcm = 20p} {cvout = 5p} {@i.xagc.idetload[dc] = 0} {@ivcmload[dc] = 0}}
    set cases {}
    foreach loop $loops {
        lassign $loop name path instance net
        if {$name eq "agc_vcm"} {
            lappend cases [list vcm_0pf $path $instance $net {{cvcm = 1e-18}}]
            lappend cases [list vcm_20pf $path $instance $net {}]
            lappend cases [list vcm_20pf_source_1ua $path $instance $net {{@ivcmload[dc] = 1u}}]
            lappend cases [list vcm_20pf_sink_1ua $path $instance $net {{@ivcmload[dc] = -1u}}]
        } elseif {[string match d2s_* $name]} {
            lappend cases [list ${name}_0pf $path $instance $net {{cvout = 1e-18}}]
            lappend cases [list ${name}_5pf $path $instance $net {}]
        } elseif {[string match det_* $name]} {
            foreach {label extra} {200pa 0 10na 9.8n 110na 109.8n} {
                lappend cases [list detector_$label $path $instance $net [list "@i.xagc.idetload\[dc\] = $extra"]]
            }
        } elseif {$name eq "diff_amp"} {
            lappend cases [list hold_at_vc $path $instance $net {}]
        } else {
            lappend cases [list $name $path $instance $net {}]
        }
    }

    set deck {}
    lappend deck "nosval stab: op-amp loops by Tian's probe, regulating a DC input"
    lappend deck ".include $env(SIGNOFF_HEADER)"
    lappend deck ".include $env(SIGNOFF_NETLIST)"
    foreach parent [dict keys $blocks] {
        write [file join $folder $parent.probed.spice] [dict get $blocks $parent]
        lappend deck ".include [file join $folder $parent.probed.spice]"
    }
    lappend deck ".param trst=20u cvcm=20p"
    lappend deck [read_text [file join $root benches fixture.spice]]
    lappend deck "vvdd vdd 0 {vdd}"
    lappend deck "* a DC input regulates like a peak, so the loop has an operating point"
    lappend deck "vsig s1 vcm dc 0.2"
    lappend deck "ivcmload vcm 0 dc 0"
    lappend deck "rsource s1 vin 10k"
    lappend deck ".control"
    lappend deck "set num_threads=1"
    lappend deck "op"
    lappend deck "print v(xagc.vc) v(xagc.h) v(vout)"
    set measured {}
    foreach case $cases {
        lassign $case name path instance net settings
        lappend deck {*}[control $name $path $instance $net [concat $nominal $settings]]
        lappend measured $name
    }
    lappend deck ".endc"
    lappend deck ".end"
    set deckfile [file join $folder stab.sp]
    write $deckfile [join $deck \n]

    set log [file join $folder stab.log]
    cd $folder
    if {[catch {exec ngspice -b $deckfile > $log 2>@1} message]} {
        error "ngspice failed: $message (see $log)"
    }
    if {[regexp -line {^.*(Error|error:).*$} [read_text $log] line]} {
        error "ngspice reported: $line"
    }

    # every case is printed; one without a crossover leaves no minimum
    set lowest ""
    set unmeasured {}
    foreach name $measured {
        if {[catch {margin $folder $name} result]} {
            lappend unmeasured "$name: $result"
            continue
        }
        lassign $result margin crossing
        puts [format "pm_%s_deg = %.2f" $name $margin]
        puts [format "ugf_%s_hz = %.4g" $name $crossing]
        if {$lowest eq "" || $margin < $lowest} {
            set lowest $margin
        }
    }
    if {[llength $unmeasured] > 0} {
        error "no phase margin for [join $unmeasured {; }]"
    }
    puts [format "pm_min_deg = %.2f" $lowest]
}

if {[catch {stab::run} message]} {
    puts stderr "stab: $message"
    exit 1
}
