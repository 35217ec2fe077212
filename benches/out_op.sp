* Output stage bias and two-tone
.include ../design/diff.sp
.include ../design/bias.sp
.include ../design/rail.sp
.include ../design/out.sp

.param tone=0

vdd vdd 0 {vdd}
vsupply vdd vdd_out 0

* Bias and rails at code 8
* The real blocks give VL, VGP and iout their corner levels, so the stand-in
* and the headroom figures move with the corner.
Xbias vdd 0 0 0 0 vdd irail igm iout ishift bias
Xrail vdd 0 vl vgp irail ishift rail
Xgm_load igm igm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5
+ ad=0.725 as=0.725 pd=7.9 ps=7.9

* Stand in for the biquad outputs
* two tones of 5 uA peak into the p half
isignal_p1 0 y_p dc 0 sin(0 {tone} 2.8meg)
isignal_p2 0 y_p dc 0 sin(0 {tone} 3.2meg)
Xy_p vl 0 vgp y_p y_p bdpair n=8
Xcopy_p1 vl 0 vgp y_p source_p bdpair n=4
Xcopy_p2 vl 0 vgp y_p source_p bdpair n=4
vin_p source_p inp 0
Xy_n vl 0 vgp y_n y_n bdpair n=8
Xcopy_n1 vl 0 vgp y_n source_n bdpair n=4
Xcopy_n2 vl 0 vgp y_n source_n bdpair n=4
vin_n source_n inn 0

Xdut vdd_out 0 vl inp inn outp outn iout out

.options reltol=1e-5 abstol=1e-13

.control
  set num_threads=1
  save all @m.xdut.xboost_load_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xboost_load_n.msky130_fd_pr__pfet_01v8[vdsat]

  * Average the idle levels after 10 us
  tran 10n 13u 10u
  let load_sat_p = @m.xdut.xboost_load_p.msky130_fd_pr__pfet_01v8[vdsat]
  let load_sat_n = @m.xdut.xboost_load_n.msky130_fd_pr__pfet_01v8[vdsat]
  meas tran input_p avg v(inp) from=10u to=13u
  meas tran input_n avg v(inn) from=10u to=13u
  meas tran load_p avg v(outp) from=10u to=13u
  meas tran load_n avg v(outn) from=10u to=13u
  meas tran current_in avg i(vin_p) from=10u to=13u
  meas tran supply_avg avg i(vsupply) from=10u to=13u
  meas tran rail avg v(vl) from=10u to=13u
  meas tran supply_level avg v(vdd) from=10u to=13u
  meas tran booster_p avg v(xdut.cg_gate_p) from=10u to=13u
  meas tran booster_n avg v(xdut.cg_gate_n) from=10u to=13u
  meas tran saturation_p avg load_sat_p from=10u to=13u
  meas tran saturation_n avg load_sat_n from=10u to=13u
  let margin = (rail - 0.1 - max(input_p, input_n))*1e3
  let supply = supply_avg*1e6
  let input_ua = current_in*1e6

  * Booster load headroom over its own saturation voltage
  let booster_v = max(booster_p, booster_n)
  let below_vdd = (supply_level - booster_v)*1e3
  let headroom_p = supply_level - booster_p - saturation_p
  let headroom_n = supply_level - booster_n - saturation_n
  let headroom = min(headroom_p, headroom_n)*1e3
  set margin_text = $&margin
  set input_level_text = $&input_p
  set load_p_text = $&load_p
  set load_n_text = $&load_n
  set supply_text = $&supply
  set input_ua_text = $&input_ua
  set rail_text = $&rail
  set booster_text = $&booster_v
  set below_text = $&below_vdd
  set headroom_text = $&headroom
  destroy all

  * Record 5 us of two tones after 10 us
  alterparam tone = 5u
  reset
  tran 1n 15u 10u 1n
  linearize v(outp) i(vin_p)

  * Drop the closing sample and the mean
  * The record spans whole periods of every tone, so the last sample repeats the first.
  let last = length(time) - 2
  let t = time[0,$&last]
  let output = v(outp)[0,$&last]
  let output = output - mean(output)
  let input = i(vin_p)[0,$&last]
  let input = input - mean(input)
  let out_re = vector(4)
  let out_im = vector(4)
  let in_re = vector(4)
  let in_im = vector(4)
  let index = 0
  foreach f 2.4e6 2.8e6 3.2e6 3.6e6
    let out_re[index] = mean(output*cos(2*pi*$f*t))
    let out_im[index] = mean(output*sin(2*pi*$f*t))
    let in_re[index] = mean(input*cos(2*pi*$f*t))
    let in_im[index] = mean(input*sin(2*pi*$f*t))
    let index = index + 1
  end
  let out_mag = sqrt(out_re^2 + out_im^2)
  let in_mag = sqrt(in_re^2 + in_im^2)
  let im3_out = max(20*log10(out_mag[0]/out_mag[1]), 20*log10(out_mag[3]/out_mag[2]))
  let im3_in = max(20*log10(in_mag[0]/in_mag[1]), 20*log10(in_mag[3]/in_mag[2]))

  * Remove the products that the stand-in puts into the input current
  let gain_re_low = (out_re[1]*in_re[1] + out_im[1]*in_im[1])/in_mag[1]^2
  let gain_im_low = (out_im[1]*in_re[1] - out_re[1]*in_im[1])/in_mag[1]^2
  let gain_re_high = (out_re[2]*in_re[2] + out_im[2]*in_im[2])/in_mag[2]^2
  let gain_im_high = (out_im[2]*in_re[2] - out_re[2]*in_im[2])/in_mag[2]^2
  let own_re_low = out_re[0] - (gain_re_low*in_re[0] - gain_im_low*in_im[0])
  let own_im_low = out_im[0] - (gain_re_low*in_im[0] + gain_im_low*in_re[0])
  let own_re_high = out_re[3] - (gain_re_high*in_re[3] - gain_im_high*in_im[3])
  let own_im_high = out_im[3] - (gain_re_high*in_im[3] + gain_im_high*in_re[3])
  let own_low = 20*log10(sqrt(own_re_low^2 + own_im_low^2)/out_mag[1])
  let own_high = 20*log10(sqrt(own_re_high^2 + own_im_high^2)/out_mag[2])
  let im3_block = max(own_low, own_high)
  let tone_ua = 2*in_mag[1]*1e6
  set im3_text = $&im3_block
  set im3_out_text = $&im3_out
  set im3_in_text = $&im3_in
  set tone_text = $&tone_ua

  echo "vl_v = $rail_text"
  echo "margin_mv = $margin_text"
  echo "input_v = $input_level_text"
  echo "input_dc_ua = $input_ua_text"
  echo "load_p_v = $load_p_text"
  echo "load_n_v = $load_n_text"
  echo "supply_ua = $supply_text"
  echo "booster_v = $booster_text"
  echo "booster_below_vdd_mv = $below_text"
  echo "booster_headroom_mv = $headroom_text"
  echo "tone_ua = $tone_text"
  echo "im3_dbc = $im3_text"
  echo "im3_load_dbc = $im3_out_text"
  echo "im3_source_dbc = $im3_in_text"
.endc

.end
