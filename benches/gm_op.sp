* Transconductor bias and two-tone
.include ../design/diff.sp
.include ../design/gm.sp

.param mixer_cm=0.3
* VL and VGP held at their typical levels, as chain_op prints them
.param vl_level=1.002 vgp_level=0.243
.param tone=0

vdd vdd 0 {vdd}
vsupply vdd vdd_gm 0
vvl vl 0 {vl_level}
vvgp vgp 0 {vgp_level}

* Stand in for the bias block
iref bias_gate 0 10u
Xbias_diode bias_gate bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4
+ ad=2.32 as=2.32 pd=18.32 ps=18.32
Xbias_out ibias bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4
+ ad=2.32 as=2.32 pd=18.32 ps=18.32

* Drive from the mixer, 1 kOhm per side
* two tones of 50 mV peak differential each
vmix_p1 mix_p1 0 dc {mixer_cm} sin({mixer_cm} {tone/2} 2.8meg)
vmix_p2 mix_p mix_p1 dc 0 sin(0 {tone/2} 3.2meg)
vmix_n1 mix_n1 0 dc {mixer_cm} sin({mixer_cm} {-tone/2} 2.8meg)
vmix_n2 mix_n mix_n1 dc 0 sin(0 {-tone/2} 3.2meg)
Xsource_p mix_p inp 0 sky130_fd_pr__res_high_po w=1.41 l=3.1
Xsource_n mix_n inn 0 sky130_fd_pr__res_high_po w=1.41 l=3.1

Xdut vdd_gm 0 inp inn outp outn ibias gm

* Load with the biquad X1 nodes
vout_p outp load_p 0
vout_n outn load_n 0
Xload_p vl 0 vgp load_p load_p bdpair n=20
Xload_n vl 0 vgp load_n load_n bdpair n=20

.options reltol=1e-5 abstol=1e-13

.control
foreach cm 0.3 1.5
  alterparam mixer_cm = $cm
  alterparam tone = 0
  reset
  echo "mixer common mode $cm V, idle"

  * Average the idle currents after 5 us
  tran 10n 8u 5u
  meas tran out_p_avg avg i(vout_p) from=5u to=8u
  meas tran out_n_avg avg i(vout_n) from=5u to=8u
  meas tran supply_avg avg i(vsupply) from=5u to=8u
  let idc_p = out_p_avg*1e6
  let idc_n = out_n_avg*1e6
  let supply = supply_avg*1e6
  set idc_p_text = $&idc_p
  set idc_n_text = $&idc_n
  set supply_text = $&supply
  destroy all

  * Record 5 us of two tones after 6 us
  echo "mixer common mode $cm V, two tones"
  alterparam tone = 0.05
  reset
  tran 1n 11u 6u 1n
  linearize i(vout_p) i(vout_n)

  * Drop the closing sample and the mean
  * The record spans whole periods of every tone, so the last sample repeats the first.
  let last = length(time) - 2
  let t = time[0,$&last]
  let diff = i(vout_p)[0,$&last] - i(vout_n)[0,$&last]
  let diff = diff - mean(diff)
  let amplitude = vector(4)
  let index = 0
  foreach f 2.4e6 2.8e6 3.2e6 3.6e6
    let c = mean(diff*cos(2*pi*$f*t))
    let s = mean(diff*sin(2*pi*$f*t))
    let amplitude[index] = 2*sqrt(c^2 + s^2)
    let index = index + 1
  end
  let im3_low = 20*log10(amplitude[0]/amplitude[1])
  let im3_high = 20*log10(amplitude[3]/amplitude[2])
  let im3 = max(im3_low, im3_high)
  let tone_ua = amplitude[1]*1e6
  set im3_text = $&im3
  set tone_text = $&tone_ua
  destroy all

  if $cm = 0.3
    echo "idc_p_ua = $idc_p_text"
    echo "idc_n_ua = $idc_n_text"
    echo "supply_ua = $supply_text"
    echo "tone_ua = $tone_text"
    echo "im3_dbc = $im3_text"
  else
    echo "idc_p_ua_cm15 = $idc_p_text"
    echo "idc_n_ua_cm15 = $idc_n_text"
    echo "supply_ua_cm15 = $supply_text"
    echo "tone_ua_cm15 = $tone_text"
    echo "im3_dbc_cm15 = $im3_text"
  end
end
.endc

.end
