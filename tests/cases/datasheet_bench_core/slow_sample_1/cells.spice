* The cells of bench main
* nosval_bias
.subckt nosval_bias a
.ends nosval_bias
