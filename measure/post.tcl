# figures of the transient benches, from the capture each deck writes
# usage: tclsh measure/post.tcl BENCH [FOLDER]

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. trim tester.tcl]

namespace eval post {
    variable period 1e-3

    # VC at path gains 1.25 and 5, the vga bench's vc_at_g1p25 and vc_at_g5 at each corner
    variable vc_window {tt {0.511 1.334} slow {0.571 1.304} fast {0.498 1.405}}

    # with a DC input the detector conducts the sink current all the time, so VOUT sits a few
    # millivolts above H, and H within (VC - VTGT)/60 of VTGT: under 15 mV over the VC window
    variable vout_window_mv 20
}

proc post::capture {folder bench} {
    lassign [measure::read_wrdata [file join $folder $bench.txt] 2] times vout vcm
    return [list $times [measure::difference $vout $vcm]]
}

proc post::error_pct {peak} {
    return [tester::error_pct [expr {1e3 * $peak}]]
}

# each bench returns its figures as "name = value" lines
proc post::print {name value} {
    variable lines
    lappend lines [format "%s = %.6g" $name $value]
}

proc post::run {bench folder} {
    variable lines {}
    $bench $folder
    return [join $lines \n]
}

# settled peak over the three cycles before stop
proc post::settled {times values stop} {
    variable period
    return [tester::settled_peak $times $values $period $stop 3]
}

proc post::settling {times values start stop} {
    variable period
    set peaks [tester::cycle_peaks $times $values $period $start $stop]
    set final [settled $times $values $stop]
    return [expr {1e3 * [measure::settle_time $peaks $start $final 0.1]}]
}

proc post::main {folder} {
    lassign [capture $folder main] times values
    set low [settled $times $values 40e-3]
    set high [settled $times $values 70e-3]
    set back [settled $times $values 180e-3]
    print peak_180_mv [expr {1e3 * $low}]
    print peak_300_mv [expr {1e3 * $high}]
    print peak_180_after_mv [expr {1e3 * $back}]
    set worst 0.0
    foreach peak [list $low $high $back] {
        set worst [expr {max($worst, [error_pct $peak])}]
    }
    print amp_err_pct $worst
    print attack_ms [settling $times $values 40e-3 70e-3]
    print release_ms [settling $times $values 70e-3 180e-3]
}

proc post::regulate {folder} {
    lassign [capture $folder regulate] times values
    set peak [settled $times $values [lindex $times end]]
    print peak_mv [expr {1e3 * $peak}]
    print amp_err_pct [error_pct $peak]
    print sense_edges [sense_edges $folder]
}

# crossings of half the supply by the detector's drive sense over the whole run
proc post::sense_edges {folder} {
    lassign [measure::read_wrdata [file join $folder sense.txt] 2] times sense supply
    set levels [lmap value $supply {expr {$value / 2.0}}]
    return [llength [measure::crossings $times $sense $levels]]
}

proc post::comp {folder} {
    lassign [capture $folder comp] times values
    set peaks {}
    foreach {input stop} {100 14e-3 250 24e-3 400 37e-3} {
        set peak [settled $times $values $stop]
        print peak_${input}_mv [expr {1e3 * $peak}]
        lappend peaks $peak
    }
    set sorted [lsort -real $peaks]
    print spread_db [expr {20.0 * log10([lindex $sorted end] / [lindex $sorted 0])}]
}

proc post::step {folder} {
    lassign [capture $folder step] times values
    print peak_300_mv [expr {1e3 * [settled $times $values 32e-3]}]
    print attack_ms [settling $times $values 20e-3 32e-3]
}

proc post::startup {folder} {
    lassign [capture $folder startup] times values
    print peak_mv [expr {1e3 * [settled $times $values 15e-3]}]
    print settle_ms [settling $times $values 0 15e-3]
}

proc post::thd {folder} {
    variable period
    lassign [capture $folder thd] times values
    print thd_pct [measure::thd $times $values [expr {1.0 / $period}] [lindex $times end] 4 9]
}

# settled peak and trough at each input and front-end offset, in plateau order; the
# amplitude is half the peak-to-peak and its change is taken from the zero offset, in % of 500 mV
proc post::offset {folder} {
    lassign [capture $folder offset] times values
    set inverted [lmap value $values {expr {-$value}}]
    set stop 0.0
    set worst 0.0
    foreach input {100 250} plateau {12e-3 8e-3} {
        set amplitudes {}
        foreach offset {-20 0 20} {
            set stop [expr {$stop + $plateau}]
            set peak [settled $times $values $stop]
            set trough [settled $times $inverted $stop]
            set name ${input}_[offset_name $offset]
            print peak_${name}_mv [expr {1e3 * $peak}]
            print trough_${name}_mv [expr {1e3 * $trough}]
            set amplitude [expr {500.0 * ($peak + $trough)}]
            print amp_${name}_mv $amplitude
            dict set amplitudes $offset $amplitude
        }
        set centre [dict get $amplitudes 0]
        foreach offset {-20 20} {
            set change [expr {100.0 * ([dict get $amplitudes $offset] - $centre) / 500.0}]
            print amp_change_${input}_[offset_name $offset]_pct $change
            if {abs($change) > abs($worst)} {
                set worst $change
            }
        }
    }
    print amp_change_worst_pct $worst
}

