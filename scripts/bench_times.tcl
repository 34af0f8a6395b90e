#!/usr/bin/env tclsh
# time of each bench in a sign-off run folder, from the files of its runs: each run folder counts
# from its command file to the newest file below it; runs are single-threaded ngspice, so on an
# unloaded core this is their CPU time

proc newest {folder} {
    set latest 0
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            set latest [expr {max($latest, [newest $path])}]
        } else {
            set latest [expr {max($latest, [file mtime $path])}]
        }
    }
    return $latest
}

if {[llength $argv] != 1} {
    puts stderr "usage: bench_times.tcl RUN_FOLDER"
    exit 2
}
set spec [file join [lindex $argv 0] spec]
if {![file isdirectory $spec]} {
    puts stderr "bench_times: $spec is not a folder"
    exit 1
}

puts "| Bench | Runs | Seconds |"
puts "|---|---|---|"
foreach bench [lsort [glob -nocomplain -tails -type d -directory $spec *]] {
    set runs 0
    set seconds 0
    foreach run [glob -nocomplain -type d -directory [file join $spec $bench] *] {
        set commands [glob -nocomplain -directory $run *.cmd]
        if {[llength $commands] == 0} {
            puts stderr "bench_times: $run holds no command file"
            exit 1
        }
        set start [tcl::mathfunc::min {*}[lmap path $commands {file mtime $path}]]
        incr seconds [expr {[newest $run] - $start}]
        incr runs
    }
    puts "| $bench | $runs | $seconds |"
}
