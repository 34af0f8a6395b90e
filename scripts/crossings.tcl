# tclsh scripts/crossings.tcl NAME
# runs each block's shortest bench and the compression and loop-gain benches at one crossing of the
# ranges; results in build/crossings/NAME.log

set crossings {
    slow_cold          {ss 1.71 0 high}
    fast_low_vdd       {ff 1.71 70 low}
    ss_low_rc          {ss 1.89 70 low}
    ss_low_rc_cold     {ss 1.89 0 low}
    ff_high_rc         {ff 1.71 0 high}
    ff_high_rc_hot     {ff 1.71 70 high}
    ff_high_rc_hot_high_vdd {ff 1.89 70 high}
    fast_cold_low_vdd  {ff 1.71 0 low}
    fast_cold_high_vdd {ff 1.89 0 low}
}
set benches {
    nosval      {irel vga regulate stab comp loop}
    nosval_core {dividerstep vgaspan s2dstab d2sstab}
}
# comp without its mismatch seeds: compression_mismatch is judged at the three corners
set options {comp {--samples 0}}

set name [lindex $argv 0]
if {![dict exists $crossings $name]} {
    puts stderr "crossings: unknown crossing '$name', expected one of [dict keys $crossings]"
    exit 2
}
lassign [dict get $crossings $name] process vdd temp rc

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set folder [file join build crossings]
file mkdir $folder

set log [open [file join $folder $name.log] w]
set status 0
foreach {config names} $benches {
    set path [file join $folder ${config}_$name.toml]
    set channel [open $path w]
    puts $channel "include = \"signoff/$config.toml\"\n"
    puts $channel "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    puts $channel "res = \"$rc\"\ncap = \"$rc\"\nparams = {vref = 1.2}"
    close $channel
    foreach bench $names {
        set extra [expr {[dict exists $options $bench] ? [dict get $options $bench] : {}}]
        if {[catch {exec signoff sim $path $bench --corner $name {*}$extra 2>@1} output]} {
            set status 1
        }
        foreach line [split $output \n] {
            if {[string match "row *" $line] || [string match "$bench *" $line]} {
                puts $log $line
            }
        }
        flush $log
    }
}
close $log
exit $status
