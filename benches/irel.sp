nosval irel: release sink current out of the hold node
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
rsrc_hold src_hold 0 600k
rsrc_inv src_inv 0 600k
rsrc_vga src_vga 0 600k
rsrc_wake src_wake 0 600k

* detector idle: its input below the hold node, h and vc held as in regulation
vvout vout_s 0 0.5
rvout vout_s vout 10k
vh h_s 0 1.1
rh h_s h 1k
vvc vc_s 0 0.9
rvc vc_s vc 1k
rfreeze freeze 0 100
vhbuf hbuf_s 0 1.1
rhbuf hbuf_s hbuf 10k
xdet vout h vc hbuf freeze vdd 0 isrc_det isrc_rel nosval_det

.control
set num_threads=1
op
let i_rel_pa = -i(vh)*1e12
echo "i_rel_pa = $&i_rel_pa"
.endc
.end
