nosval loop: 100 mV peak, then 2 % more from 30 ms
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
.param vdd=1.8 vref=1.2 trst=1 cvcm=20p
* reset held for the whole run, so the flops keep 1000
.include benches/fixture.spice
.include benches/modes_off.spice
* the hold capacitor starts charged for a high gain, so 100 mV settles by attack
.param h0=1.078 vc0=1.6
.ic v(xagc.h)={h0} v(xagc.vc)={vc0}

* The 2 % step moves the output by only 2 %/(1 + T), about 0.3 mV, so a loop gain near 40 moves by
* 4 for 20 uV on a crest. Each capture must agree that closely: the 100 mV plateau takes 30 ms at
* ff with high r and c, 70 c and 1.71 v, where the loop settles with a time constant near 3 ms,
* and the step 20 ms, with steps of up to 2 us, since at 5 us the crests scattered by 30 uV.
* These are the lengths that today's slowest case needs; a loop much nearer the loop-gain limit
* settles too slowly to agree within its smaller margin, and fails the bench.

vvdd vdd 0 {vdd}
vsig1 vcm s1 sin(0 0.1 1k 0)
vsig2 s1 s2 sin(0 0.002 1k 30m)
rsource s2 vin 10k

* gear and the KLU solver, which is faster here than sparse
.option method=gear klu

.control
set num_threads=1
tran 10u 50m 0 2u
wrdata loop.txt v(vout) v(vcm)
wrdata register.txt v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)
.endc
.end
