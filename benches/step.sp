nosval step: power-up at 180 mV peak, then 300 mV peak from 20 ms
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
.param vdd=1.8 vref=1.2 trst=200u cvcm=20p
.include benches/fixture.spice
.include benches/modes_off.spice

vvdd vdd 0 pwl(0 0 100u {vdd})
vsig1 vcm s1 sin(0 0.18 1k 0)
vsig2 s1 s2 sin(0 0.12 1k 20m)
rsource s2 vin 10k

* gear up to 5 us, as in the main bench, and the KLU solver, which is faster here than sparse
.option method=gear klu

.control
set num_threads=1
tran 10u 32m 0 5u uic
wrdata step.txt v(vout) v(vcm)
wrdata register.txt v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)
.endc
.end
