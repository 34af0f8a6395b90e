* every block of the macro, leaf cells last
.include spice/nosval_agc.spice
.include spice/nosval_s2d.spice
.include spice/nosval_d2s.spice
.include spice/nosval_det.spice
.include spice/nosval_diff.spice
.include spice/nosval_opamp_p.spice
.include spice/nosval_opamp_n.spice
.include spice/nosval_bias.spice
.include spice/nosval_divider.spice
.include spice/nosval_vga.spice
.include build/nosval_trim_reg.spice
