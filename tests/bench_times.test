package require tcltest
namespace import ::tcltest::*

# scratch folders outside the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] nosval_tests_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set script [file join [file dirname [file dirname [file normalize [info script]]]] scripts bench_times.tcl]

proc run_folder {name layout} {
    set top [makeDirectory $name]
    foreach {path mtime} $layout {
        set full [file join $top $path]
        file mkdir [file dirname $full]
        close [open $full w]
        file mtime $full $mtime
    }
    return $top
}

test times-known {two runs of 5 s and 7 s read as 12 s, a nested file counting} -body {
    set top [run_folder times_known {
        spec/comp/tt/run.log.cmd 1000 spec/comp/tt/post.log 1005
        spec/comp/slow/command.log.cmd 2000 spec/comp/slow/deep/capture.txt 2007
    }]
    set out [exec tclsh $script $top]
    removeDirectory times_known
    lindex [split $out \n] 2
} -result {| comp | 2 | 12 |}

test times-missing {a folder with no spec fails} -body {
    exec tclsh $script [file join [temporaryDirectory] no_such_run]
} -returnCodes error -match glob -result {*is not a folder*}

test times-no-command {a run folder without a command file fails} -body {
    set top [run_folder times_bare {spec/comp/tt/run.log 1000}]
    catch {exec tclsh $script $top} message
    removeDirectory times_bare
    set message
} -match glob -result {*holds no command file*}

cleanupTests
file delete -force $scratch
