# sizes that may change for distortion (um)
set tail_w 8
set tail_nf 8
set degen_l 30
set load_l 20.2
set load_nx 12

# quad fingers, a device in two wells; c is 1.2 times as wide
set quad_w 20
set quad_l 10
set quad_nf 4

# ladder units, lengths set so the extracted l matches the schematic
set unit_l 55.5
set unit_nx 18
set rq_l 53.75
set rq_nx 6

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc hwire {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
}

proc vwire {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.16}]
}

# place a generated cell with its bounding box centred on cx cy
proc place {name cx cy} {
    select cell $name
    set b [box values]
    set bw [expr {[lindex $b 2] - [lindex $b 0]}]
    set bh [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {$cx - $bw / 2.0}] [expr {$cy - $bh / 2.0}]
    select clear
}

# transistor rows
proc mos {name type w l nf cx cy} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 0
    place $name $cx $cy
    set dev($name) [list $cx $cy $w $l $nf [expr {$l + 0.29}]]
}

proc strip {name k} {
    global dev
    lassign $dev($name) cx cy w l nf p
    expr {$cx + ($k - $nf / 2.0) * $p}
}

proc width {type l nf} {
    set body [expr {$nf * ($l + 0.29) + 0.29}]
    if {[string match *pfet* $type]} {set body [expr {$body + 0.36}]}
    return $body
}

# strips 0 to nf of a device: the even ones (sources) when parity is 0, the odd ones (drains) when 1
proc strips {nf parity} {
    set result {}
    for {set k $parity} {$k <= $nf} {incr k 2} {lappend result $k}
    return $result
}

# vias from strips onto a track
proc tap_sd {name y args} {
    foreach k $args {via [strip $name $k] $y}
}

# met1 bar over the top gate contacts, returns its top
proc gatebar {name {x1 ""} {x2 ""}} {
    global dev
    lassign $dev($name) cx cy w l nf p
    set left [expr {[strip $name 0] + 0.185}]
    set right [expr {[strip $name $nf] - 0.185}]
    if {$x1 ne ""} {set left $x1}
    if {$x2 ne ""} {set right $x2}
    set bottom [expr {$cy + $w / 2.0 + 0.205}]
    rect metal1 $left $bottom $right [expr {$bottom + 0.35}]
    return [expr {$bottom + 0.35}]
}

# gate bar plus a stub up to a track
proc gate_up {name y} {
    global dev
    lassign $dev($name) cx cy w
    gatebar $name
    vwire $cx [expr {$cy + $w / 2.0 + 0.4}] $y
    via $cx $y
}

# dummy: gate, source and drain under one met1 box
proc dummy {name to_x} {
    global dev
    lassign $dev($name) cx cy w l nf p
    set x1 [expr {min([strip $name 0] - 0.115, $to_x)}]
    set x2 [expr {max([strip $name $nf] + 0.115, $to_x)}]
    rect metal1 $x1 [expr {$cy - $w / 2.0 - 0.435}] $x2 [expr {$cy + $w / 2.0 + 0.435}]
}

# tap column, n or p
proc tapcol {kind x y1 y2} {
    rect ${kind}subdiff [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect ${kind}subdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x - 0.15}] [expr {$y1 + 0.14}] [expr {$x + 0.15}] [expr {$y2 - 0.14}]
}

proc taprow {kind x1 x2 y {metal 1}} {
    rect ${kind}subdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect ${kind}subdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    if {!$metal} return
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.14}] [expr {$y - 0.15}] [expr {$x2 - 0.14}] [expr {$y + 0.15}]
}

# poly resistors, bbox lower left at x y
proc res {name gen w l nx x y {flip 0}} {
    global resbox
    box values 0 0 0 0
    if {$nx > 1} {
        magic::gencell sky130::$gen $name w $w wmax $w l $l nx $nx snake 1 guard 0
    } else {
        magic::gencell sky130::$gen $name w $w wmax $w l $l guard 0
    }
    select cell $name
    move to $x $y
    if {$flip} {upsidedown}
    set resbox($name) [box values]
    select clear
}

