* Output stage AC and noise
.include ../design/diff.sp
.include ../design/bias.sp
.include ../design/rail.sp
.include ../design/out.sp

vdd vdd 0 {vdd}

* Bias and rails at code 8
* The real blocks give VL, VGP and iout their corner levels.
Xbias vdd 0 0 0 0 vdd irail igm iout ishift bias
Xrail vdd 0 vl vgp irail ishift rail
Xgm_load igm igm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5
+ ad=0.725 as=0.725 pd=7.9 ps=7.9

* Stand in for the biquad outputs
* a current into a Y diode, copied by two output pairs per half
isignal_p 0 y_p dc 0 ac 1
Xy_p vl 0 vgp y_p y_p bdpair n=8
Xcopy_p1 vl 0 vgp y_p source_p bdpair n=4
Xcopy_p2 vl 0 vgp y_p source_p bdpair n=4
vin_p source_p inp 0
isignal_n 0 y_n dc 0 ac 0
Xy_n vl 0 vgp y_n y_n bdpair n=8
Xcopy_n1 vl 0 vgp y_n source_n bdpair n=4
Xcopy_n2 vl 0 vgp y_n source_n bdpair n=4
vin_n source_n inn 0

Xdut vdd 0 vl inp inn outp outn iout out

* Copy the stand-in into a fixed node
* Its noise is subtracted, so the figure holds the block's own noise only.
Xy_quiet vl 0 vgp y_quiet y_quiet bdpair n=8
Xcopy_quiet1 vl 0 vgp y_quiet source_quiet bdpair n=4
Xcopy_quiet2 vl 0 vgp y_quiet source_quiet bdpair n=4
vquiet source_quiet 0 dc 0.7
hquiet sense_quiet 0 vquiet 1

* Copy the load resistor
* It turns the load voltage into the load current at every corner.
vload_copy load_copy 0 dc 1
Xload_copy load_copy 0 0 sky130_fd_pr__res_high_po w=0.35 l=9.1

.control
  set num_threads=1

  * Hold the quiet copy at the input level
  op
  let input_level = v(inp)
  alter vquiet dc = $&input_level
  let load_ohm = 1/abs(i(vload_copy))
  set load_text = $&load_ohm

  * Measure gain and input impedance at 3 MHz
  ac lin 1 3meg 3meg
  let zt = v(outp)/i(vin_p)
  let gain_value = abs(zt)/$load_text
  let gain_phase = 180/pi*cph(zt)
  let zin = abs(v(inp)/i(vin_p))
  set gain_text = $&gain_value
  set phase_text = $&gain_phase
  set zin_text = $&zin
  let zt_mag = abs(zt)
  set zt_text = $&zt_mag

  * Refer the output noise to the input current
  noise v(outp) isignal_p lin 1 3meg 3meg
  let total_pa = onoise_spectrum/$zt_text*1e12
  set total_text = $&total_pa
  destroy all
  noise v(sense_quiet) isignal_p lin 1 3meg 3meg
  let source_pa = onoise_spectrum*1e12
  let block_pa = sqrt($total_text^2 - source_pa^2)
  set source_text = $&source_pa
  set block_text = $&block_pa

  echo "gain = $gain_text"
  echo "gain_phase_deg = $phase_text"
  echo "zin_ohm = $zin_text"
  echo "noise_pa = $block_text"
  echo "noise_total_pa = $total_text"
  echo "noise_source_pa = $source_text"
  echo "load_ohm = $load_text"
.endc

.end
