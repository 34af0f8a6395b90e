nosval vga path: gain against vc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/nosval_opamp_p.spice
.include spice/nosval_s2d.spice
.include spice/nosval_vga.spice
.include spice/nosval_d2s.spice
.param vdd=1.8 vref=1.2

* supplies, vga on its own rail to read its current
vdd vdd 0 {vdd}
vddv vddv 0 {vdd}

* bias currents through kit mirrors
iref vdd nref 1u
xmn0 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 ib1 nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 ib2 nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3 ib3 nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 pref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 ibv pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm through 10k
vcmsrc vcmsrc 0 {vref/2}
rcm vcmsrc vcm 10k
ccm vcm 0 100p

* input and control through 10k
vsig vsig 0 dc {vref/2} ac 1
rsig vsig vin 10k
vcsrc vcsrc 0 dc 0.9
rvc vcsrc vc 10k

* path under test, vout loaded with 5 pf
xs2d vin vcm inp inn vdd 0 ib1 ib2 nosval_s2d
xvga inp inn vc outp outn vcm vddv 0 ibv nosval_vga
xd2s outp outn vcm vout vdd 0 ib3 nosval_d2s
cload vout 0 5p

.control
set num_threads=1
set gprev = -1
set vprev = 0
set railmin = 100
set gainlow = 0
set gainhigh = 0
set v125 = 0
set v167 = 0
set v25 = 0
set v5 = 0
set s5 = 0
set idd = 0
foreach v 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75 1.8
  alter vcsrc dc = $v
  op
  let inow = -i(vddv)*1e6
  if abs($v - 0.9) < 1e-6
    set idd = "$&inow"
  end
  ac lin 1 1k 1k
  let g = mag(v(vout))/mag(v(vin))
  let gp = $gprev
  let vp = $vprev
  if g < $railmin
    set railmin = "$&g"
  end
  if abs($v - 0.3) < 1e-6
    set gainlow = "$&g"
  end
  if abs($v - 1.5) < 1e-6
    set gainhigh = "$&g"
  end
  if (gp < 1.25) & (g >= 1.25)
    let x = vp + (1.25 - gp)*($v - vp)/(g - gp)
    set v125 = "$&x"
  end
  if (gp < 1.67) & (g >= 1.67)
    let x = vp + (1.67 - gp)*($v - vp)/(g - gp)
    set v167 = "$&x"
  end
  if (gp < 2.5) & (g >= 2.5)
    let x = vp + (2.5 - gp)*($v - vp)/(g - gp)
    set v25 = "$&x"
  end
  if (gp < 5) & (g >= 5)
    let x = vp + (5 - gp)*($v - vp)/(g - gp)
    let sl = (g - gp)/($v - vp)
    set v5 = "$&x"
    set s5 = "$&sl"
  end
  echo "vc $v gain $&g"
  set gprev = "$&g"
  set vprev = $v
  destroy all
end
let secant = 0.83/($v25 - $v167)
echo "gain_min = $gainlow"
echo "gain_max = $gainhigh"
echo "gain_rail_min = $railmin"
echo "vc_at_g1p25 = $v125"
echo "vc_at_g5 = $v5"
echo "g_secant = $&secant"
echo "g_at_g5 = $s5"
echo "vga_idd_ua = $idd"
.endc
.end
