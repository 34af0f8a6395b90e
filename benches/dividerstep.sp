nosval divider alone: vtgt step between adjacent trim codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/nosval_divider.spice
.param vdd=1.8 vref=1.2

* supplies
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvref vref_s 0 {vref}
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

* power-down held low
vpwrdn pwrdn_s 0 0
rpwrdn pwrdn_s pwrdn 100

xdiv vref vcmtap vtgt trim3 trim2 trim1 trim0 pwrdn vdd 0 nosval_divider

* loads: the difference amplifier's nmos input on vtgt, the vcm buffer's lvt pmos input on vcmtap
xgtgt tail_t vtgt tail_t 0 sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xgcm tail_c vcmtap tail_c vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
vtail_t tail_t 0 0.4
vtail_c tail_c 0 1.1

.control
set num_threads=1
tran 20n 160u 0 50n

* a reading left at -1 was never measured
let vcm_tap = -1
meas tran vcm_tap find v(vcmtap) at=155u
let missing = vcm_tap lt 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vtgt_code$k = -1
  let at = ($k + 1)*10u - 200n
  meas tran vtgt_code$k find v(vtgt) at=$&at
  if vtgt_code$k lt 0
    let missing = missing + 1
  end
end

* adjacent steps
let lsb_mv_min = 1e9
let lsb_mv_max = -1e9
let step_abs_max = 0
set previous = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let step = (vtgt_code$k - vtgt_code$previous)*1e3
  if step lt lsb_mv_min
    let lsb_mv_min = step
  end
  if step gt lsb_mv_max
    let lsb_mv_max = step
  end
  if abs(step) gt step_abs_max
    let step_abs_max = abs(step)
  end
  set previous = $k
end
let step_max_pct = 100*step_abs_max/500

echo
if missing gt 0
  echo "missing readings: $&missing"
else
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let value = vtgt_code$k
    echo "vtgt_code$k = $&value"
  end
  echo "vcm_tap = $&vcm_tap"
  echo "lsb_mv_min = $&lsb_mv_min"
  echo "lsb_mv_max = $&lsb_mv_max"
  echo "step_max_pct = $&step_max_pct"
end
.endc
.end