proc post::offset_name {offset} {
    if {$offset < 0} {
        return m[expr {-$offset}]
    }
    if {$offset > 0} {
        return p$offset
    }
    return 0
}

# the .noise operating point must be a regulating state, else the run is void
proc post::noise_state {figures corner} {
    variable vc_window
    variable vout_window_mv
    if {![dict exists $vc_window $corner]} {
        error "no VC window for corner '$corner'"
    }
    lassign [dict get $vc_window $corner] low high
    set vout [measure::figure $figures op_vout_v]
    set vtgt [measure::figure $figures op_vtgt_v]
    set vc [measure::figure $figures op_vc_v]
    set distance [expr {1e3 * ($vout - $vtgt)}]
    if {abs($distance) > $vout_window_mv} {
        error [format "VOUT %.4f V is %.1f mV from VTGT %.4f V, beyond %g mV: not a regulating state" \
            $vout $distance $vtgt $vout_window_mv]
    }
    if {$vc < $low || $vc > $high} {
        error [format "VC %.4f V lies outside %g to %g V, its span for gains 1.25 to 5 at %s: not a regulating state" \
            $vc $low $high $corner]
    }
    return [list $distance $vc]
}

# output noise by block and its largest devices, after the operating point is checked
proc post::noise {folder} {
    global env
    if {![info exists env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set"
    }
    set figures [measure::read_figures [file join $folder run.log]]
    lassign [noise_state $figures $env(SIGNOFF_CORNER)] distance vc
    print op_vout_from_vtgt_mv $distance
    noise_contributions [file join $folder noise_devices.txt]
}

proc post::noise_contributions {path} {
    variable lines
    lassign [measure::noise_sources $path] total sources
    set flicker 0.0
    foreach block [measure::noise_blocks $sources] {
        lassign $block name rms block_flicker
        set flicker [expr {$flicker + $block_flicker ** 2}]
        if {$rms < 1e-3 * $total} {
            continue
        }
        print block_${name}_uvrms [expr {1e6 * $rms}]
        print block_${name}_flicker_pct [format %.2f [expr {100.0 * ($block_flicker / $rms) ** 2}]]
    }
    print flicker_pct [format %.2f [expr {100.0 * $flicker / $total ** 2}]]
    set rank 0
    foreach device [lrange [measure::noise_devices $sources] 0 4] {
        lassign $device name rms
        incr rank
        lappend lines [format "contributor %d: %s %.1f uV rms, %.1f %% of the power" \
            $rank [device_label $name] [expr {1e6 * $rms}] [expr {100.0 * ($rms / $total) ** 2}]]
    }
}

# m.xagc.xs2d.x19.msky130_fd_pr__nfet_01v8 reads xs2d.x19 (nfet_01v8)
proc post::device_label {device} {
    set parts [split $device .]
    set kind [lindex $parts 0]
    if {$kind eq "m"} {
        set model [regsub {^msky130_fd_pr__} [lindex $parts end] ""]
        set parts [lrange $parts 1 end-1]
    } else {
        set model resistor
        set parts [lrange $parts 1 end]
        if {[llength $parts] == 0} {
            return "$device (resistor)"
        }
    }
    if {[lindex $parts 0] eq "xagc"} {
        set parts [lrange $parts 1 end]
    }
    return "[join $parts .] ($model)"
}

# loop gain from the amplitude's response to a 2 % input step
proc post::loop {folder} {
    lassign [capture $folder loop] times values
    set before [settled $times $values 20e-3]
    set after [settled $times $values 40e-3]
    set ratio [expr {$after / $before}]
    if {$ratio <= 1.0} {
        error "output fell after the input rose: $before to $after"
    }
    print peak_100_mv [expr {1e3 * $before}]
    print gain_100mv [expr {log(1.02) / log($ratio) - 1.0}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set bench [lindex $argv 0]
    if {[llength $argv] > 1} {
        set folder [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "no run folder: give one or set SIGNOFF_DIR"
        exit 2
    }
    if {[info commands post::$bench] eq ""} {
        puts stderr "unknown bench $bench"
        exit 2
    }
    if {[catch {post::run post::$bench $folder} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
    puts $message
}
