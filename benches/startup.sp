nosval startup: supply ramp with 250 mV peak applied, reset held through the ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
.param vdd=1.8 vref=1.2 trst=200u cvcm=20p
.include benches/fixture.spice
.include benches/modes_off.spice

vvdd vdd 0 pwl(0 0 100u {vdd})
vsig vcm s1 sin(0 0.25 1k 0)
rsource s1 vin 10k

* gear up to 5 us, as in the main bench, and the KLU solver, which is faster here than sparse
.option method=gear klu

* 22 ms runs past the startup row's 20 ms bound, so a settling that ends late is still seen

.control
set num_threads=1
tran 10u 22m 0 5u uic
wrdata startup.txt v(vout) v(vcm)
wrdata register.txt v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)
.endc
.end
