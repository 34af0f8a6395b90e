source [file join [file dirname [file normalize [info script]]] nosval_opamp_p.tcl]

# units of one string: alternate ends so the string folds back and forth
proc string_units {nodes} {
    set units {}
    for {set k 0} {$k < [llength $nodes] - 1} {incr k} {
        set here [lindex $nodes $k]
        set next [lindex $nodes [expr {$k + 1}]]
        lappend units [expr {$k % 2 ? [list $next $here] : [list $here $next]}]
    }
    return $units
}

proc draw_nosval_d2s {} {
    set amp [draw::opamp x1 0 0]

    # 300k units: both sides mirrored about the middle, ratios common-centroid
    set strings [dict create \
        G [string_units {pos rg_1 rg_2 rg_3 rg_4 rg_5 rg_6 rg_7 rg_8 rg_9 vcm}] \
        F [string_units {neg rf_1 rf_2 rf_3 rf_4 rf_5 rf_6 rf_7 rf_8 rf_9 out}] \
        P [string_units {inp rp_1 pos}] \
        N [string_units {inn rn_1 neg}]]
    set units [list dummy]
    foreach group {G F G F G F G F G F P N N P F G F G F G F G F G} {
        set list [dict get $strings $group]
        lappend units [lindex $list 0]
        dict set strings $group [lrange $list 1 end]
    }
    lappend units dummy
    set lines [draw::array r 183.6 1.0 299 $units \
        {vss inp pos inn neg vcm out rg_2 rg_4 rg_6 rg_8 rf_2 rf_4 rf_6 rf_8} \
        {rp_1 rn_1 rg_1 rg_3 rg_5 rg_7 rg_9 rf_1 rf_3 rf_5 rf_7 rf_9}]
    dict for {side nets} $lines {
        dict for {net line} $nets {
            lassign $line x low high
            draw::column $x $low $high
        }
    }
    set left [dict get $lines left]

    # links over the op-amp
    set top 33.0
    set y 33.8
    foreach {net pin} {pos inp neg inn out out vss vss} {
        draw::bus $y [list [list [dict get $amp $pin] $top] [lrange [dict get $left $net] 0 1]]
        dict set band $net $y
        set y [expr {$y + 0.6}]
    }

    foreach name {inp inn vcm} {
        lassign [dict get $left $name] x low high
        draw::pin $name metal3 $x $high
    }
    draw::pin out metal2 [dict get $amp out] [dict get $band out]
    draw::pin vdd metal1 50 32.3
    draw::pin vss metal1 50 0.6
    draw::pin ibias metal3 [dict get $amp ibias] $top
}
