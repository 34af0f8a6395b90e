set units 200
set unit_l 10
set first_tap 171
set pitch 1.89
set pad_bot 1.08
set pad_top [expr {$pad_bot + $unit_l + 2.0}]
set tree_x0 [expr {(($units + 1) / 2.0 - 7.5) * $pitch}]

proc grid {v} {
    return [format %.3f [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# vias are painted last, so wires drawn later never cut them
set ::vias {}
proc via1 {x y} {lappend ::vias [list 1 $x $y]}
proc via2 {x y} {lappend ::vias [list 2 $x $y]}
proc stack {x y} {via1 $x $y; via2 $x $y}

proc paint_vias {} {
    foreach via $::vias {
        lassign $via kind x y
        if {$kind == 1} {
            rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        } else {
            rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
            rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        }
    }
    foreach via $::vias {
        lassign $via kind x y
        if {$kind == 1} {
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        } else {
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
    }
}

proc hwire {layer x1 x2 y {w 0.3}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer [expr {$x1 - $w / 2}] [expr {$y - $w / 2}] [expr {$x2 + $w / 2}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc port_box {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# substrate and well ties
proc tap_rail {kind x1 x2 y} {
    rect ${kind}substrate${kind}diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect ${kind}substrate${kind}contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# device at its own origin; the generators place the lower left corner at the box
proc device {kind name x y} {
    switch $kind {
        n   {set dx 0.365; set dy 0.495; set gen nfet_01v8; set params {w 0.42 topc 0 botc 1}}
        p   {set dx 0.545; set dy 0.70;  set gen pfet_01v8; set params {w 0.42 topc 1 botc 0}}
        p84 {set dx 0.545; set dy 0.91;  set gen pfet_01v8; set params {w 0.84 topc 1 botc 0}}
        n8  {set dx 0.365; set dy 4.285; set gen nfet_01v8; set params {w 8 topc 1 botc 0}}
    }
    box [grid [expr {$x - $dx}]]um [grid [expr {$y - $dy}]]um [grid [expr {$x - $dx}]]um [grid [expr {$y - $dy}]]um
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$params l 0.15 nf 1 guard 0
}

# inverter with its output on the right drain, supplies on metal3 to the rails
proc inverter {nname pname x y_n y_p y_vss y_vdd} {
    device n $nname $x $y_n
    device p84 $pname $x $y_p
    rect metal1 [expr {$x + 0.105}] [expr {$y_n - 0.055}] [expr {$x + 0.335}] [expr {$y_p + 0.24}]

    stack [expr {$x - 0.35}] [expr {$y_n + 0.155}]
    vwire metal3 [expr {$x - 0.35}] $y_vss [expr {$y_n + 0.155}]
    stack [expr {$x - 0.35}] $y_vss
    stack [expr {$x - 0.35}] [expr {$y_p - 0.18}]
    vwire metal3 [expr {$x - 0.35}] [expr {$y_p - 0.18}] $y_vdd
    stack [expr {$x - 0.35}] $y_vdd
}

# units 1..100 fill |d| 51..100 on both sides and 101..170 fill |d| 16..50, so the vcm tap is
# an exact mirror. units 171..200 alternate across the centre from |d| 15 inwards: every even
# target node (odd code) is then exact and an odd one a single unit off, which no 1-d order avoids.
# d = +-101 are the dummies.
proc slot_of_unit {j} {
    if {$j <= 50} {
        set d [expr {$j - 101}]
    } elseif {$j <= 100} {
        set d $j
    } elseif {$j <= 135} {
        set d [expr {151 - $j}]
    } elseif {$j <= 170} {
        set d [expr {120 - $j}]
    } elseif {$j % 2} {
        set d [expr {($j - 171) / 2 - 15}]
    } else {
        set d [expr {15 - ($j - 172) / 2}]
    }
    return [expr {$d < 0 ? $d + 101 : $d + 100}]
}

# track heights; the tree sits on the upper vss rail at ::base
proc y_bot {t} {expr {$::pad_bot - 1.65 - 0.6 * $t}}
proc y_top {t} {expr {$::pad_top + 1.65 + 0.6 * $t}}
proc y_ngate {t} {expr {$::base + 5.2 - 0.6 * $t}}
proc y_pgate {t} {expr {$::base + 18.6 + 0.6 * $t}}
proc y_route {t} {expr {$::base + 8.4 + 0.6 * $t}}

proc column_x {c} {
    return [expr {$::tree_x0 + $c * $::pitch}]
}

proc draw_nosval_divider {} {
    global pitch units first_tap pad_bot pad_top
    set last [expr {$units + 1}]
    set x_left -2.0
    set x_right [expr {$last * $pitch + 2.0}]

    # resistor row
    box -0.705um 0um -0.705um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 string w 1.41 l $::unit_l nx [expr {$units + 2}] guard 0

    # tap inputs of the tree, level 0
    for {set m 0} {$m < 16} {incr m} {
        set side [expr {$m % 2 ? 0.22 : -0.22}]
        set tap_x([expr {$first_tap + $m}]) [expr {[column_x $m] + $side}]
    }

    # string joints: neighbours share a bridge, the rest get a track of their own
    set top_track 0
    set bot_track 0
    set lands {}
    for {set j 1} {$j < $units} {incr j} {
        set a [slot_of_unit $j]
        set b [slot_of_unit [expr {$j + 1}]]
        set xa [expr {$a * $pitch}]
        set xb [expr {$b * $pitch}]
        set top [expr {$j % 2}]
        set pad [expr {$top ? $pad_top : $pad_bot}]
        set is_tap [info exists tap_x($j)]
        if {abs($a - $b) == 1 && !$is_tap} {
            hwire metal1 $xa $xb $pad 1.0
            continue
        }
        if {$top} {
            set y [y_top $top_track]
            incr top_track
        } else {
            set y [y_bot $bot_track]
            incr bot_track
        }
        set xs [list $xa $xb]
        if {$is_tap} {
            lappend xs $tap_x($j)
            via2 $tap_x($j) $y
            lappend lands $tap_x($j) $y
        }
        hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
        foreach x [list $xa $xb] {
            vwire metal1 $x $pad $y
            via1 $x $y
        }
        if {$j == $units / 2} {
            set x [tcl::mathfunc::max $xa $xb]
            port_box vcmtap metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }

    # vref end, at the bottom of the last unit
    set x [expr {[slot_of_unit $units] * $pitch}]
    set y [y_bot $bot_track]
    incr bot_track
    vwire metal1 $x $pad_bot $y
    via1 $x $y
    hwire metal2 0 $x $y
    port_box vref metal2 -0.15 [expr {$y - 0.15}] 0.15 [expr {$y + 0.15}]

    # foot of the string, on to the switch
    set y_foot [y_bot $bot_track]
    incr bot_track
    set x_foot [expr {[slot_of_unit 1] * $pitch}]
    vwire metal1 $x_foot $pad_bot $y_foot
    via1 $x_foot $y_foot

    # rails clear of the tracks
    set y_vss_bot [expr {[y_bot $bot_track] - 0.33}]
    set y_vss_top [expr {[y_top $top_track] + 0.27}]
    set ::base $y_vss_top
    set y_n [expr {$y_vss_top + 6.15}]
    set y_land [expr {$y_n + 1.0}]
    set y_join [expr {$y_n + 1.6}]
    set y_p [expr {$y_vss_top + 17.4}]
    set y_vdd [expr {$y_vss_top + 23.7}]
    foreach {x y} $lands {
        vwire metal3 $x $y $y_land
        stack $x $y_land
    }

    # dummies, shorted to the rails
    foreach x [list 0 [expr {$last * $pitch}]] {
        vwire metal1 $x $y_vss_bot $pad_bot
        vwire metal1 $x $pad_top $y_vss_top
    }
    tap_rail p $x_left $x_right $y_vss_bot
    tap_rail p $x_left $x_right $y_vss_top
    vwire metal1 [expr {$x_left + 0.3}] $y_vss_bot $y_vss_top 0.6
    port_box vss metal1 $x_left [expr {$y_vss_bot - 0.25}] [expr {$x_left + 0.6}] [expr {$y_vss_bot + 0.25}]

    # transmission-gate tree: level, first column, inputs, output
    set base {0 0 1 16 2 24 3 28}
    set switches {}
    for {set level 0} {$level < 4} {incr level} {
        set pairs [expr {8 >> $level}]
        for {set k 0} {$k < $pairs} {incr k} {
            set cl [expr {[dict get $base $level] + 2 * $k}]
            if {$level == 0} {
                set in_l s[expr {$first_tap + 2 * $k}]
                set in_h s[expr {$first_tap + 1 + 2 * $k}]
            } else {
                set in_l m[expr {$level - 1}]_[expr {2 * $k}]
                set in_h m[expr {$level - 1}]_[expr {2 * $k + 1}]
            }
            set out [expr {$level == 3 ? "vtgt" : "m${level}_$k"}]
            lappend switches [list $cl $level l $in_l] [list [expr {$cl + 1}] $level h $in_h]
            set output($out) $cl
        }
    }

    set ngate {}
    set pgate {}
    foreach switch $switches {
        lassign $switch c level half in
        set x [column_x $c]
        set side [expr {$half eq "l" ? -1 : 1}]
        device n n$c $x $y_n
        device p p$c $x $y_p
        foreach dx {-0.22 0.22} {
            rect metal1 [expr {$x + $dx - 0.115}] [expr {$y_n - 0.055}] [expr {$x + $dx + 0.115}] [expr {$y_p + 0.03}]
        }
        set in_x($in) [expr {$x + 0.22 * $side}]

        # gates: l passes on trim low, h on trim high
        set track_n [expr {$half eq "l" ? 4 + $level : $level}]
        set track_p [expr {$half eq "l" ? $level : 4 + $level}]
        via1 $x [expr {$y_n - 0.40}]
        vwire metal2 $x [expr {$y_n - 0.40}] [y_ngate $track_n]
        via1 $x [y_ngate $track_n]
        dict lappend ngate $track_n $x
        via1 $x [expr {$y_p + 0.45}]
        vwire metal2 $x [expr {$y_p + 0.45}] [y_pgate $track_p]
        via1 $x [y_pgate $track_p]
        dict lappend pgate $track_p $x
    }

    # pair outputs and routes to the next level
    set route 0
    foreach out [lsort [array names output]] {
        set c $output($out)
        set x1 [expr {[column_x $c] + 0.22}]
        set x2 [expr {[column_x [expr {$c + 1}]] - 0.22}]
        hwire metal1 $x1 $x2 $y_join
        if {$out eq "vtgt"} {
            port_box vtgt metal1 $x1 [expr {$y_join - 0.15}] $x2 [expr {$y_join + 0.15}]
            continue
        }
        set y [y_route $route]
        incr route
        via1 $x1 $y
        via1 $in_x($out) $y
        hwire metal2 $x1 $in_x($out) $y
    }

    # bit complements, each with its trim input joined on metal3
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [column_x [expr {31 + 2 * $bit}]]
        inverter ninv$bit pinv$bit $x $y_n $y_p $y_vss_top $y_vdd

        via1 $x [expr {$y_n - 0.40}]
        vwire metal2 $x [expr {$y_n - 0.40}] [y_ngate $bit]
        via1 $x [y_ngate $bit]
        via1 $x [expr {$y_p + 0.66}]
        vwire metal2 $x [expr {$y_p + 0.66}] [y_pgate $bit]
        via1 $x [y_pgate $bit]

        set xb [expr {$x + 0.35}]
        stack $xb [expr {($y_n + $y_p) / 2}]
        vwire metal3 $xb [y_ngate [expr {4 + $bit}]] [y_pgate [expr {4 + $bit}]]
        stack $xb [y_ngate [expr {4 + $bit}]]
        stack $xb [y_pgate [expr {4 + $bit}]]

        set xt [expr {$x + 1.1}]
        vwire metal3 $xt [y_ngate $bit] [y_pgate $bit]
        stack $xt [y_ngate $bit]
        stack $xt [y_pgate $bit]
        port_box trim$bit metal3 [expr {$xt - 0.15}] $y_land [expr {$xt + 0.15}] [expr {$y_land + 0.3}]

        dict lappend ngate $bit $x $xt
        dict lappend pgate $bit $x $xt
        dict lappend ngate [expr {4 + $bit}] $xb
        dict lappend pgate [expr {4 + $bit}] $xb
    }
    dict for {track xs} $ngate {
        hwire metal1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [y_ngate $track]
    }
    dict for {track xs} $pgate {
        hwire metal1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [y_pgate $track]
    }

    # string switch left of the tree, its gate on top; the source drops straight to the rail
    set x_switch [expr {[column_x 0] - 2.0}]
    set y_switch [expr {$y_n + 1.0}]
    device n8 nswitch $x_switch $y_switch
    set x_source [expr {$x_switch - 0.22}]
    vwire metal1 $x_source $y_vss_top [expr {$y_switch - 4.0}] 0.23
    set x_drain [expr {$x_switch + 0.22}]
    hwire metal2 $x_foot $x_drain $y_foot
    via2 $x_drain $y_foot
    vwire metal3 $x_drain $y_foot $y_switch
    stack $x_drain $y_switch

    # power-down inverter, its output on the switch gate
    set x_inverter [expr {$x_switch - 2.5}]
    inverter ninvpwrdn pinvpwrdn $x_inverter $y_n $y_p $y_vss_top $y_vdd
    set y_gate [expr {$y_switch + 4.19}]
    via1 $x_switch $y_gate
    via1 [expr {$x_inverter + 0.35}] $y_gate
    hwire metal2 [expr {$x_inverter + 0.35}] $x_switch $y_gate

    # pwrdn pin on a metal2 loop round the inverter's supply stacks
    set x_pin [expr {$x_inverter - 1.2}]
    set y_low [expr {$y_n - 1.0}]
    set y_high [expr {$y_p + 1.2}]
    via1 $x_inverter [expr {$y_n - 0.40}]
    via1 $x_inverter [expr {$y_p + 0.66}]
    vwire metal2 $x_inverter $y_low [expr {$y_n - 0.40}]
    vwire metal2 $x_inverter [expr {$y_p + 0.66}] $y_high
    hwire metal2 $x_pin $x_inverter $y_low
    hwire metal2 $x_pin $x_inverter $y_high
    vwire metal2 $x_pin $y_low $y_high
    port_box pwrdn metal2 [expr {$x_pin - 0.15}] $y_n [expr {$x_pin + 0.15}] [expr {$y_n + 0.3}]

    # well and its tie
    set x1 [expr {$x_inverter - 1.0}]
    set x2 [expr {[column_x 37] + 2.0}]
    rect nwell $x1 [expr {$y_p - 1.0}] $x2 [expr {$y_vdd + 0.6}]
    tap_rail n [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] $y_vdd
    port_box vdd metal1 [expr {$x1 + 0.4}] [expr {$y_vdd - 0.25}] [expr {$x1 + 1.0}] [expr {$y_vdd + 0.25}]

    paint_vias
}
