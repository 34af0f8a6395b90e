* The cells of bench irel
* nosval_bias
.subckt nosval_bias a
.ends nosval_bias

* nosval_opamp_n
.subckt nosval_opamp_n a
.ends nosval_opamp_n
