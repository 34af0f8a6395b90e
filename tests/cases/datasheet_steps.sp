datasheet test: power-up, then 200, 350 and 150 mV peak at 1 kHz
vvdd vdd 0 pwl(0 0 100u 1.8)
vsig1 vcm s1 sin(0 200m 1k 0)
vsig2 s1 s2 SIN(0 0.15 1000 30m)
vsig3 s2 s3 sin(0 -200m 1e3 60e-3)
rsource s3 vin 10k
.end
