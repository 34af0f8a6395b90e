nosval noise: output noise from .noise while regulating a DC input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
.param vdd=1.8 vref=1.2 trst=20u cvcm=20p
.include benches/fixture.spice
.include benches/modes_off.spice

vvdd vdd 0 {vdd}
* a DC input regulates like a peak and gives the loop its operating point
vsig s1 vcm dc 0.2 ac 1
rsource s1 vin 10k

.control
set num_threads=1
* KLU breaks .noise
option sparse
op
noise v(vout) vsig dec 10 1 10k
setplot noise2
* onoise_total is already the rms voltage
let vout_uvrms = 1e6 * onoise_total
echo "vout_uvrms = $&vout_uvrms"
.endc
.end
