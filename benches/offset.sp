nosval offset: 100 and 250 mV peak at 1 kHz with VIN at -20, 0 and +20 mV from VCM, from a preset hold state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
.param vdd=1.8 vref=1.2 trst=1 cvcm=20p
* reset held for the whole run, so the flops keep 1000 at 5 us steps
.include benches/fixture.spice
.include benches/modes_off.spice
* the hold capacitor starts charged for a gain above the first plateau's 6.25, so it settles by attack
.param h0=1.078 vc0=1.7
.ic v(xagc.h)={h0} v(xagc.vc)={vc0}

vvdd vdd 0 {vdd}

* the offset steps from -20 to +20 mV at each amplitude, so every step lowers the gain and settles
* by attack. The attack ends more slowly at 100 mV, so those plateaus last 12 ms against 8 ms.
voffset s0 vcm pwl(0 -20m 12m -20m 12.01m 0 24m 0 24.01m 20m 36m 20m 36.01m -20m 44m -20m 44.01m 0 52m 0 52.01m 20m)
vsig1 s1 s0 sin(0 0.1 1k 0)
vsig2 s2 s1 sin(0 0.15 1k 36m)
rsource s2 vin 10k

.control
set num_threads=1
tran 10u 60m 0 2u
wrdata offset.txt v(vout) v(vcm)
wrdata register.txt v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)
.endc
.end
