# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/nosval_core.tcl BLOCK
# run from build/layout; writes BLOCK.gds there

set block [lindex $argv end]
set here [file dirname [file normalize [info script]]]
source [file join $here $block.tcl]

# start from an empty cell, a saved one from an earlier run would be drawn over
file delete -force $block.mag
load $block -force
draw_$block
select top cell
units microns
puts "area_um2 $block [expr {[lindex [box size] 0] * [lindex [box size] 1]}]"
save $block
writeall force
gds write $block.gds
quit -noprompt
