# shared by nosval_s2d and nosval_d2s: wiring helpers, resistor arrays and the
# pmos-input op-amp, drawn flat into the current cell
#
# Wiring runs on a fixed grid of directions: device terminals and resistor heads
# on metal1, horizontal tracks on metal2, vertical columns on metal3.

namespace eval draw {
    variable grid 0.005
}

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc draw::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc draw::via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc draw::via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# metal2 track at y over every x, with a via1 at each
proc draw::track {y xs {extra {}}} {
    set all [concat $xs $extra]
    set low [tcl::mathfunc::min {*}$all]
    set high [tcl::mathfunc::max {*}$all]
    rect metal2 [expr {$low - 0.16}] [expr {$y - 0.16}] [expr {$high + 0.16}] [expr {$y + 0.16}]
    foreach x $xs {
        via1 $x $y
    }
}

proc draw::column {x y0 y1} {
    if {$y1 - $y0 < 0.4} {
        set y0 [expr {($y0 + $y1) / 2 - 0.2}]
        set y1 [expr {$y0 + 0.4}]
    }
    rect metal3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
}

# substrate or well tie strip, 0.6 tall, metal1 on top
proc draw::tap {kind x0 y0 x1} {
    rect ${kind}diff $x0 $y0 $x1 [expr {$y0 + 0.6}]
    rect locali [expr {$x0 + 0.1}] [expr {$y0 + 0.13}] [expr {$x1 - 0.1}] [expr {$y0 + 0.47}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.12}] [expr {$x1 - 0.1}] [expr {$y0 + 0.48}]
    rect ${kind}diffcont [expr {$x0 + 0.2}] [expr {$y0 + 0.215}] [expr {$x1 - 0.2}] [expr {$y0 + 0.385}]
    rect viali [expr {$x0 + 0.3}] [expr {$y0 + 0.215}] [expr {$x1 - 0.3}] [expr {$y0 + 0.385}]
}

# one transistor from the kit generator, diffusion from yb up, centred on cx;
# returns its stripe x positions, finger centres and gate via heights
proc draw::mos {name kind w l nf cx yb} {
    set d [expr {$nf * $l + ($nf + 1) * 0.29}]
    if {[string match pfet* $kind]} {
        set x0 [expr {$cx - $d / 2 - 0.18}]
        set y0 [expr {$yb - 0.5}]
        set gap 0.205
    } else {
        set x0 [expr {$cx - $d / 2}]
        set y0 [expr {$yb - 0.44}]
        set gap 0.16
    }
    box [snap $x0]um [snap $y0]um [snap $x0]um [snap $y0]um
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 0
    set stripes {}
    set fingers {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx - $d / 2 + 0.145 + $k * ($l + 0.29)}]
        lappend stripes $x
        if {$k < $nf} {
            lappend fingers [expr {$x + 0.145 + $l / 2}]
        }
    }
    return [dict create stripes $stripes fingers $fingers l $l w $w yb $yb gap $gap \
        top [expr {$yb + $w + $gap + 0.16}] bottom [expr {$yb - $gap - 0.16}] \
        left [lindex $stripes 0] right [lindex $stripes end]]
}

# a row of devices left to right from x, with the nets of each device's stripes;
# returns the devices and, for each net, the stripe positions
proc draw::row {x yb spacing devices} {
    set placed {}
    set stripes {}
    foreach device $devices {
        lassign $device name kind w l nf nets
        set d [expr {$nf * $l + ($nf + 1) * 0.29}]
        set width [expr {[string match pfet* $kind] ? $d + 0.36 : $d}]
        set info [mos $name $kind $w $l $nf [expr {$x + $width / 2}] $yb]
        dict set placed $name $info
        foreach net $nets stripe [dict get $info stripes] {
            dict lappend stripes $net $stripe
        }
        set x [expr {$x + $width + $spacing}]
    }
    return [list $placed $stripes $x]
}

# metal1 strip joining the bottom gate contacts of the devices, from x0
proc draw::gate_strip {devices x0} {
    set first [lindex $devices 0]
    set last [lindex $devices end]
    set y [expr {[dict get $first yb] - [dict get $first gap]}]
    set x1 [expr {[lindex [dict get $last fingers] end] + [dict get $last l] / 2 - 0.02}]
    rect metal1 $x0 [expr {$y - 0.23}] $x1 $y
    return [expr {$y - 0.16}]
}

