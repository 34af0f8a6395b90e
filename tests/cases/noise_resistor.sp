noise of two 100k resistors: 2.879 uV rms from 1 Hz to 10 kHz at 27 C
vsig in 0 dc 0 ac 1
r1 in out 100k
r2 out 0 100k
.temp 27
.control
set num_threads=1
noise v(out) vsig dec 10 1 10k
setplot noise2
let vout_uvrms = 1e6 * onoise_total
echo "vout_uvrms = $&vout_uvrms"
.endc
.end
