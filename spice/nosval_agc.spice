.subckt nosval_agc vdd vss vin vout vcm vref ibias trim_d3 trim_d2 trim_d1 trim_d0 trim_ld rst_n pwrdn gain_hold

* bias and references
xbias ibias isnk_s2d1 isnk_s2d2 isnk_d2s isnk_vcm isrc_det isrc_hold isrc_inv isrc_vga isrc_rel isrc_wake pwrdn vdd vss nosval_bias
xdivider vref vcmtap vtgt trim3 trim2 trim1 trim0 pwrdn vdd vss nosval_divider
xvcm vcmtap vcm vcm vdd vss isnk_vcm nosval_opamp_p

* modes: the hold state line
xmode pwrdn gain_hold isrc_wake freeze vdd vss nosval_mode

* trim register, gate netlist from synthesis
xtrim trim_ld rst_n trim_d3 trim_d2 trim_d1 trim_d0 trim3 trim2 trim1 trim0 vdd vss nosval_trim_reg

* signal path
xs2d vin vcm s2dp s2dn vdd vss isnk_s2d1 isnk_s2d2 nosval_s2d
xvga s2dp s2dn vc vgap vgan vcm vdd vss isrc_vga nosval_vga
xd2s vgap vgan vcm vout vdd vss isnk_d2s nosval_d2s

* control loop: the hold capacitor sits between h and vc
xdet vout h vc hbuf freeze vdd vss isrc_det isrc_rel nosval_det
xdiff h vtgt vc hbuf pwrdn vdd vss isrc_hold isrc_inv nosval_diff

* wire estimates
cw_vc vc vss 20f
cw_vtgt vtgt vss 10f
cw_vout vout vss 20f
.ends nosval_agc
