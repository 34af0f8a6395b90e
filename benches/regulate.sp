nosval regulate: 250 mV peak at 1 kHz, code 1000, from a preset hold state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
.param vdd=1.8 vref=1.2 trst=1 cvcm=20p
* reset held for the whole run, so the flops keep 1000 at 5 us steps
.include benches/fixture.spice
.include benches/modes_off.spice
.include benches/preset.spice

vvdd vdd 0 {vdd}
vsig vcm s1 sin(0 0.25 1k 0)
rsource s1 vin 10k

* gear up to 5 us, as in the main bench, and the KLU solver, which is faster here than sparse
.option method=gear klu

.control
set num_threads=1
tran 10u 12m 0 5u
wrdata regulate.txt v(vout) v(vcm)
wrdata sense.txt v(xagc.xdet.sense) v(vdd)
wrdata register.txt v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)
.endc
.end