# contacts and met1 on a snake head, at the top or bottom of the bbox
proc head {name side end} {
    global resbox
    lassign $resbox($name) x1 y1 x2 y2
    set w [expr {[string match *0p35* [instance_type $name]] ? 0.35 : 1.0}]
    if {$side eq "left"} {set hx1 $x1} else {set hx1 [expr {$x2 - $w}]}
    set hx2 [expr {$hx1 + $w}]
    if {$end eq "top"} {set hy2 $y2; set hy1 [expr {$y2 - 2.16}]} else {set hy1 $y1; set hy2 [expr {$y1 + 2.16}]}
    set inset [expr {($w - 0.17) / 2}]
    rect viali [expr {$hx1 + $inset}] [expr {$hy1 + 0.085}] [expr {$hx2 - $inset}] [expr {$hy2 - 0.085}]
    rect metal1 $hx1 [expr {$hy1 + 0.055}] $hx2 [expr {$hy2 - 0.055}]
    return [list [expr {($hx1 + $hx2) / 2}] [expr {($hy1 + $hy2) / 2}]]
}

# single strip as tall as a snake of length l, heads shorted, returns its centre x
proc resdummy {name gen w l x y} {
    global resbox
    res $name $gen $w [expr {$l - 4.32}] 1 $x $y
    lassign $resbox($name) x1 y1 x2 y2
    rect metal1 $x1 [expr {$y1 + 0.055}] $x2 [expr {$y2 - 0.055}]
    expr {($x1 + $x2) / 2}
}

proc instance_type {name} {
    select cell $name
    set t [instance list celldef]
    select clear
    return $t
}

