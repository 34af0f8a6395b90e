* blocks above the leaf cells; the sign-off tool supplies the leaf cells itself
.include spice/nosval_agc.spice
.include spice/nosval_det.spice
.include spice/nosval_diff.spice
.include spice/nosval_mode.spice
