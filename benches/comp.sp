nosval comp: 100 mV peak at 1 kHz for 10 ms, then 250 and 400 mV for 7 and 11 ms, each run from a preset hold state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
.param vdd=1.8 vref=1.2 trst=1 cvcm=20p
* reset held for the whole run, so the flops keep 1000 at 5 us steps
.include benches/fixture.spice
.include benches/modes_off.spice

* The first run starts with CH charged above the highest gain that 100 mV needs at any corner and
* seed (VC 1.56 V at fast, seed 8), so it settles by attack. The second starts from the preset of
* benches/preset.spice, above the 250 mV state of every seed, and its step
* to 400 mV is an attack too. A loop at the loop-gain limit would start at most 8 % high on either
* run, inside 0.85 of the 0.8 dB margin, so it would pass the crest check on any plateau; the
* lengths are what the slowest seeds need (at slow, seed 5 still settling at 400 mV after 8 ms).
.param h0=1.078 vc0=1.6 amp=0.1 step=0
.ic v(xagc.h)={h0} v(xagc.vc)={vc0}

vvdd vdd 0 {vdd}
vsig1 vcm s1 sin(0 {amp} 1k 0)
vsig2 s1 s2 sin(0 {step} 1k 7m)
rsource s2 vin 10k

* gear up to 5 us, as in the main bench, and the KLU solver, which is faster here than sparse
.option method=gear klu

.control
set num_threads=1
tran 10u 10m 0 5u
wrdata comp_100.txt v(vout) v(vcm)
wrdata register_100.txt v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)

* a preset of its own for 250 mV: the step from the 100 mV state took a quarter of the run's time
alterparam amp=0.25
alterparam step=0.15
alterparam vc0=0.89
reset
tran 10u 18m 0 5u
wrdata comp_250.txt v(vout) v(vcm)
wrdata register_250.txt v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)
.endc
.end
