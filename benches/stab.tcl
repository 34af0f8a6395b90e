# phase margin of every op-amp loop in place in the macro, by Tian's probe
# at each op-amp output; run by the sign-off tool with its SIGNOFF_* files

source [file join [file dirname [info script]] .. measure measure.tcl]

namespace eval stab {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the converters' op-amps are judged on their own extraction
    variable covered {agc_vcm det_amp diff_buf diff_amp}

    # detector conduction, sink included
    variable detector_currents {200pa 200e-12 1na 1e-9 3na 3e-9 10na 10e-9 30na 30e-9 60na 60e-9 110na 110e-9}

    # an open detector loop must show its output this close to vdd
    variable rail_margin 0.05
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
        set model [lsearch -inline -regexp [lrange $fields 7 end] {^nosval_opamp_[pn]$}]
        if {[string match -nocase x* [lindex $fields 0]] && $model ne ""} {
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

# a copy of the trim register whose flops are pulled to code 1111 through 10 kohm
# on their storage nodes, for the runs with the reset released. An operating
# point solved by gmin stepping ignores .nodeset and leaves the flops at 0000.
# The resistors carry no current once the nodes sit at the rails.
proc stab::held_register {netlist} {
    set holds {
        sky130_fd_sc_hd__dfrtp_1 {a_1108_47# VPWR a_1283_21# VGND}
        sky130_fd_sc_hd__dfstp_1 {a_1032_413# VPWR a_1602_47# VGND}
    }
    set wanted [list {*}[dict keys $holds] nosval_trim_reg]
    set copies {}
    set cell ""
    foreach line [split $netlist \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {$cell eq ""} {
            if {[string equal -nocase [lindex $fields 0] .subckt] && [lindex $fields 1] in $wanted} {
                set cell [lindex $fields 1]
                lset fields 1 ${cell}_held
                set body [list [join $fields " "]]
            }
            continue
        }
        if {[string match -nocase .ends* [lindex $fields 0]]} {
            if {[dict exists $holds $cell]} {
                lassign [dict get $holds $cell] high supply low ground
                lappend body "rhold_high $high $supply 10k" "rhold_low $low $ground 10k"
            }
            lappend body .ends
            dict set copies $cell [join $body \n]
            set cell ""
            continue
        }
        if {[dict exists $holds [lindex $fields end]]} {
            lset fields end [lindex $fields end]_held
            set line [join $fields " "]
        }
        lappend body $line
    }
    foreach name $wanted {
        if {![dict exists $copies $name]} {
            error "the netlist holds no subcircuit $name"
        }
    }
    return [join [dict values $copies] \n\n]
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
    lappend lines "op"
    lappend lines "let state_out = v($path.${net}_probe)"
    foreach bit {3 2 1 0} {
        lappend lines "let state_trim$bit = v(xagc.trim$bit)"
    }
    lappend lines "echo \"state $name \$&state_out \$&state_trim3 \$&state_trim2 \$&state_trim1 \$&state_trim0\""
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

    # every case sets all loads and the reset, so no case inherits another's
    variable covered
    variable detector_currents
    set vdd $env(SIGNOFF_VDD)
    set nominal {{cvcm = 20p} {cvout = 5p} {@i.xagc.idetload[dc] = 0} {@ivcmload[dc] = 0}}
    set found {}
    set cases {}
    foreach loop $loops {
        lassign $loop name path instance net
        lappend found $name
        if {$name eq "agc_vcm"} {
            lappend cases [list vcm_0pf $path $instance $net {{cvcm = 1e-18}}]
            lappend cases [list vcm_20pf $path $instance $net {}]
            lappend cases [list vcm_20pf_source_1ua $path $instance $net {{@ivcmload[dc] = 1u}}]
            lappend cases [list vcm_20pf_sink_1ua $path $instance $net {{@ivcmload[dc] = -1u}}]
        } elseif {[string match det_* $name]} {
            foreach code {1000 1111} {
                foreach {label current} $detector_currents {
                    set extra [expr {$current - 200e-12}]
                    lappend cases [list detector_${code}_$label $path $instance $net \
                        [list "@i.xagc.idetload\[dc\] = $extra"]]
                }
            }
        } elseif {$name eq "diff_amp"} {
            lappend cases [list hold_at_vc $path $instance $net {}]
        } else {
            lappend cases [list $name $path $instance $net {}]
        }
    }
    puts "covers [join [lsort $found] {, }]"
    if {[lsort $found] ne [lsort $covered]} {
        error "expected the op-amps [join [lsort $covered] {, }], found [join [lsort $found] {, }]"
    }

    # code 1000 from the reset; code 1111 in a run of its own on the held register
    set register [held_register [read_text $env(SIGNOFF_NETLIST)]]
    set states {}
    foreach code {1000 1111} {
        set group {}
        foreach case $cases {
            if {[string match detector_1111_* [lindex $case 0]] == ($code eq "1111")} {
                lappend group $case
            }
        }
        # the nominal operating point first, as the nodeset of the runs: without it every op and ac
        # of the deck fell back to true gmin stepping (39 of 39 in the code 1000 deck at tt)
        spice $folder stab_${code}_start [deck $folder $code $blocks $register {} $nominal $vdd]
        set start [measure::nodeset [file join $folder stab_${code}_start.op]]
        set log [spice $folder stab_$code [deck $folder $code $blocks $register $group $nominal $vdd $start]]
        set states [dict merge $states [states [read_text $log]]]
    }

    set results {}
    foreach case $cases {
        set name [lindex $case 0]
        if {[catch {measure::probe_margin $folder $name} result]} {
            dict set results $name [list error $result]
        } else {
            dict set results $name [list margin {*}$result]
        }
    }
    variable rail_margin
    lassign [judge $cases $results $states $vdd $rail_margin] lines failures
    puts [join $lines \n]
    if {[llength $failures] > 0} {
        error [join $failures {; }]
    }
}

# one deck in the run folder as NAME.sp, its output in NAME.log and NAME.err; returns the log
proc stab::spice {folder name text} {
    set deckfile [file join $folder $name.sp]
    write $deckfile $text
    set log [file join $folder $name.log]
    set errors [file join $folder $name.err]
    cd $folder
    if {[catch {exec ngspice -b $deckfile > $log 2> $errors} message]} {
        error "ngspice failed: $message (see $log)"
    }
    if {[regexp -line {^.*(Error|error:).*$} "[read_text $log]\n[read_text $errors]" line]} {
        error "ngspice reported: $line"
    }
    return $log
}

# the deck of one code's cases; with no case, the nominal operating point alone, printed to
# stab_CODE_start.op; start holds the .nodeset lines of the runs
proc stab::deck {folder code blocks register cases nominal vdd {start ""}} {
    global env
    variable root
    set deck {}
    lappend deck "nosval stab: op-amp loops by Tian's probe, regulating a DC input, code $code"
    lappend deck ".include $env(SIGNOFF_HEADER)"
    lappend deck ".include $env(SIGNOFF_NETLIST)"
    if {$code eq "1111"} {
        write [file join $folder nosval_trim_reg.held.spice] $register
        lappend deck ".include [file join $folder nosval_trim_reg.held.spice]"
        set text [dict get $blocks nosval_agc]
        if {[regsub -all -line {^(xtrim\s.*\s)nosval_trim_reg\s*$} $text {\1nosval_trim_reg_held} text] != 1} {
            error "nosval_agc holds no single trim register xtrim"
        }
        dict set blocks nosval_agc $text
        lappend nominal "vrst dc = $vdd"
    } else {
        lappend nominal "vrst dc = 0"
    }
    foreach parent [dict keys $blocks] {
        set file [file join $folder $parent.probed_$code.spice]
        write $file [dict get $blocks $parent]
        lappend deck ".include $file"
    }
    lappend deck ".param trst=20u cvcm=20p"
    set fixture [read_text [file join $root benches fixture.spice]]
    set reset {vrst rst_source 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})}
    if {[string first $reset $fixture] < 0} {
        error "benches/fixture.spice has no reset source '$reset'"
    }
    lappend deck [string map [list $reset "vrst rst_source 0 dc 0"] $fixture]
    lappend deck ".include [file join $root benches modes_off.spice]"
    lappend deck "vvdd vdd 0 {vdd}"
    lappend deck "* a DC input regulates like a peak, so the loop has an operating point"
    lappend deck "vsig s1 vcm dc 0.2"
    lappend deck "ivcmload vcm 0 dc 0"
    lappend deck "rsource s1 vin 10k"
    if {$start ne ""} {
        lappend deck $start
    }
    lappend deck ".option klu"
    lappend deck ".control"
    lappend deck "set num_threads=1"
    if {[llength $cases] == 0} {
        foreach setting $nominal {
            lappend deck "alter $setting"
        }
        lappend deck "op" "print all > stab_${code}_start.op"
    }
    foreach case $cases {
        lassign $case name path instance net settings
        lappend deck {*}[control $name $path $instance $net [concat $nominal $settings]]
    }
    lappend deck ".endc"
    lappend deck ".end"
    return [join $deck \n]
}

# "state NAME OUT TRIM3 TRIM2 TRIM1 TRIM0" lines of the log
proc stab::states {text} {
    set states {}
    foreach line [split $text \n] {
        if {![string match "state *" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "unreadable state line: $line"
        }
        foreach field [lrange $fields 2 end] {
            if {![string is double -strict $field]} {
                error "unreadable state line: $line"
            }
        }
        dict set states [lindex $fields 1] [lrange $fields 2 end]
    }
    return $states
}

# margins, saturated detector cases and the largest closed current at code 1111;
# returns the printed lines and the failures
proc stab::judge {cases results states vdd rail_margin} {
    set lines {}
    set failures {}
    set lowest ""
    set closed ""
    foreach case $cases {
        set name [lindex $case 0]
        if {![dict exists $states $name] || ![dict exists $results $name]} {
            lappend failures "$name: not simulated"
            continue
        }
        lassign [dict get $states $name] out trim3 trim2 trim1 trim0
        set detector [regexp {^detector_([01]{4})_([0-9]+)(pa|na)$} $name -> wanted amount unit]
        if {!$detector} {
            set wanted 1000
        }

        # every case at its deck's code, each output within a tenth of the supply of its rail
        set code ""
        foreach bit [list $trim3 $trim2 $trim1 $trim0] {
            if {$bit >= 0.9 * $vdd} {
                append code 1
            } elseif {$bit <= 0.1 * $vdd} {
                append code 0
            } else {
                append code x
            }
        }
        if {$code ne $wanted} {
            lappend failures "$name: trim register holds $code"
            continue
        }
        set result [dict get $results $name]
        if {[lindex $result 0] eq "margin"} {
            lassign $result - margin crossing
            lappend lines [format "pm_%s_deg = %.2f" $name $margin]
            lappend lines [format "ugf_%s_hz = %.4g" $name $crossing]
            if {$lowest eq "" || $margin < $lowest} {
                set lowest $margin
            }
            if {$detector && $wanted eq "1111"} {
                set current [expr {$unit eq "pa" ? $amount / 1000.0 : double($amount)}]
                if {$closed eq "" || $current > $closed} {
                    set closed $current
                }
            }
        } elseif {$detector && $vdd - $out <= $rail_margin} {
            lappend lines [format "%s: saturated, output at %.3f V" $name $out]
        } else {
            lappend failures [format "%s: %s, output at %.3f V" $name [lindex $result 1] $out]
        }
    }
    if {$lowest eq ""} {
        lappend failures "no case has a phase margin"
    } else {
        lappend lines [format "pm_min_deg = %.2f" $lowest]
    }
    if {$closed eq ""} {
        lappend failures "no detector case at code 1111 has its loop closed"
    } else {
        lappend lines [format "detector_closed_na = %.3g" $closed]
    }
    return [list $lines $failures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {stab::run} message]} {
        puts stderr "stab: $message"
        exit 1
    }
}
