nosval main: power-up, then 180, 300 and 180 mV peak at 1 kHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
.param vdd=1.8 vref=1.2 trst=200u cvcm=20p
.include benches/fixture.spice
.include benches/modes_off.spice

* supply ramp
vvdd vdd 0 pwl(0 0 100u {vdd})

* input steps on zero crossings: 180 mV, +120 mV at 40 ms, -120 mV at 70 ms
vsig1 vcm s1 sin(0 0.18 1k 0)
vsig2 s1 s2 sin(0 0.12 1k 40m)
vsig3 s2 s3 sin(0 -0.12 1k 70m)
rsource s3 vin 10k

* gear up to 5 us: it held the register's reset code and ran faster than the trapezoidal rule at 2 us;
* KLU solves the same steps faster than sparse
.option method=gear klu

.control
set num_threads=1
tran 10u 180m 0 5u uic
wrdata main.txt v(vout) v(vcm)
wrdata register.txt v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)
.endc
.end
