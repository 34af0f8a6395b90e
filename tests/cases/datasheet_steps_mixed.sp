datasheet test: sources of two frequencies cannot be added as peaks
vsig1 vcm s1 sin(0 0.18 1k 0)
vsig2 s1 s2 sin(0 0.12 2k 40m)
.end
