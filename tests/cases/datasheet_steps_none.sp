datasheet test: no sine
v1 a 0 1
.end