# op-amp at (ox, oy), 170 by 33 um; returns the x of each net's metal3 column
proc draw::opamp {tag ox oy} {
    set names {vss vdd ibias tail out d1 o1 m1 cmp inn inp}
    set column {}
    set index 0
    foreach name $names {
        dict set column $name [expr {$ox + 0.6 + 0.8 * $index}]
        incr index
    }
    set left [expr {$ox + 9.6}]
    set width 170.0
    set top [expr {$oy + 33.0}]

    # ties, the middle well tie keeps the pair within 15 um of one
    rect nwell $ox [expr {$oy + 8.4}] [expr {$ox + $width}] $top
    foreach {kind y} {psub 0.3 nsub 8.7 nsub 32.0} {
        set y [expr {$oy + $y}]
        tap $kind [expr {$ox + 0.3}] $y [expr {$ox + $width - 0.3}]
        rect metal1 $ox [expr {$y + 0.12}] [expr {$ox + $width}] [expr {$y + 0.48}]
    }
    set vss_y [expr {$oy + 0.6}]
    via1 [dict get $column vss] $vss_y
    via2 [dict get $column vss] $vss_y
    foreach y {9.0 32.3} {
        via1 [dict get $column vdd] [expr {$oy + $y}]
        via2 [dict get $column vdd] [expr {$oy + $y}]
    }

    # nmos row, each long bottom device a series pair on one diffusion
    set yb [expr {$oy + 2.4}]
    lassign [row $left $yb 0.6 [list \
        [list ${tag}_m3a nfet_01v8 4 16 2 {vss m1_stack m1}] \
        [list ${tag}_m3b nfet_01v8 5 0.5 4 {m1 d1 m1 d1 m1}] \
        [list ${tag}_m4b nfet_01v8 5 0.5 4 {cmp o1 cmp o1 cmp}] \
        [list ${tag}_m4a nfet_01v8 4 16 2 {cmp cmp_stack vss}]]] nmos stripes x
    lassign [row [expr {$x + 0.4}] $yb 0 [list \
        [list ${tag}_m6 nfet_01v8 5 1 2 {vss out vss}]]] second more
    set stripes [dict merge $stripes]
    dict for {net xs} $more {
        foreach stripe $xs {dict lappend stripes $net $stripe}
    }
    set lows {}
    foreach {net level} {vss 0.4 m1 1.0 cmp 1.6 d1 2.4 o1 3.0 out 3.6} {
        set y [expr {$yb + $level}]
        if {$net eq "vss"} {
            track $y [dict get $stripes $net] [expr {$left - 0.4}]
            rect metal2 [expr {$left - 0.56}] $vss_y [expr {$left - 0.24}] $y
            via1 [expr {$left - 0.4}] $vss_y
        } else {
            track $y [dict get $stripes $net] [dict get $column $net]
            via2 [dict get $column $net] $y
            dict set lows $net $y
        }
    }
    set y [gate_strip [dict values $nmos] [expr {[dict get $column d1] - 0.16}]]
    via1 [dict get $column d1] $y
    via2 [dict get $column d1] $y
    dict set lows d1 $y
    set m6 [dict get $second ${tag}_m6]
    set y [dict get $m6 top]
    track $y [dict get $m6 fingers] [dict get $column o1]
    via2 [dict get $column o1] $y
    set highs [dict create o1 $y out [expr {$yb + 3.6}] m1 0 cmp 0]

    # input pair, common centroid with dummies at the ends
    set yb [expr {$oy + 10.4}]
    lassign [row $left $yb 0 [list \
        [list ${tag}_dl pfet_01v8_lvt 12.5 5 1 {vdd vdd}] \
        [list ${tag}_a1 pfet_01v8_lvt 12.5 5 2 {tail m1 tail}] \
        [list ${tag}_b1 pfet_01v8_lvt 12.5 5 2 {tail cmp tail}] \
        [list ${tag}_b2 pfet_01v8_lvt 12.5 5 2 {tail cmp tail}] \
        [list ${tag}_a2 pfet_01v8_lvt 12.5 5 2 {tail m1 tail}] \
        [list ${tag}_dr pfet_01v8_lvt 12.5 5 1 {vdd vdd}]]] pair stripes x
    set mim_x [expr {$ox + 68.5}]
    set stub_x [expr {$ox + 67.3}]
    foreach {net level} {tail 1.0 m1 2.0 cmp 3.0 vdd 4.0} {
        set y [expr {$yb + $level}]
        set extra [dict get $column $net]
        if {$net eq "cmp"} {
            lappend extra $stub_x
            via2 $stub_x $y
            rect metal3 $stub_x [expr {$y - 0.2}] [expr {$mim_x + 0.4}] [expr {$y + 0.2}]
        }
        track $y [dict get $stripes $net] $extra
        via2 [dict get $column $net] $y
        dict set highs $net $y
    }
    dict set lows tail [expr {$yb + 1.0}]
    dict set lows vdd [expr {$oy + 9.0}]
    foreach name {dl dr} {
        set device [dict get $pair ${tag}_$name]
        rect metal1 [expr {[dict get $device left] - 0.115}] [expr {$yb + 12.2}] \
            [expr {[dict get $device right] + 0.115}] [expr {$yb + 12.5 + 0.205 + 0.23}]
    }
    set gates {}
    foreach name {a1 a2} {
        lappend gates {*}[dict get $pair ${tag}_$name fingers]
    }
    set y [dict get $pair ${tag}_a1 top]
    track $y $gates [dict get $column inn]
    via2 [dict get $column inn] $y
    dict set lows inn $y
    set gates {}
    foreach name {b1 b2} {
        lappend gates {*}[dict get $pair ${tag}_$name fingers]
    }
    set y [dict get $pair ${tag}_b1 bottom]
    track $y $gates [dict get $column inp]
    via2 [dict get $column inp] $y
    dict set lows inp $y

    # boost sources, two rows crossed under the miller capacitor
    # Only metal1 and metal2 run under the capacitor, and metal3 keeps 1.34 um
    # from it (capm.11), so the x2 riser is placed over the dummy at the pair end.
    # Each series pair shares its middle stripe; the rows mirror each other so
    # all four devices have one centroid.
    set boost_x [expr {$ox + 67.9}]
    set low_yb [expr {$oy + 10.4}]
    set high_yb [expr {$oy + 21.0}]
    lassign [row $boost_x $low_yb 0 [list \
        [list ${tag}_mxa_low pfet_01v8 9 12 8 {x1 x1_stack vdd x2_stack x2 x2_stack vdd x1_stack x1}]]] boost_rows low
    lassign [row $boost_x $high_yb 0 [list \
        [list ${tag}_mxa_high pfet_01v8 9 12 8 {x2 x2_stack vdd x1_stack x1 x1_stack vdd x2_stack x2}]]] -> boost
    set x1_y [expr {$oy + 26.4}]
    set x2_y [expr {$oy + 28.8}]
    set riser_x [expr {$ox + 67.0}]
    set x2_x [expr {$ox + 65.5}]
    set y [expr {$low_yb + 7.6}]
    track $y [dict get $low x1] $riser_x
    rect metal2 [expr {$riser_x - 0.16}] [expr {$y - 0.16}] [expr {$riser_x + 0.16}] [expr {$x1_y + 0.16}]
    set y [expr {$low_yb + 6.6}]
    track $y [dict get $low x2] $x2_x
    via2 $x2_x $y
    column $x2_x $y $x2_y
    via2 $x2_x $x2_y
    foreach vdd_x [dict get $low vdd] {
        foreach y [list [expr {$low_yb + 8.6}] [expr {$high_yb + 0.6}] [expr {$high_yb + 8.6}] [expr {$oy + 32.3}]] {
            via1 $vdd_x $y
        }
        rect metal2 [expr {$vdd_x - 0.16}] [expr {$low_yb + 8.44}] [expr {$vdd_x + 0.16}] [expr {$high_yb + 0.76}]
        rect metal2 [expr {$vdd_x - 0.16}] [expr {$high_yb + 8.44}] [expr {$vdd_x + 0.16}] [expr {$oy + 32.46}]
    }

    # series nodes, joined between the rows past the right end
    set x [expr {[lindex [dict get $low x1] end] + 1.0}]
    foreach {net low_level high_level} {x1_stack 4.6 2.0 x2_stack 5.6 3.0} {
        set y0 [expr {$low_yb + $low_level}]
        set y1 [expr {$high_yb + $high_level}]
        track $y0 [dict get $low $net] $x
        track $y1 [dict get $boost $net] $x
        via2 $x $y0
        via2 $x $y1
        column $x $y0 $y1
        set x [expr {$x + 0.8}]
    }

    # boost gates joined between the rows, out to the bias strip at the left
    set gate_x [expr {$ox + 67.4}]
    set y0 [expr {$low_yb + 9.205}]
    set y1 [expr {$high_yb - 0.205}]
    set gate_end [expr {[lindex [dict get $boost_rows ${tag}_mxa_low fingers] end] + 5.98}]
    rect metal1 $gate_x $y0 $gate_end $y1
    rect metal1 $gate_x $y0 [expr {$gate_x + 0.3}] [expr {$oy + 23.995}]

    # bias row, every gate on ibias
    set yb [expr {$oy + 24.2}]
    lassign [row $left $yb 0.3 [list \
        [list ${tag}_mb pfet_01v8 4 4 1 {vdd ibias}] \
        [list ${tag}_mt pfet_01v8 3 4 1 {vdd tail}] \
        [list ${tag}_mp pfet_01v8 7 4 2 {vdd out vdd}] \
        [list ${tag}_mx1b pfet_01v8 6 0.5 4 {x1 d1 x1 d1 x1}] \
        [list ${tag}_mx2b pfet_01v8 6 0.5 4 {x2 o1 x2 o1 x2}]]] bias stripes x
    foreach {net y} [list x1 $x1_y x2 $x2_y] {
        track $y [concat [dict get $stripes $net] [dict get $boost $net]]
    }
    foreach {net level} {vdd 0.4 tail 1.0 ibias 1.6 out 2.8 d1 3.4 o1 4.0} {
        set y [expr {$yb + $level}]
        set extra [dict get $column $net]
        if {$net eq "out"} {
            set stub_x [expr {$mim_x - 2.0}]
            lappend extra $stub_x
            via2 $stub_x $y
            via3 $stub_x $y
            rect metal3 [expr {$stub_x - 0.2}] [expr {$y - 0.35}] [expr {$stub_x + 0.2}] [expr {$y + 0.35}]
            rect metal4 [expr {$stub_x - 0.2}] [expr {$y - 0.2}] [expr {$mim_x + 6.0}] [expr {$y + 0.2}]
        }
        track $y [dict get $stripes $net] $extra
        via2 [dict get $column $net] $y
        dict set highs $net $y
    }
    set y [gate_strip [dict values $bias] [expr {[dict get $column ibias] - 0.16}]]
    rect metal1 [dict get $column ibias] [expr {$y - 0.07}] [expr {$gate_x + 0.3}] [expr {$y + 0.16}]
    via1 [dict get $column ibias] $y
    via2 [dict get $column ibias] $y
    dict set lows ibias $y
    dict set highs vdd [expr {$oy + 32.3}]
    dict set lows vss $vss_y

    # miller capacitor, top plate on out
    box [snap $mim_x]um [snap [expr {$oy + 4.0}]]um [snap $mim_x]um [snap [expr {$oy + 4.0}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${tag}_cc w 30 l 27

    # columns; the ports run up to the top edge
    foreach name $names {
        set low [dict get $lows $name]
        if {$name in {vss vdd ibias out inn inp}} {
            set high $top
        } else {
            set high [dict get $highs $name]
        }
        column [dict get $column $name] $low $high
    }
    return $column
}

# horizontal resistor units stacked upward from (ax0, ay0) at a 0.83 um pitch;
# units is a list of {left right} nets, "dummy" for a unit shorted to vss.
# Returns, for each side, each net's column x and its lowest and highest unit y.
proc draw::array {tag ax0 ay0 l units left right} {
    set length [expr {$l + 4.16}]
    set ax1 [expr {$ax0 + $length}]
    set lines {}
    foreach side {left right} order [list $left $right] {
        set index 0
        foreach net $order {
            if {$side eq "left"} {
                set x [expr {$ax0 - 1.0 - 0.8 * $index}]
            } else {
                set x [expr {$ax1 + 1.0 + 0.8 * $index}]
            }
            dict set lines $side $net [list $x {} {}]
            incr index
        }
    }
    set index 0
    foreach unit $units {
        set y [expr {$ay0 + 0.83 * $index}]
        box [snap $ax0]um [snap $y]um [snap $ax0]um [snap $y]um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ${tag}_r$index l $l guard 0
        clockwise 90
        set yc [expr {$y + 0.175}]
        if {$unit eq "dummy"} {
            rect metal1 [expr {$ax0 + 0.03}] [expr {$yc - 0.125}] [expr {$ax1 - 0.03}] [expr {$yc + 0.125}]
            set unit {vss {}}
        }
        foreach side {left right} net $unit {
            if {$net eq ""} continue
            lassign [dict get $lines $side $net] x low high
            if {$side eq "left"} {
                rect metal1 [expr {$x - 0.16}] [expr {$yc - 0.16}] [expr {$ax0 + 1.0}] [expr {$yc + 0.16}]
            } else {
                rect metal1 [expr {$ax1 - 1.0}] [expr {$yc - 0.16}] [expr {$x + 0.16}] [expr {$yc + 0.16}]
            }
            via1 $x $yc
            via2 $x $yc
            if {$low eq "" || $yc < $low} {set low $yc}
            if {$high eq "" || $yc > $high} {set high $yc}
            dict set lines $side $net [list $x $low $high]
        }
        incr index
    }
    return $lines
}

# join metal3 points {x y} with a metal2 line at y, running each column to it
proc draw::bus {y points} {
    set xs {}
    foreach point $points {
        lassign $point x from
        lappend xs $x
        column $x [expr {min($from, $y)}] [expr {max($from, $y)}]
        via2 $x $y
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.185}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.185}] [expr {$y + 0.16}]
}

proc draw::pin {name layer x y} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}
