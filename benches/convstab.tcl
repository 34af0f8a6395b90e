# phase margin of the converters' op-amps on their extraction, by Tian's probe
# usage: tclsh benches/convstab.tcl s2d|d2s

source [file join [file dirname [info script]] .. measure measure.tcl]

namespace eval convstab {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc convstab::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc convstab::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# resistors of a netlist body: {line end1 end2}, shorted ones left out
proc convstab::resistors {lines} {
    set found {}
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^[xr]} [lindex $fields 0]]
                && [lsearch -regexp $fields {^sky130_fd_pr__res_}] > 0} {
            lassign $fields name a b
            if {$a ne $b} {
                lappend found [list $index $a $b]
            }
        }
        incr index
    }
    return $found
}

# the resistor on net out whose string of resistors ends at net far, as
# {line end}; a string runs on through nets that carry two resistor ends only
proc convstab::feedback {lines far out} {
    set all [resistors $lines]
    set ends {}
    foreach resistor $all {
        lassign $resistor index a b
        dict lappend ends $a $resistor
        dict lappend ends $b $resistor
    }
    set matches {}
    foreach resistor $all {
        lassign $resistor index a b
        foreach end {1 2} here [list $a $b] there [list $b $a] {
            if {$here ne $out} continue
            set current $resistor
            set node $there
            while {$node ne $far && $node ne $out && [llength [dict get $ends $node]] == 2} {
                set next [lindex [dict get $ends $node] [expr {[lindex [dict get $ends $node] 0] eq $current}]]
                lassign $next -> first second
                set node [expr {$first eq $node ? $second : $first}]
                set current $next
            }
            if {$node eq $far} {
                lappend matches [list $index $end]
            }
        }
    }
    if {[llength $matches] != 1} {
        error "[llength $matches] feedback resistors from $out to $far, expected exactly one"
    }
    return [lindex $matches 0]
}

# copy of subcircuit cell as cell_probed, each loop {name far out} broken at the
# op-amp output with Tian's probe between the output and the moved resistor end
proc convstab::probe {text cell loops} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "no subcircuit $cell in the netlist"
    }
    set stop [expr {$start + [lsearch -regexp [lrange $lines $start end] {(?i)^\.ends}]}]
    set body [lrange $lines $start $stop]

    # every loop is found on the netlist as extracted: once one output end has moved, that
    # output can carry only two resistor ends, and a string from the other output then runs on
    # through it (in the s2d, through both attenuators and vcm)
    set found {}
    foreach loop $loops {
        lassign $loop name far out
        lappend found [feedback $body $far $out]
    }
    set added {}
    foreach loop $loops place $found {
        lassign $loop name far out
        lassign $place index end
        set fields [regexp -all -inline {\S+} [lindex $body $index]]
        lset fields $end ${out}_$name
        lset body $index [join $fields " "]
        lappend added "vprobe_$name ${out}_$name $out dc 0 ac 0"
        lappend added "iprobe_$name 0 $out dc 0 ac 0"
    }
    lset body 0 [regsub -nocase "^(\\.subckt\\s+)$cell" [lindex $body 0] "\\1${cell}_probed"]
    set body [linsert $body end-1 {*}$added]
    return [join $body \n]
}

