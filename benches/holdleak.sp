nosval holdleak: net current into the hold node with the detector in the hold state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/nosval_bias.spice
.include spice/nosval_opamp_n.spice
.include spice/nosval_det.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
ibias 0 ibias 1u
ribias ibias 0 100meg

* the other bias outputs, loaded by resistors at their usual levels
xbias ibias sink1 sink2 sink3 sink4 isrc_det src_hold src_inv src_vga isrc_rel src_wake pwrdn vdd 0 nosval_bias
rpwrdn pwrdn 0 100
rsink1 sink1 vdd 1meg
rsink2 sink2 vdd 1meg
rsink3 sink3 vdd 1meg
rsink4 sink4 vdd 1meg
rsrc_inv src_inv 0 600k
rsrc_vga src_vga 0 600k
rsrc_wake src_wake 0 600k

* hold buffer as in the difference amplifier, following h
xbuf h hbuf hbuf vdd 0 src_hold buf_o1 nosval_opamp_n

* hold state; the detector input at a crest, h and vc held as in regulation
vfreeze freeze_s 0 {vdd}
rfreeze freeze_s freeze 100
vvout vout_s 0 1.1
rvout vout_s vout 10k
vh h_s 0 1.1
rh h_s h 1k
vvc vc_s 0 0.9
rvc vc_s vc 1k
xdet vout h vc hbuf freeze vdd 0 isrc_det isrc_rel nosval_det

* junctions carry gmin, which at 1e-12 alone would add a picoampere on h
.option gmin=1e-15

.control
set num_threads=1
* h over its range in regulation
let worst = 0
foreach level 1.04 1.1 1.19
  alter vh dc=$level
  alter vvout dc=$level
  op
  let leak = 1e12*i(vh)
  echo "h $level V: net current into h $&leak pA"
  if abs(leak) > worst
    let worst = abs(leak)
  end
end
echo "hold_leak_pa = $&worst"
.endc
.end
