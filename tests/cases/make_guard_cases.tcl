#!/usr/bin/env tclsh
# writes the settling and register cases: tclsh tests/cases/make_guard_cases.tcl

set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]
set period 1e-3

# a sine around VCM whose peak follows the procedure crest, 40 samples a period, as wrdata writes
# v(vout) and v(vcm); inverted follows the benches' vcm - sin inputs, crests at 0.75 ms
proc capture_case {name length crest {inverted 0}} {
    global folder pi period
    set channel [open [file join $folder $name] w]
    set count [expr {int(round($length/$period*40))}]
    set sign [expr {$inverted ? -1.0 : 1.0}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index*$period/40}]
        set vout [expr {0.6 + $sign*[$crest $time]*sin(2*$pi*$time/$period)}]
        puts $channel [format "%.7g %.7g %.7g %.7g" $time $vout $time 0.6]
    }
    close $channel
}

# v(vdd) and trim3 to trim0 every 0.25 ms; levels is a list of {from b3 b2 b1 b0}
proc register_case {name length vdd levels} {
    global folder
    set channel [open [file join $folder $name] w]
    set count [expr {int(round($length/0.25e-3))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index*0.25e-3}]
        foreach level $levels {
            if {$time >= [lindex $level 0]} {
                set bits [lrange $level 1 end]
            }
        }
        set fields [list [format %.6g $time] [format %.6g $vdd]]
        foreach bit $bits {
            lappend fields [format %.6g $time] [format %.6g [expr {$bit*$vdd}]]
        }
        puts $channel [join $fields]
    }
    close $channel
}

# startup still rising at the release rate, 25 % low at 15 ms (the output rises about 4.6 mV/ms at
# 250 mV); against its own last peaks it settled at 5.8 ms, against 500 mV it never does
proc startup_rising {time} {
    return [expr {0.375 + 4.6*($time - 15e-3)}]
}
capture_case settling_startup_rising.txt 22e-3 startup_rising 1

# an attack that decays with a 7.9 ms time constant from 200 mV above 500 mV: it enters the 10 %
# band 11 ms after the step, and its last crests still fall by 2 % over two cycles
proc attack_slow {time} {
    if {$time < 20e-3} {
        return 0.505
    }
    return [expr {0.5 + 0.2*exp(-($time - 20e-3)/7.9e-3)}]
}
capture_case settling_attack_slow.txt 32e-3 attack_slow 1

# the 100 mV run of comp at the loop-gain limit: it settles towards 440 mV with a 16 ms time
# constant from 10 % above it and reads 6 % high at its capture, so a 1.28 dB compression (440,
# 500 and 510 mV) reads 0.79 dB
proc comp_unsettled {time} {
    return [expr {0.44*(1.0 + 0.1*exp(-$time/16e-3))}]
}
capture_case settling_comp_100_unsettled.txt 10e-3 comp_unsettled 1

# register flips without an edge: 1000 to 0000 at 25 ms (a step run at slow), and the loaded
# 0011 to 1011 as the mode timer switches 0.26 ms after power-down ends
register_case register_reset_flip.txt 32e-3 1.71 {{0 1 0 0 0} {25e-3 0 0 0 0}}
register_case register_loaded_flip.txt 60e-3 1.8 {{0 0 0 1 1} {56.26e-3 1 0 1 1}}

# hold_drift after a 3 ms lead at the loop-gain limit: the reference is about 6 mV high and still
# falls with a 10 ms time constant when HOLD rises at 9 ms, and the held output then rises by
# leakage towards 2 % above the settled 509 mV, which the high reference hides
proc hold_reference {time} {
    set settled 0.509
    set held [expr {$settled + 0.006*exp(-6e-3/10e-3)}]
    if {$time >= 9e-3} {
        return [expr {$held + (1.02*$settled - $held)*($time - 9e-3)/3e-3}]
    }
    return [expr {$settled + 0.006*exp(-($time - 3e-3)/10e-3)}]
}
capture_case settling_hold_reference.txt 12e-3 hold_reference
