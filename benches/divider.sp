nosval divider: taps over the 16 trim codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../spice/nosval_divider.spice

* supplies
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvref vref_s 0 1.2
rvref vref_s vref 100

* code k from k*10 us, 2 ns edges
vtrim0 trim0_s 0 pulse(0 {vdd} 10u 2n 2n 9.998u 20u)
vtrim1 trim1_s 0 pulse(0 {vdd} 20u 2n 2n 19.998u 40u)
vtrim2 trim2_s 0 pulse(0 {vdd} 40u 2n 2n 39.998u 80u)
vtrim3 trim3_s 0 pulse(0 {vdd} 80u 2n 2n 79.998u 160u)
rtrim0 trim0_s trim0 100
rtrim1 trim1_s trim1 100
rtrim2 trim2_s trim2 100
rtrim3 trim3_s trim3 100

* power-down from 165 us
vpwrdn pwrdn_s 0 pwl(0 0 165u 0 165.002u {vdd})
rpwrdn pwrdn_s pwrdn 100

xdiv vref vcmtap vtgt trim3 trim2 trim1 trim0 pwrdn vdd 0 nosval_divider

* loads: op-amp input gate on vtgt, buffer gate on vcmtap
xgtgt tail_t vtgt tail_t 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgcm tail_c vcmtap tail_c 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail_t tail_t 0 0.2
vtail_c tail_c 0 0.2

.control
set num_threads=1
tran 20n 200u 0 50n

meas tran vcm_tap find v(vcmtap) at=155u
meas tran ivref find i(vvref) at=155u
let ivref_ua = -ivref*1e6
meas tran foot find v(xdiv.string_foot) at=155u
meas tran vref_on find v(vref) at=155u
let switch_pct = 100*foot/vref_on
meas tran ivref_off find i(vvref) at=199u
meas tran vtgt_off find v(vtgt) at=199u
let ivref_off_na = -ivref_off*1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let at = ($k + 1)*10u - 200n
  meas tran vtgt_code$k find v(vtgt) at=$&at
end

* adjacent steps
let lsb_mv_min = 1e9
let lsb_mv_max = -1e9
set previous = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let step = (vtgt_code$k - vtgt_code$previous)*1e3
  if step < lsb_mv_min
    let lsb_mv_min = step
  end
  if step > lsb_mv_max
    let lsb_mv_max = step
  end
  set previous = $k
end

echo
echo "vcm_tap = $&vcm_tap"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = vtgt_code$k
  echo "vtgt_code$k = $&value"
end
echo "lsb_mv_min = $&lsb_mv_min"
echo "lsb_mv_max = $&lsb_mv_max"
echo "ivref_ua = $&ivref_ua"
echo "switch_pct = $&switch_pct"
echo "ivref_off_na = $&ivref_off_na"
echo "vtgt_off = $&vtgt_off"
.endc
.end
