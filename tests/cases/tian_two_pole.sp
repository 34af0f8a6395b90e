two-pole loop with a known return ratio, probed by Tian's method
* reference copy: the source senses a test node, so -v(z) is the return ratio
g1 x 0 zz 0 1m
ro1 x 0 1meg
co1 x 0 10p
rl1 x 0 1meg
rs1 x z 100k
cz1 z 0 20p
vzz zz 0 dc 0 ac 1

* probed copy, loaded on both sides of the probe
g2 x2 0 z2 0 1m
ro2 x2 0 1meg
co2 x2 0 10p
vprobe y2 x2 dc 0 ac 1
iprobe 0 x2 dc 0 ac 0
rl2 y2 0 1meg
rs2 y2 z2 100k
cz2 z2 0 20p

.control
set num_threads=1
ac dec 20 10 1e8
let reference = -v(z)
wrdata tian_reference.txt reference
wrdata tian_voltage.txt v(x2)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1e8
wrdata tian_current.txt i(vprobe)
.endc
.end
