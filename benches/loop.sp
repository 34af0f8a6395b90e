nosval loop: 100 mV peak, then 2 % more from 20 ms
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
.param vdd=1.8 vref=1.2 trst=1 cvcm=20p
* reset held for the whole run, so the flops keep 1000 at 5 us steps
.include benches/fixture.spice
.include benches/modes_off.spice
* the hold capacitor starts charged for a high gain, so 100 mV settles by attack
.param h0=1.09 vc0=1.6
.ic v(xagc.h)={h0} v(xagc.vc)={vc0}

vvdd vdd 0 {vdd}
vsig1 vcm s1 sin(0 0.1 1k 0)
vsig2 s1 s2 sin(0 0.002 1k 20m)
rsource s2 vin 10k

* gear up to 5 us, as in the main bench, and the KLU solver, which is faster here than sparse
.option method=gear klu

.control
set num_threads=1
tran 10u 40m 0 5u
wrdata loop.txt v(vout) v(vcm)
.endc
.end