# kit mirrors from one 1 uA reference: nfet sinks on the named nodes
proc convstab::bias {sinks} {
    set lines {
        "iref vdd nref 1u"
        "xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    }
    foreach sink $sinks {
        lappend lines "xm$sink $sink nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    }
    return $lines
}

# deck body for one block: circuit lines and cases {name instance far out node}
proc convstab::s2d {} {
    set lines [bias {ib1 ib2 pd}]
    lappend lines \
        "* vcm and the input, both from the vcm level through 10k" \
        "vcmsrc vcmsrc 0 0.6" \
        "rcm vcmsrc vcm 10k" \
        "ccm vcm 0 100p" \
        "rin vcmsrc vin 10k" \
        "xdut vin vcm outp outn vdd 0 ib1 ib2 nosval_s2d_probed" \
        "* vga input pair with its degeneration and 20 ua tail" \
        "xmvd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=8 ad=0.928 as=0.928 pd=6.98 ps=6.98" \
        "xmvt tail pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58" \
        "xrs1 tail s1 0 sky130_fd_pr__res_high_po w=1 l=30" \
        "xrs2 tail s2 0 sky130_fd_pr__res_high_po w=1 l=30" \
        "xp1 0 outp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2.5 ad=29 as=29 pd=200.58 ps=200.58" \
        "xp2 0 outn s2 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2.5 ad=29 as=29 pd=200.58 ps=200.58"
    set cases {{sum1 xdut sum1 stage1 xdut.stage1} {sum2 xdut sum2 stage2 xdut.stage2}}
    return [list nosval_s2d {{sum1 sum1 stage1} {sum2 sum2 stage2}} $lines $cases]
}

proc convstab::d2s {} {
    set lines [bias {ib0 ib5 idet0 idet5}]
    lappend lines \
        "* vga output levels through its 78k loads, vcm through 10k" \
        "vlevel level 0 0.47" \
        "vcmsrc vcmsrc 0 0.6"
    foreach load {0 5} {
        lappend lines \
            "xrp$load level inp$load 0 sky130_fd_pr__res_high_po w=1 l=238" \
            "xrn$load level inn$load 0 sky130_fd_pr__res_high_po w=1 l=238" \
            "rcm$load vcmsrc vcm$load 10k" \
            "xdut$load inp$load inn$load vcm$load vout$load vdd 0 ib$load nosval_d2s_probed" \
            "* detector input gate" \
            "xdet$load vdd vout$load idet$load 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58"
    }
    lappend lines "* 5 pf on vout5 as three mim units" \
        "xcl1 vout5 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.5" \
        "xcl2 vout5 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.5" \
        "xcl3 vout5 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.5"
    set cases {{0pf xdut0 neg out vout0} {5pf xdut5 neg out vout5}}
    return [list nosval_d2s {{neg neg out}} $lines $cases]
}

proc convstab::run {block} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    if {$block ni {s2d d2s}} {
        error "block must be s2d or d2s"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    lassign [$block] cell loops circuit cases

    set probed [file join $folder $cell.probed.spice]
    write $probed [probe [read_text $env(SIGNOFF_NETLIST)] $cell $loops]

    set deck {}
    lappend deck "nosval ${block}stab: converter op-amp loops by Tian's probe"
    lappend deck ".include $env(SIGNOFF_HEADER)"
    lappend deck ".include $env(SIGNOFF_NETLIST)"
    lappend deck ".include $probed"
    lappend deck "vvdd vdd 0 {vdd}"
    lappend deck {*}$circuit
    lappend deck ".control"
    lappend deck "set num_threads=1"
    lappend deck "op"
    foreach case $cases {
        lassign $case name instance far out node
        set source v.$instance.vprobe_$far
        lappend deck "alter @$source\[acmag\]=1"
        lappend deck "ac dec 20 0.1 100meg"
        lappend deck "wrdata ${name}_v.txt v($node)"
        lappend deck "alter @$source\[acmag\]=0"
        lappend deck "alter @i.$instance.iprobe_$far\[acmag\]=1"
        lappend deck "ac dec 20 0.1 100meg"
        lappend deck "wrdata ${name}_i.txt i($source)"
        lappend deck "alter @i.$instance.iprobe_$far\[acmag\]=0"
    }
    lappend deck ".endc"
    lappend deck ".end"
    set deckfile [file join $folder ${block}stab.sp]
    write $deckfile [join $deck \n]

    set log [file join $folder ${block}stab.log]
    cd $folder
    if {[catch {exec ngspice -b $deckfile > $log 2>@1} message]} {
        error "ngspice failed: $message (see $log)"
    }
    if {[regexp -line {^.*(Error|error:).*$} [read_text $log] line]} {
        error "ngspice reported: $line"
    }

    # every case is printed; one without a crossover fails the bench
    set lowest ""
    set unmeasured {}
    foreach case $cases {
        set name [lindex $case 0]
        if {[catch {measure::probe_margin $folder $name} result]} {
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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {convstab::run [lindex $argv 0]} message]} {
        puts stderr "convstab: $message"
        exit 1
    }
}
