nosval comp: 100, 250 and 400 mV peak at 1 kHz for 10, 9 and 8 ms, from a preset hold state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
.param vdd=1.8 vref=1.2 trst=1 cvcm=20p
* reset held for the whole run, so the flops keep 1000 at 5 us steps
.include benches/fixture.spice
.include benches/modes_off.spice
* The hold capacitor starts charged above the highest gain that 100 mV needs at any corner and seed
* (VC 1.56 V at fast, seed 8), so 100 mV settles by attack. Each later plateau is a step up, so it
* settles by attack from the one before. A loop at the loop-gain limit would start at most 8 % high
* at 100 mV, inside 0.85 of the 0.8 dB margin, so it would pass the crest guard on any plateau; the
* lengths are what the slowest seeds need today (slow, seeds 4 and 8).
.param h0=1.09 vc0=1.6
.ic v(xagc.h)={h0} v(xagc.vc)={vc0}

vvdd vdd 0 {vdd}
vsig1 vcm s1 sin(0 0.1 1k 0)
vsig2 s1 s2 sin(0 0.15 1k 10m)
vsig3 s2 s3 sin(0 0.15 1k 19m)
rsource s3 vin 10k

* gear up to 5 us, as in the main bench, and the KLU solver, which is faster here than sparse
.option method=gear klu

.control
set num_threads=1
tran 10u 27m 0 5u
wrdata comp.txt v(vout) v(vcm)
wrdata register.txt v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)
.endc
.end
