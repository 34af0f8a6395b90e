* every block of the macro
.include benches/parents.spice
.include spice/nosval_opamp_p.spice
.include spice/nosval_opamp_n.spice
.include spice/nosval_bias.spice
.include spice/nosval_divider.spice
.include spice/nosval_vga.spice
.include spice/nosval_s2d.spice
.include spice/nosval_d2s.spice
.include build/nosval_trim_reg.spice
