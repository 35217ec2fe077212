* Bias trim law
.include /tmp/models/tt.spice
.include ../design/bias.sp

.param vdd=1.8
.param slot=15u
* power up over 10 us, so the run never depends on the operating point
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* count through the codes, one slot each after 20 us of settling
vtrim0 trim0 0 pulse(0 {vdd} {20u+slot} 50n 50n {slot-50n} {2*slot})
vtrim1 trim1 0 pulse(0 {vdd} {20u+2*slot} 50n 50n {2*slot-50n} {4*slot})
vtrim2 trim2 0 pulse(0 {vdd} {20u+4*slot} 50n 50n {4*slot-50n} {8*slot})
vtrim3 trim3 0 pulse(0 {vdd} {20u+8*slot} 50n 50n {8*slot-50n} {16*slot})
Xbias vdd 0 trim0 trim1 trim2 trim3 irail igm iout bias

* load every output with five bdpair-size nfet diodes, as in its receiver
vrail irail railload 0
vgm igm gmload 0
vout iout outload 0
Xrailload railload railload 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9
Xgmload gmload gmload 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9
Xoutload outload outload 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9

.control
set num_threads=1
tran 20n 260u
echo "bias_trim: sweeping codes 0 to 15"

* average irail over the last 3 us of each slot
let code = 0
let current = vector(16)
let failed = 0
while code < 16
  let t_end = 20u + (code + 1) * 15u
  let t_start = t_end - 3u
  let irail_avg = 0
  meas tran irail_avg avg i(vrail) from=$&t_start to=$&t_end
  if irail_avg < 1u
    let failed = 1
  end
  let current[code] = irail_avg * 1e6
  let value = current[code]
  echo "irail_ua_code$&code = $&value"
  let code = code + 1
end

* print each step up from a code, and the largest
let code = 0
let step_max = 0
while code < 15
  let step = 100 * (current[code + 1] / current[code] - 1)
  echo "step_pct_from$&code = $&step"
  if step > step_max
    let step_max = step
  end
  let code = code + 1
end
if failed > 0
  echo "bias_trim: a code carried under 1 uA"
  let step_max = 1000
end
echo "step_max_pct = $&step_max"

* relate the ends to the nominal, the geometric mean of codes 7 and 8
let nominal = sqrt(current[7] * current[8])
let rel0 = current[0] / nominal
let rel7 = current[7] / nominal
let rel8 = current[8] / nominal
let rel15 = current[15] / nominal
echo "code0_rel = $&rel0"
echo "code7_rel = $&rel7"
echo "code8_rel = $&rel8"
echo "code15_rel = $&rel15"

* take the supply current at code 8
meas tran supply avg i(vsupply) from=137u to=140u
meas tran load_rail avg i(vrail) from=137u to=140u
meas tran load_gm avg i(vgm) from=137u to=140u
meas tran load_out avg i(vout) from=137u to=140u
let supply_ua = -supply * 1e6
let bias_ua = supply_ua - (load_rail + load_gm + load_out) * 1e6
echo "supply_ua = $&supply_ua"
echo "bias_own_ua = $&bias_ua"
.endc
.end