proc draw_nosval_vga {} {
    global dev resbox tail_w tail_nf degen_l load_l load_nx unit_l unit_nx rq_l rq_nx quad_w quad_l quad_nf
    units microns
    snap internal

    # floorplan
    set xrow 4.0
    set xl0 1.0
    set xl1 2.2
    # the quad's columns pass right of its rows and the loads
    set c {158 159 160 161 162 163 107 108}
    lassign $c c_x2 c_x1 c_outp c_outn c_qb c_tap c_vdd c_vss
    set v_nr 77.0
    set v_na 78.2
    set hl $unit_l
    set yk [expr {$hl + 7}]
    set y0 [expr {$yk + 2.15}]
    set y5 [expr {$y0 + 5}]
    set t4 [expr {$y0 + 19}]
    set y3 [expr {$y0 + 26}]
    set y2 [expr {$y0 + 72}]
    set y1 [expr {$y0 + 101}]
    set yq3 [expr {$y0 + 130}]
    set yq4 [expr {$y0 + 159}]

    # ladder, heads up: nr XR_q qb XR_23 .. XR_20 tap XR_15 .. XR_10 na
    res XR_q sky130_fd_pr__res_high_po_0p35 0.35 $rq_l $rq_nx $xrow [expr {$hl - $rq_l}] 1
    set units {XR_23 XR_22 XR_21 XR_20 XR_15 XR_14 XR_13 XR_12 XR_11 XR_10}
    set pitch [expr {($unit_nx - 1) * 0.83 + 0.35 + 2.0}]
    set x [expr {$xrow + ($rq_nx - 1) * 0.83 + 0.35 + 2.0}]
    foreach name $units {
        res $name sky130_fd_pr__res_high_po_0p35 0.35 $unit_l $unit_nx $x 0 1
        set x [expr {$x + $pitch}]
    }
    set chain [linsert $units 0 XR_q]
    set band1 [expr {$hl - 2.105}]
    set band2 [expr {$hl - 0.055}]
    set prev ""
    foreach name $chain {
        set hl_pos [head $name left top]
        set hr_pos [head $name right top]
        if {$prev ne ""} {
            rect metal1 [expr {[lindex $prev 0] - 0.1}] $band1 [expr {[lindex $hl_pos 0] + 0.1}] $band2
        }
        set mid($name) [list [lindex $hl_pos 0] [lindex $hr_pos 0]]
        set prev $hr_pos
    }
    set x_nr [lindex $mid(XR_q) 0]
    set x_qb [expr {([lindex $mid(XR_q) 1] + [lindex $mid(XR_23) 0]) / 2}]
    set x_tap [expr {([lindex $mid(XR_20) 1] + [lindex $mid(XR_15) 0]) / 2}]
    set x_na [lindex $mid(XR_10) 1]
    set lv1 [expr {$hl + 1}]
    set lv2 [expr {$hl + 2}]
    set lv3 [expr {$hl + 3}]
    set lv4 [expr {$hl + 4}]
    set lv5 [expr {$hl + 5}]
    vwire $x_na $band1 $lv1
    via $x_na $lv1
    hwire $lv1 $x_na $v_na
    vwire $x_tap $band1 $lv2
    via $x_tap $lv2
    hwire $lv2 $x_tap $c_tap
    vwire $x_qb $band1 $lv3
    via $x_qb $lv3
    hwire $lv3 $x_qb $c_qb
    vwire $x_nr $band1 $lv4
    via $x_nr $lv4
    hwire $lv4 $x_nr $v_nr

    # ladder end dummies, up to vss on lv5
    set dl0 [resdummy DL0 sky130_fd_pr__res_high_po_0p35 0.35 $rq_l [expr {$xrow - 0.83}] [expr {$hl - $rq_l}]]
    set dl1 [resdummy DL1 sky130_fd_pr__res_high_po_0p35 0.35 $unit_l [expr {[lindex $resbox(XR_10) 2] + 0.48}] 0]
    foreach xd [list $dl0 $dl1] {
        vwire $xd [expr {$hl - 1}] $lv5
        via $xd $lv5
    }

    # nfet row: bias mirror and control followers
    set x [expr {$xrow + 0.5}]
    foreach {name type w l nf} {
        XMS sky130_fd_pr__nfet_01v8 4 8 1
        XMB sky130_fd_pr__nfet_01v8 4 8 1
        XMFA sky130_fd_pr__nfet_01v8 4 8 1
        XMFR sky130_fd_pr__nfet_01v8 4 8 2
        XFA sky130_fd_pr__nfet_01v8_lvt 4 4 2
        XFR sky130_fd_pr__nfet_01v8_lvt 4 4 2
    } {
        set bw [width $type $l $nf]
        mos $name $type $w $l $nf [expr {$x + $bw / 2}] $y5
        set right($name) [expr {$x + $bw}]
        set x [expr {$x + $bw + 2.0}]
    }
    set t1 [expr {$y5 - 1.5}]
    set t2 [expr {$y5 - 0.5}]
    set t3 [expr {$y5 + 0.5}]
    set t4r [expr {$y5 + 1.5}]
    foreach name {XMS XMB XMFA} {tap_sd $name $t1 0}
    tap_sd XMFR $t1 0 2
    tap_sd XMS $t2 1
    hwire $t2 [strip XMS 1] $xl0
    via $xl0 $t2
    tap_sd XMB $t3 1
    hwire $t3 [strip XMB 1] $xl1
    via $xl1 $t3
    tap_sd XMFA $t3 1
    tap_sd XFA $t3 0 2
    hwire $t3 [strip XMFA 1] $v_na
    via $v_na $t3
    vwire $v_na $lv1 $t3
    via $v_na $lv1
    tap_sd XMFR $t2 1
    tap_sd XFR $t2 0 2
    hwire $t2 [strip XMFR 1] $v_nr
    via $v_nr $t2
    vwire $v_nr $lv4 $t2
    via $v_nr $lv4
    tap_sd XFA $t4r 1
    tap_sd XFR $t4r 1
    hwire $t4r [strip XFA 1] $c_vdd
    via $c_vdd $t4r

    # ibias gate bar, diode tie on the left
    set ibar [gatebar XMS [expr {$xl1 - 0.15}] [expr {[strip XMFR 2] - 0.185}]]
    vwire $xl1 $t3 [expr {$ibar - 0.2}]
    set vcbar [gatebar XFA]
    set vcmbar [gatebar XFR]

    # substrate taps under the nfet row, vss into them
    set ytap [expr {$y0 + 1.05}]
    taprow p $xrow 75.8 $ytap
    set xg [expr {$right(XMFR) + 1.0}]
    hwire $t1 [strip XMS 0] $xg
    via $xg $t1
    vwire $xg $ytap $t1
    vwire 75.4 $lv5 $ytap
    via 75.4 $lv5
    hwire $lv5 $dl0 $dl1
    via $c_vss $lv5

    # bleeders under the tap row, abba
    set x [expr {$xrow + 0.5}]
    foreach name {XK1a XK2a XK2b XK1b} {
        set bw [width nfet 8 2]
        mos $name sky130_fd_pr__nfet_01v8 3 8 2 [expr {$x + $bw / 2}] $yk
        set x [expr {$x + $bw + 0.5}]
    }
    set k1 [expr {$yk + 1.0}]
    set k2 [expr {$yk}]
    set kv [expr {$yk - 1.0}]
    foreach name {XK1a XK2a XK2b XK1b} {tap_sd $name $kv 0 2}
    tap_sd XK1a $k1 1
    tap_sd XK1b $k1 1
    tap_sd XK2a $k2 1
    tap_sd XK2b $k2 1
    hwire $kv [strip XK1a 0] 75.4
    via 75.4 $kv
    hwire $k1 [strip XK1a 1] $c_x1
    via $c_x1 $k1
    hwire $k2 [strip XK2a 1] $c_x2
    via $c_x2 $k2
    set kbar [gatebar XK1a [expr {$xl1 - 0.15}] [expr {[strip XK1b 2] - 0.185}]]
    vwire $xl1 [expr {$kbar - 0.2}] $t3

    # pfet row: reference diode, level shift, tail
    set x [expr {$xrow + 1.0}]
    foreach {name w nf} [list XMD 3.2 1 XMQ 3.2 1 XMT $tail_w $tail_nf] {
        set bw [width pfet 8 $nf]
        mos $name sky130_fd_pr__pfet_01v8_lvt $w 8 $nf [expr {$x + $bw / 2}] [expr {$t4 - $w / 2.0}]
        set x [expr {$x + $bw + 1.0}]
    }
    set xmt_end [expr {$x - 1.0}]
    set s4 [expr {$t4 - 1}]
    set d4 [expr {$t4 - 3}]
    set tl4 [expr {$t4 - 5}]
    tap_sd XMD $s4 0
    tap_sd XMQ $s4 0
    tap_sd XMT $s4 {*}[strips $tail_nf 0]
    tap_sd XMT $tl4 {*}[strips $tail_nf 1]
    hwire $s4 [strip XMD 0] $c_vdd
    via $c_vdd $s4
    tap_sd XMD $d4 1
    hwire $d4 [strip XMD 1] $xl0
    via $xl0 $d4
    tap_sd XMQ $d4 1
    hwire $d4 [strip XMQ 1] $c_qb
    via $c_qb $d4
    set pbar [gatebar XMD [expr {$xl0 - 0.15}] [expr {[strip XMT $tail_nf] - 0.185}]]
    vwire $xl0 $t2 [expr {$pbar - 0.2}]
    set x_tail 117.0
    hwire $tl4 [strip XMT 1] $x_tail
    via $x_tail $tl4

    # input pair, common centroid with end dummies
    set ra [expr {$xrow + 0.71}]
    set x $ra
    foreach {name nf} {DP0 1 XP1a 5 XP2a 5 XP2b 5 XP1b 5 DP1 1} {
        set bw [width pfet 2.5 $nf]
        mos $name sky130_fd_pr__pfet_01v8_lvt 10 2.5 $nf [expr {$x + $bw / 2}] $y3
        set x [expr {$x + $bw}]
    }
    set pair_end $x
    set tl [expr {$ra + 0.18 - 0.505}]
    set tr [expr {$pair_end - 0.18 + 0.505}]
    tapcol n $tl [expr {$y3 - 5}] [expr {$y3 + 5}]
    tapcol n $tr [expr {$y3 - 5}] [expr {$y3 + 5}]
    dummy DP0 $tl
    dummy DP1 $tr
    set ytap3 [expr {$y0 + 20.05}]
    set ntap_end [expr {max($tr + 0.205, $xmt_end - 0.2)}]
    taprow n [expr {$tl - 0.205}] $ntap_end $ytap3
    rect nwell $xrow [expr {$t4 - 8.5}] [expr {$ntap_end + 0.2}] [expr {$ytap3 + 0.5}]
    vwire $tl $ytap3 [expr {$y3 - 4}]
    vwire $tr $ytap3 [expr {$y3 - 4}]
    rect nwell $xrow [expr {$t4 - 8.5}] [expr {$pair_end + 0.71}] [expr {$y3 + 5.5}]
    set ps1 [expr {$y3 - 3.75}]
    set ps2 [expr {$y3 - 1.25}]
    set px1 [expr {$y3 + 1.25}]
    set px2 [expr {$y3 + 3.75}]
    set pinp [expr {$y3 + 6.2}]
    set pinn [expr {$y3 + 7.2}]
    set pvdd [expr {$y3 + 8.2}]
    foreach name {XP1a XP1b} {
        tap_sd $name $ps1 0 2 4
        tap_sd $name $px1 1 3 5
        gate_up $name $pinp
    }
    foreach name {XP2a XP2b} {
        tap_sd $name $ps2 0 2 4
        tap_sd $name $px2 1 3 5
        gate_up $name $pinn
    }
    hwire $pinp $tl [dev_x XP1b]
    hwire $pinn $tl [dev_x XP2b]
    set pair_tl $tl
    foreach xt [list $tl $tr] {
        vwire $xt [expr {$y3 + 4}] $pvdd
        via $xt $pvdd
    }
    hwire $pvdd $tl $c_vdd
    via $c_vdd $pvdd
    vwire $c_vdd $t4r $pvdd
    hwire $px1 $xl0 $c_x1
    via $xl0 $px1
    via $c_x1 $px1
    hwire $px2 $xl1 $c_x2
    via $xl1 $px2
    via $c_x2 $px2

    # degeneration pair beside the tail
    set ydeg [expr {$y0 + 21.9}]
    res XR_s1 sky130_fd_pr__res_high_po_0p69 1 $degen_l 1 112 $ydeg
    res XR_s2 sky130_fd_pr__res_high_po_0p69 1 $degen_l 1 114.4 $ydeg
    set dtop [expr {[lindex $resbox(XR_s1) 3] - 0.24}]
    set dbot [expr {[lindex $resbox(XR_s1) 1] + 0.24}]
    hwire $ps1 [strip XP1a 0] 112.5
    vwire 112.5 $dbot $ps1
    via 112.5 $ps1
    hwire $ps2 [strip XP2a 0] 114.9
    vwire 114.9 $dbot $ps2
    via 114.9 $ps2
    vwire $x_tail $tl4 $dtop
    via $x_tail $dtop
    hwire $dtop 112.5 $x_tail
    via 112.5 $dtop
    via 114.9 $dtop

    # quad: four wells in a column, x1 in the outer two and x2 in the inner two, the order of
    # B and C mirrored between the two wells of a side, so both sides share one centroid
    set width_c [expr {1.2 * $quad_w}]
    set half [expr {$width_c / 2}]
    set tap_half [expr {$quad_w / 2.0}]
    set rows [list 1 $y2 {D B A C D} 2 $y1 {D B A C D} 2 $yq3 {D C A B D} 1 $yq4 {D C A B D}]
    foreach {side cy order} $rows {
        set well {}
        set x $ra
        set i 0
        foreach kind $order {
            set nf [expr {$kind eq "D" ? 1 : $quad_nf}]
            set w [expr {$kind eq "C" ? $width_c : $quad_w}]
            set bw [width pfet $quad_l $nf]
            set name Q$kind$side[format %.0f $cy]$i
            mos $name sky130_fd_pr__pfet_01v8_lvt $w $quad_l $nf [expr {$x + $bw / 2}] $cy
            lappend well $name
            set x [expr {$x + $bw}]
            incr i
        }
        set tl [expr {$ra + 0.18 - 0.505}]
        set tr [expr {$x - 0.18 + 0.505}]
        rect nwell [expr {$ra - 0.71}] [expr {$cy - $half - 1.5}] [expr {$x + 0.71}] [expr {$cy + $half + 1.5}]
        tapcol n $tl [expr {$cy - $tap_half}] [expr {$cy + $half + 1.25}]
        tapcol n $tr [expr {$cy - $tap_half}] [expr {$cy + $half + 1.25}]
        taprow n [expr {$tl - 0.205}] [expr {$tr + 0.205}] [expr {$cy - $half - 1}]
        # a second row over the gates keeps the wells within lu.3; li only, as the gate stubs cross it
        taprow n [expr {$tl - 0.205}] [expr {$tr + 0.205}] [expr {$cy + $half + 1}] 0
        vwire $tl [expr {$cy - $half - 1}] [expr {$cy - $tap_half + 1}]
        vwire $tr [expr {$cy - $half - 1}] [expr {$cy - $tap_half + 1}]
        dummy [lindex $well 0] $tl
        dummy [lindex $well end] $tr
        set yx [expr {$cy - 3}]
        set ygate [expr {$cy + $half + 1.2}]
        via $tl $yx
        via $tr $yx
        foreach name [lrange $well 1 end-1] {
            set kind [string index $name 1]
            tap_sd $name $yx {*}[strips $quad_nf 0]
            if {($kind eq "B") == ($side == 1)} {set drain $cy} else {set drain [expr {$cy + 3}]}
            tap_sd $name $drain {*}[strips $quad_nf 1]
            gate_up $name [expr {$ygate + ($kind eq "A" ? 0 : 1)}]
        }
        # the source track, from the pair's drain on the left to the bleeder on the right
        set xl [expr {$side == 1 ? $xl0 : $xl1}]
        set xc [expr {$side == 1 ? $c_x1 : $c_x2}]
        hwire $yx $xl $xc
        via $xl $yx
        via $xc $yx
        hwire $cy $xrow $c_outp
        via $c_outp $cy
        hwire [expr {$cy + 3}] $xrow $c_outn
        via $c_outn [expr {$cy + 3}]
        hwire $ygate $xrow $c_qb
        via $c_qb $ygate
        hwire [expr {$ygate + 1}] $xrow $c_tap
        via $c_tap [expr {$ygate + 1}]
    }
    vwire $xl0 $px1 [expr {$yq4 - 3}]
    vwire $xl1 $px2 [expr {$yq3 - 3}]
    vwire $c_x1 $k1 [expr {$yq4 - 3}]
    vwire $c_x2 $k2 [expr {$yq3 - 3}]
    vwire $c_qb $lv3 [expr {$yq4 + $half + 1.2}]
    via $c_qb $lv3
    vwire $c_tap $lv2 [expr {$yq4 + $half + 2.2}]
    via $c_tap $lv2

    # loads, heads down: outp, vss, vss, outn
    set yload [expr {$y0 + 30}]
    set lw [expr {($load_nx - 1) * 1.48 + 1.0}]
    res XR_lp sky130_fd_pr__res_high_po_0p69 1 $load_l $load_nx 119 $yload
    res XR_ln sky130_fd_pr__res_high_po_0p69 1 $load_l $load_nx [expr {119 + $lw + 1.4}] $yload
    set hp [head XR_lp left bottom]
    set hv1 [head XR_lp right bottom]
    set hv2 [head XR_ln left bottom]
    set hn [head XR_ln right bottom]
    set yo [expr {$yload + 0.5}]
    set yn [expr {$yload + 1.1}]
    set yv [expr {$yload + 1.7}]
    rect metal1 [lindex $hv1 0] [expr {$yload + 0.055}] [lindex $hv2 0] [expr {$yload + 2.105}]
    hwire $yo $c_outp [lindex $hp 0]
    via [lindex $hp 0] $yo
    via $c_outp $yo
    vwire $c_outp $yo $yq4
    hwire $yn $c_outn [lindex $hn 0]
    via [lindex $hn 0] $yn
    via $c_outn $yn
    vwire $c_outn $yn [expr {$yq4 + 3}]
    set xv [expr {([lindex $hv1 0] + [lindex $hv2 0]) / 2}]
    via $c_vss $yv
    vwire $c_vss $lv5 $yv

    # load end dummies on the vss track
    set dr0 [resdummy DR0 sky130_fd_pr__res_high_po_0p69 1 $load_l [expr {119 - 1.48}] $yload]
    set dr1 [resdummy DR1 sky130_fd_pr__res_high_po_0p69 1 $load_l [expr {119 + 2 * $lw + 1.88}] $yload]
    hwire $yv $c_vss $dr1
    foreach x [list $xv $dr0 $dr1] {via $x $yv}

    # substrate tap between degeneration and loads
    tapcol p 116.1 $ydeg [lindex $resbox(XR_s1) 3]
    via 116.1 $yv

    # ports
    foreach {name layer x y} [list \
        inp metal2 $pair_tl $pinp inn metal2 $pair_tl $pinn \
        vc metal1 [dev_x XFA] [expr {$vcbar - 0.17}] vcm metal1 [dev_x XFR] [expr {$vcmbar - 0.17}] \
        ibias metal1 [dev_x XMB] [expr {$ibar - 0.17}] \
        outp metal1 $c_outp [expr {$y2 + 1.5}] outn metal1 $c_outn [expr {$y2 + 1.5}] \
        vdd metal1 $c_vdd [expr {$y3}] vss metal1 [expr {$xrow + 2}] $ytap] {
        box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $name FreeSans 0.1 0 0 0 c $layer
        port make
    }
}

proc dev_x {name} {
    global dev
    lindex $dev($name) 0
}
