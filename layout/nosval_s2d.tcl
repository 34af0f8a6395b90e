source [file join [file dirname [file normalize [info script]]] nosval_opamp_p.tcl]

proc draw_nosval_s2d {} {
    set first [draw::opamp x1 0 0]
    set second [draw::opamp x2 96 0]

    # 100k units, each ratio common-centroid about the middle unit
    set units {dummy {outn ra_1} {vin rin_1} {rin_2 rin_1} {sum2 rb_1} {sum1 outn}
        {outp rb_1} {rin_2 rin_3} {sum1 rin_3} {sum2 ra_1} dummy}
    set lines [draw::array r 40 38.6 100 $units \
        {vss vin rin_2 sum1 outn sum2 outp} {outn rin_1 rin_3 ra_1 rb_1}]
    dict for {side nets} $lines {
        dict for {net line} $nets {
            lassign $line x low high
            draw::column $x $low $high
        }
    }
    set left [dict get $lines left]

    # links over the op-amps
    set top 33.0
    set y 33.8
    foreach {net points} [list \
        vcm [list [list [dict get $first inp] $top] [list [dict get $second inp] $top]] \
        sum1 [list [list [dict get $first inn] $top] [lrange [dict get $left sum1] 0 1]] \
        outn [list [list [dict get $first out] $top] [lrange [dict get $left outn] 0 1] \
            [lrange [dict get $lines right outn] 0 1]] \
        sum2 [list [list [dict get $second inn] $top] [lrange [dict get $left sum2] 0 1]] \
        outp [list [list [dict get $second out] $top] [lrange [dict get $left outp] 0 1]] \
        vss [list [list [dict get $first vss] $top] [lrange [dict get $left vss] 0 1]]] {
        draw::bus $y $points
        dict set band $net $y
        set y [expr {$y + 0.6}]
    }

    lassign [dict get $left vin] x low
    draw::pin vin metal3 $x $low
    draw::pin vcm metal2 [dict get $first inp] [dict get $band vcm]
    draw::pin outp metal2 [dict get $second out] [dict get $band outp]
    draw::pin outn metal2 [dict get $first out] [dict get $band outn]
    draw::pin vdd metal1 50 32.3
    draw::pin vss metal1 50 0.6
    draw::pin ibias1 metal3 [dict get $first ibias] $top
    draw::pin ibias2 metal3 [dict get $second ibias] $top
}
