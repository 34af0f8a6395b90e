package require tcltest
namespace import ::tcltest::*

# scratch folders outside the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] nosval_tests_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root rtl rtl_bench.tcl]
set cases [file join $here cases]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# simulation output
test read-pass {a clean run} -body {
    rtlbench::read_figures [case_text rtl_main_pass.txt] failures fail
} -result {checks 3658 failures 0}

test read-failures {three failed checks, each with its line} -body {
    rtlbench::read_figures [case_text rtl_main_fail.txt] failures fail
} -result {checks 3658 failures 3}

test read-unknown {two unknown bits after reset} -body {
    rtlbench::read_figures [case_text rtl_reset_unknown.txt] unknown_after_reset unknown
} -result {checks 48 unknown_after_reset 2}

test read-other-figure {the reset figure is not taken from the main bench} -body {
    rtlbench::read_figures [case_text rtl_main_pass.txt] unknown_after_reset unknown
} -returnCodes error -match glob -result {*no line 'unknown_after_reset = N'*}

test read-truncated {output cut before the failure count} -body {
    rtlbench::read_figures [case_text rtl_main_truncated.txt] failures fail
} -returnCodes error -match glob -result {*no line 'failures = N'*}

test read-garbled {a count that is not a number} -body {
    rtlbench::read_figures [case_text rtl_main_garbled.txt] failures fail
} -returnCodes error -match glob -result {*failures is 'O', not a count*}

test read-negative {a negative count} -body {
    rtlbench::read_figures [string map {{failures = 0} {failures = -1}} [case_text rtl_main_pass.txt]] failures fail
} -returnCodes error -match glob -result {*failures is '-1', not a count*}

test read-empty {empty output} -body {
    rtlbench::read_figures "" failures fail
} -returnCodes error -match glob -result {*no line 'checks = N'*}

test read-no-checks {a bench that checked nothing} -body {
    rtlbench::read_figures [string map {{checks = 3658} {checks = 0}} [case_text rtl_main_pass.txt]] failures fail
} -returnCodes error -match glob -result {*made no checks*}

test read-twice {a figure printed twice} -body {
    rtlbench::read_figures "[case_text rtl_main_pass.txt]failures = 0\n" failures fail
} -returnCodes error -match glob -result {*failures is printed twice*}

test read-miscount {a count that disagrees with the failure lines} -body {
    rtlbench::read_figures [string map {{failures = 3} {failures = 2}} [case_text rtl_main_fail.txt]] failures fail
} -returnCodes error -match glob -result {*failures is 2 but 3 'fail:' lines*}

# Icarus on small sources
test run-compile-error {a source that does not compile} -setup {
    set folder [makeDirectory rtl_compile]
    set source [makeFile "module broken_tb;\n  initial begin\n    checks = ;\n  end\nendmodule" broken_tb.sv]
} -body {
    rtlbench::run $folder broken_tb [list $source]
} -cleanup {
    removeFile broken_tb.sv
    removeDirectory rtl_compile
} -returnCodes error -match glob -result {rtl: iverilog failed on broken_tb:*}

test run-fatal {a simulation that stops with \$fatal} -setup {
    set folder [makeDirectory rtl_fatal]
    set source [makeFile "module fatal_tb;\n  initial \$fatal(1, \"stopped\");\nendmodule" fatal_tb.sv]
} -body {
    rtlbench::run $folder fatal_tb [list $source]
} -cleanup {
    removeFile fatal_tb.sv
    removeDirectory rtl_fatal
} -returnCodes error -match glob -result {rtl: vvp failed on fatal_tb:*}

test run-output {a small bench's output comes back} -setup {
    set folder [makeDirectory rtl_small]
    set source [makeFile "module small_tb;\n  initial begin\n    \$display(\"checks = 4\");\n    \$display(\"failures = 0\");\n  end\nendmodule" small_tb.sv]
} -body {
    rtlbench::read_figures [rtlbench::run $folder small_tb [list $source]] failures fail
} -cleanup {
    removeFile small_tb.sv
    removeDirectory rtl_small
} -result {checks 4 failures 0}

# whole bench on the register
test bench-script {the bench prints both figures and exits with 0} -setup {
    set folder [makeDirectory rtl_bench]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    exec [info nameofexecutable] [file join $root rtl bench_rtl.tcl] 2>/dev/null
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory rtl_bench
} -result "failures = 0\nunknown_after_reset = 0"

cleanupTests
file delete -force $scratch
