#!/usr/bin/env tclsh
# Each test file runs in its own tclsh, and its tcltest summary line is read back.
# A file that dies or prints no summary counts as one failure.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}

foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] -encoding utf-8 $path 2>@1} output]
    puts $output
    if {[regexp -line "^[string map {. \\.} $name]:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total file_passed file_skipped file_failed]} {
        incr passed $file_passed
        incr failed [expr {$file_failed + $file_skipped}]
        foreach line [split $output \n] {
            if {[regexp {^==== (\S+) .* FAILED$} $line -> test]} {
                lappend misses "$name $test"
            }
        }
        if {$file_skipped > 0} {
            lappend misses "$name: $file_skipped skipped"
        }
        if {$total == 0} {
            incr failed
            lappend misses "$name: no tests ran"
        }
    } else {
        incr failed
        lappend misses "$name: no summary (exit status $status)"
    }
}

if {$passed + $failed == 0} {
    incr failed
    lappend misses "no test files in $here"
}
foreach miss $misses {
    puts "miss: $miss"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
