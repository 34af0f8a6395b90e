#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] rtl_bench.tcl]

proc simulate {folder top} {
    set rtl [file join $rtlbench::root rtl]
    return [rtlbench::run $folder $top [list [file join $rtl nosval_trim_reg.sv] [file join $rtl $top.sv]]]
}

if {[catch {
    set folder [rtlbench::work_folder]
    set main [rtlbench::read_figures [simulate $folder nosval_trim_reg_tb] failures fail]
    set reset [rtlbench::read_figures [simulate $folder nosval_trim_reg_reset_tb] unknown_after_reset unknown]
} message]} {
    puts stderr $message
    exit 1
}

puts stderr "main bench: [dict get $main checks] checks, reset test: [dict get $reset checks] checks"
puts "failures = [dict get $main failures]"
puts "unknown_after_reset = [dict get $reset unknown_after_reset]"
