nosval vga alone: signed gain span against vc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/nosval_vga.spice
.param vdd=1.8 vref=1.2

vdd vdd 0 {vdd}

* 1 ua bias through kit mirrors
iref vdd nref 1u
xmn0 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 pref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 ibv pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm through 10k, held by a mim capacitor
vcmsrc vcmsrc 0 {vref/2}
rcm vcmsrc vcm 10k
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* inputs at the s2d levels, 10k per side
vsp sp 0 dc {vref/2} ac 0.5
vsn sn 0 dc {vref/2} ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k
vcsrc vcsrc 0 dc 0.9
rvc vcsrc vc 10k

xvga inp inn vc outp outn vcm vdd 0 ibv nosval_vga

* d2s inputs, 600k each into its virtual ground
vvg vg 0 {vref/2}
xrp0 outp rp_1 0 sky130_fd_pr__res_high_po w=0.35 l=299
xrp1 rp_1 vg 0 sky130_fd_pr__res_high_po w=0.35 l=299
xrn0 outn rn_1 0 sky130_fd_pr__res_high_po w=0.35 l=299
xrn1 rn_1 vg 0 sky130_fd_pr__res_high_po w=0.35 l=299

.control
set num_threads=1
op
let vtop = v(vdd) - 0.2 + 1e-6
set vtop = "$&vtop"
set glow = 1e9
set ghigh = -1e9
set count = 0
foreach v 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7
  let inside = $v <= $vtop
  if inside
    alter vcsrc dc = $v
    ac lin 1 1k 1k
    let g = real((v(outp) - v(outn))/(v(inp) - v(inn)))
    echo "vc $v gain $&g"
    let lo = $glow
    let hi = $ghigh
    if g < lo
      set glow = "$&g"
    end
    if g > hi
      set ghigh = "$&g"
    end
    let n = $count + 1
    set count = "$&n"
    destroy all
  end
end
let n = $count
if n < 20
  echo "too few points in the sweep"
  quit 1
end
let lo = $glow
let hi = $ghigh
if lo > 0
  let span = hi/lo
else
  let span = 0
end
echo "gain_min = $glow"
echo "gain_max = $ghigh"
echo "span = $&span"
.endc
.end
