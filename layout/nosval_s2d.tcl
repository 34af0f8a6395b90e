source [file join [file dirname [file normalize [info script]]] nosval_opamp_p.tcl]

proc draw_nosval_s2d {} {
    set first [draw::opamp x1 0 0]
    set second [draw::opamp x2 170 0]

    # 200k units, each ratio common-centroid about the middle of the array
    set units {dummy {stage1 rn_1} {rp_2 rp_1} {stage1 ra_1} {sum2 rb_1} {vin rin_1} {sum1 rfb_1}
        {rn_2 rn_3} {rp_4 rp_3} {ra_2 ra_3} {rb_2 rb_3} {rn_4 rn_5} {outp rp_5}
        {outn rm_1} {vcm rq_1} {vcm rm_1} {outp rq_1} {outn rn_5} {rp_4 rp_5}
        {stage2 rb_3} {sum2 ra_3} {rn_4 rn_3} {rp_2 rp_3} {stage1 rfb_1} {sum1 rin_1}
        {rb_2 rb_1} {ra_2 ra_1} {rn_2 rn_1} {stage2 rp_1} dummy}
    set lines [draw::array r 40 38.6 200 $units \
        {vss stage1 rp_2 sum2 vin sum1 rn_2 rp_4 ra_2 rb_2 rn_4 outp outn vcm stage2} \
        {rn_1 rp_1 ra_1 rb_1 rin_1 rfb_1 rn_3 rp_3 ra_3 rb_3 rn_5 rp_5 rm_1 rq_1}]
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
        vcm [list [list [dict get $first inp] $top] [list [dict get $second inp] $top] \
            [lrange [dict get $left vcm] 0 1]] \
        sum1 [list [list [dict get $first inn] $top] [lrange [dict get $left sum1] 0 1]] \
        stage1 [list [list [dict get $first out] $top] [lrange [dict get $left stage1] 0 1]] \
        sum2 [list [list [dict get $second inn] $top] [lrange [dict get $left sum2] 0 1]] \
        stage2 [list [list [dict get $second out] $top] [lrange [dict get $left stage2] 0 1]] \
        vss [list [list [dict get $first vss] $top] [lrange [dict get $left vss] 0 1]]] {
        draw::bus $y $points
        dict set band $net $y
        set y [expr {$y + 0.6}]
    }

    lassign [dict get $left vin] x low
    draw::pin vin metal3 $x $low
    draw::pin vcm metal2 [dict get $first inp] [dict get $band vcm]
    foreach name {outp outn} {
        lassign [dict get $left $name] x low
        draw::pin $name metal3 $x $low
    }
    draw::pin vdd metal1 50 32.3
    draw::pin vss metal1 50 0.6
    draw::pin ibias1 metal3 [dict get $first ibias] $top
    draw::pin ibias2 metal3 [dict get $second ibias] $top
}
