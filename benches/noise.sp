nosval noise: output noise from .noise while regulating a DC input, at an operating point that the post script checks
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
* the reset stays asserted, so code 1000 holds through the transient that finds the operating point
.param vdd=1.8 vref=1.2 trst=1 cvcm=20p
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
* under the sparse solver the operating point of .noise failed gmin and source stepping at fast,
* and the default 10 us transient fallback left VOUT near the rail. Every analysis therefore
* takes its operating point from 5 ms of transient, by which the loop has settled at every corner,
* and op below reads the same state as each noise run.
optran 0 0 0 10u 5m 0

* operating point
op
let vout_dc = v(vout)
let vcm_dc = v(vcm)
let vtgt_dc = v(xagc.vtgt)
let vc_dc = v(xagc.vc)
let h_dc = v(xagc.h)
echo "op_vout_v = $&vout_dc"
echo "op_vcm_v = $&vcm_dc"
echo "op_vtgt_v = $&vtgt_dc"
echo "op_vc_v = $&vc_dc"
echo "op_h_v = $&h_dc"

* 1 Hz to 10 kHz with each device's share; onoise_total is already the rms voltage
noise v(vout) vsig dec 10 1 10k 1
let vout_uvrms = 1e6 * onoise_total
echo "vout_uvrms = $&vout_uvrms"
print all > noise_devices.txt
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum

* ECG and EMG bands
noise v(vout) vsig dec 10 0.5 150
let ecg_uvrms = 1e6 * onoise_total
echo "ecg_uvrms = $&ecg_uvrms"
noise v(vout) vsig dec 10 20 500
let emg_uvrms = 1e6 * onoise_total
echo "emg_uvrms = $&emg_uvrms"
.endc
.end
