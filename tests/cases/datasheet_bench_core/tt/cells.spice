* The cells of bench main
* nosval_vga, extracted by Magic
.subckt nosval_vga a b
.ends nosval_vga

* nosval_bias
.subckt nosval_bias a
.ends nosval_bias
