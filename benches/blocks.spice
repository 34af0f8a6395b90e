* every block of the macro
.include benches/parents.spice
* nosval_opamp_p is left to the sign-off's cells. Its file also defines nosval_opamp_p_core, which
* is no cell, so a copy here would define the core a second time.
.include spice/nosval_opamp_n.spice
.include spice/nosval_bias.spice
.include spice/nosval_divider.spice
.include spice/nosval_vga.spice
.include spice/nosval_s2d.spice
.include spice/nosval_d2s.spice
.include build/nosval_trim_reg.spice
