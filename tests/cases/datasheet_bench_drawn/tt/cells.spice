* The cells of bench vga
* nosval_vga, extracted by Magic
.subckt nosval_vga a b
.ends nosval_vga
