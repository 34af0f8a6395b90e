# figures of the transient benches, from the capture each deck writes
# usage: tclsh measure/post.tcl BENCH [FOLDER]

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. trim tester.tcl]

namespace eval post {
    variable period 1e-3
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
