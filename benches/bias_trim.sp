* Bias trim law
.include ../design/diff.sp
.include ../design/bias.sp
.include ../design/rail.sp

.param slot=15u
* power up over 10 us, so the run never depends on the operating point
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* count through the codes, one slot each after 20 us of settling
vtrim0 trim0 0 pulse(0 {vdd} {20u+slot} 500n 500n {slot-500n} {2*slot})
vtrim1 trim1 0 pulse(0 {vdd} {20u+2*slot} 500n 500n {2*slot-500n} {4*slot})
vtrim2 trim2 0 pulse(0 {vdd} {20u+4*slot} 500n 500n {4*slot-500n} {8*slot})
vtrim3 trim3 0 pulse(0 {vdd} {20u+8*slot} 500n 500n {8*slot-500n} {16*slot})
Xbias vdd 0 trim0 trim1 trim2 trim3 irail igm iout ishift bias

* feed the rail, and load igm and iout with five bdpair-size nfet diodes, as in their receivers
vrail irail railpin 0
vshift shiftpin ishift 0
vgm igm gmload 0
vout iout outload 0
Xrail vdd 0 vl vgp railpin shiftpin rail
Xgmload gmload gmload 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9
Xoutload outload outload 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9

* load the rail with 250 units and watch one more, all returning through vcore
Xcore1 vl core vgp x1 x1 bdpair n=50
Xcore2 vl core vgp x2 x2 bdpair n=50
Xcore3 vl core vgp x3 x3 bdpair n=50
Xcore4 vl core vgp x4 x4 bdpair n=50
Xcore5 vl core vgp x5 x5 bdpair n=50
Xunit vl core vgp xunit xunit bdpair n=1
vcore core 0 0

.control
set num_threads=1
save vdd vl vgp xunit vsupply#branch vrail#branch vshift#branch vgm#branch vout#branch vcore#branch
tran 20n 261u
echo "bias_trim: sweeping codes 0 to 15"

* average each figure over the last 3 us of each slot
let code = 0
let current = vector(16)
let gm_current = vector(16)
let well = vector(16)
let gate = vector(16)
let failed = 0
while code < 16
  let t_end = 20u + (code + 1) * 15u
  let t_start = t_end - 3u
  let irail_avg = 0
  let igm_avg = 0
  let vl_avg = 0
  let x_avg = 0
  let vgp_avg = -1
  meas tran irail_avg avg i(vrail) from=$&t_start to=$&t_end
  meas tran igm_avg avg i(vgm) from=$&t_start to=$&t_end
  meas tran vl_avg avg v(vl) from=$&t_start to=$&t_end
  meas tran x_avg avg v(xunit) from=$&t_start to=$&t_end
  meas tran vgp_avg avg v(vgp) from=$&t_start to=$&t_end
  if irail_avg < 1u | igm_avg < 1u | vl_avg < 0.1 | x_avg < 0.1
    let failed = 1
  end
  let current[code] = irail_avg * 1e6
  let gm_current[code] = igm_avg * 1e6
  let well[code] = vl_avg - x_avg
  let gate[code] = vgp_avg
  let value = current[code]
  let bias_v = well[code]
  echo "irail_ua_code$&code = $&value"
  echo "well_bias_v_code$&code = $&bias_v"
  echo "vgp_v_code$&code = $&vgp_avg"
  let code = code + 1
end

* print each step up from a code, and the largest
let code = 0
let step_max = 0
let step_min = 1000
while code < 15
  let step = 100 * (current[code + 1] / current[code] - 1)
  echo "step_pct_from$&code = $&step"
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end
if failed > 0
  echo "bias_trim: a code carried no current"
  let step_max = 1000
end
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"

* relate the law to code 8
let rel0 = current[0] / current[8]
let rel7 = current[7] / current[8]
let rel9 = current[9] / current[8]
let rel15 = current[15] / current[8]
echo "code0_rel = $&rel0"
echo "code7_rel = $&rel7"
echo "code9_rel = $&rel9"
echo "code15_rel = $&rel15"

* check that igm, the well bias and vgp hold at every code
let gm_spread = 100 * (vecmax(gm_current) / vecmin(gm_current) - 1)
let igm8 = gm_current[8]
echo "igm_ua_code8 = $&igm8"
echo "igm_spread_pct = $&gm_spread"
let well_min = vecmin(well)
let well_max = vecmax(well)
let vgp_min = vecmin(gate)
echo "well_bias_min_v = $&well_min"
echo "well_bias_max_v = $&well_max"
echo "vgp_min_v = $&vgp_min"

* take bias and rail current at codes 8 and 15, without the core and the igm and iout loads
foreach code 8 15
  let t_end = 20u + ($code + 1) * 15u
  let t_start = t_end - 3u
  let supply = 0
  let core = 0
  let gm = 0
  let out = 0
  meas tran supply avg i(vsupply) from=$&t_start to=$&t_end
  meas tran core avg i(vcore) from=$&t_start to=$&t_end
  meas tran gm avg i(vgm) from=$&t_start to=$&t_end
  meas tran out avg i(vout) from=$&t_start to=$&t_end
  if core < 1e-4
    echo "bias_trim: the rail carried no core current"
    let supply = 1
  end
  let own_ua = (-supply - core - gm - out) * 1e6
  echo "bias_rail_ua_code$code = $&own_ua"
end
meas tran shift avg i(vshift) from=152u to=155u
let shift_ua = shift * 1e6
echo "ishift_ua = $&shift_ua"
.endc
.end
