nosval thd: regulated output at 250 mV peak, 1 kHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
.param vdd=1.8 vref=1.2 trst=1 cvcm=20p
* reset held for the whole run, so the flops keep 1000 at 5 us steps
.include benches/fixture.spice
.include benches/modes_off.spice
.include benches/preset.spice

* 12 ms, as regulate: the crests agree within 0.01 % at every corner. A loop at the loop-gain limit
* would need about 22 ms to agree within a tenth of the THD margin, and would fail the bench.

vvdd vdd 0 {vdd}
vsig vcm s1 sin(0 0.25 1k 0)
rsource s1 vin 10k

* faster than the sparse solver, same steps
.option klu

.control
set num_threads=1
tran 2u 12m 0 2u
wrdata thd.txt v(vout) v(vcm)
wrdata register.txt v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)
.endc
.end
