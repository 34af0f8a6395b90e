.subckt nosval_bias a
.ends nosval_bias
