nosval noise: output noise from .noise while regulating a DC input, at an operating point that the post script checks
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/blocks.spice
* the reset stays asserted, so code 1000 holds through the transient that finds the operating point
.param vdd=1.8 vref=1.2 trst=1 cvcm=20p
.include benches/fixture.spice
.include benches/modes_off.spice

* The hold capacitor starts charged a little above the gain of the DC state (VC 0.88 to 0.92 V at
* tt, slow and fast), so the transient that gives each analysis its operating point settles by attack.
.param h0=1.078 vc0=0.96
.ic v(xagc.h)={h0} v(xagc.vc)={vc0}

vvdd vdd 0 {vdd}
* a DC input regulates like a peak and gives the loop its operating point
vsig s1 vcm dc 0.2 ac 1
rsource s1 vin 10k

.control
set num_threads=1
* KLU breaks .noise
option sparse

* Under the sparse solver the operating point of .noise failed gmin and source stepping at fast,
* and the default 10 us transient fallback left VOUT near the rail. Each noise run therefore takes
* its operating point from 2 ms of transient from the preset, and the same transient, run here
* and saved, gives the state that the post script checks.
tran 10u 2m 0 10u uic
wrdata settle.txt v(vout) v(vcm)
wrdata register.txt v(vdd) v(xagc.trim3) v(xagc.trim2) v(xagc.trim1) v(xagc.trim0)
meas tran op_vout_v find v(vout) at=2m
meas tran op_vcm_v find v(vcm) at=2m
meas tran op_vtgt_v find v(xagc.vtgt) at=2m
meas tran op_vc_v find v(xagc.vc) at=2m
meas tran op_h_v find v(xagc.h) at=2m
optran 0 0 0 10u 2m 0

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
