#!/usr/bin/env tclsh
# usage: tclsh model/bench.tcl model|agree|trimmodel, from signoff
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval bench {
    variable input 0.25
    variable untrimmed 8
    variable sweep {{1.71 0} {1.71 70} {1.89 0} {1.89 70}}

    # model_agreement's bound, % of the transistors' amplitude
    variable agreement_bound 2.0
}

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return -code error "model: $name is not set"
    }
    return $::env($name)
}

proc bench::corner_condition {} {
    return [list [environment SIGNOFF_VDD] [environment SIGNOFF_TEMP]]
}

# parameters at the corner's supply and temperature, and the compiled model
proc bench::corner_model {folder} {
    set parameters [lindex [model::characterise $folder [list [corner_condition]] signoff "" ""] 0]
    model::report $parameters
    return [list $parameters [model::compile $folder]]
}

# release after the step down, with the sink and leakage at this temperature
proc bench::model {folder} {
    lassign [corner_model $folder] parameters osdi
    set release [model::release [file join $folder release] $osdi $parameters]
    foreach name {release_ms peak_300_mv peak_180_mv} {
        model::print $name [dict get $release $name]
    }
    model::print i_rel_pa [expr {1e12*[dict get $parameters i_rel]}]
    model::print crest_error_mv [dict get $parameters crest_error]
}

# settled amplitude at 250 mV and code 1000, model against transistors; the transistors' capture
# must agree within a tenth of the row's margin
proc bench::agree {folder} {
    variable input
    variable untrimmed
    variable agreement_bound
    lassign [corner_model $folder] parameters osdi
    set modelled [model::amplitude [file join $folder settle] $osdi $parameters $untrimmed $input]
    set simulated [trim::measure_code [file join $folder transistors] {-signoff 1} $untrimmed]
    set difference [expr {100.0*abs($modelled - $simulated)/$simulated}]
    set tolerance [expr {[trim::tenth_margin $difference $agreement_bound max]*$simulated/100.0}]
    set widest [trim::settle_check $trim::captures $tolerance "a tenth of model_agreement's margin"]
    puts stderr [format "transistor capture agrees within %.3f mV (%.3f mV allowed)" $widest $tolerance]
    model::print model_amp_mv $modelled
    model::print transistor_amp_mv $simulated
    model::print amp_diff_pct $difference
}

proc bench::trim_amplitude {folder osdi parameters code} {
    variable input
    return [model::amplitude $folder $osdi $parameters $code $input]
}

# trim on the model at 1.8 V and 27 C, then the worst error over supply and temperature
proc bench::trimmodel {folder} {
    variable input
    variable untrimmed
    variable sweep
    set conditions [linsert $sweep 0 {1.8 27}]
    set all [model::characterise $folder $conditions signoff "" ""]
    set osdi [model::compile $folder]

    set nominal [lindex $all 0]
    model::report $nominal
    set result [tester::search [list bench::trim_amplitude [file join $folder trim] $osdi $nominal]]
    set code [dict get $result code]

    set amplitudes {}
    foreach condition $sweep parameters [lrange $all 1 end] {
        set amplitude [model::amplitude [file join $folder check] $osdi $parameters $code $input]
        puts stderr [format "vdd %s V temp %s C amplitude %.2f mV" {*}$condition $amplitude]
        lappend amplitudes $amplitude
    }
    set untrimmed_amplitude [model::amplitude [file join $folder untrimmed] $osdi $nominal $untrimmed $input]
    model::print amp_err_pct [trim::worst_error_pct $amplitudes]
    model::print untrimmed_err_pct [tester::error_pct $untrimmed_amplitude]
    puts "code = $code"
}

if {[catch {
    set name [lindex $argv 0]
    if {[info commands bench::$name] eq "" || $name in {environment corner_condition corner_model trim_amplitude}} {
        return -code error "model: unknown bench '$name'"
    }
    bench::$name [file normalize [bench::environment SIGNOFF_DIR]]
} message]} {
    puts stderr $message
    exit 1
}
