* Transconductor AC and noise
.include ../design/diff.sp
.include ../design/gm.sp

.param mixer_cm=0.3
* VL and VGP held at their typical levels, as chain_op prints them
.param vl_level=1.002 vgp_level=0.243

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
vmix_p mix_p 0 dc {mixer_cm} ac 0.5
vmix_n mix_n 0 dc {mixer_cm} ac 0.5 180
Xsource_p mix_p inp 0 sky130_fd_pr__res_high_po w=1.41 l=3.1
Xsource_n mix_n inn 0 sky130_fd_pr__res_high_po w=1.41 l=3.1

Xdut vdd_gm 0 inp inn outp outn ibias gm

* Load with the biquad X1 nodes
* vtest drives an output for the output conductance
vtest_p outp test_p dc 0 ac 0
vtest_n outn test_n dc 0 ac 0
vout_p test_p load_p 0
vout_n test_n load_n 0
Xload_p vl 0 vgp load_p load_p bdpair n=20
Xload_n vl 0 vgp load_n load_n bdpair n=20

* Sense i(outp) - i(outn) as a voltage, 1 V per A
hsense_p sense_mid 0 vout_p 1
hsense_n sense sense_mid vout_n -1

.control
foreach cm 0.3 1.5
  alterparam mixer_cm = $cm
  reset
  echo "mixer common mode $cm V"

  * Measure transconductance and flatness
  ac dec 50 10k 100meg
  let gm_diff = mag(v(sense))
  let gm_db = db(gm_diff)
  meas ac gm_3m find gm_diff at=3meg
  meas ac gm_db_max max gm_db from=1meg to=10meg
  meas ac gm_db_min min gm_db from=1meg to=10meg
  let corner_level = gm_3m/sqrt(2)
  meas ac f_hp when gm_diff=$&corner_level cross=1
  let gm_us = gm_3m*1e6
  let flat_db = gm_db_max - gm_db_min
  let hp_khz = f_hp/1e3
  set gm_text = $&gm_us
  set flat_text = $&flat_db
  set hp_text = $&hp_khz

  * Measure the output conductance, real part
  alter vmix_p acmag=0
  alter vmix_n acmag=0
  alter vtest_p acmag=1
  ac lin 1 3meg 3meg
  let gout_us = real(-i(vout_p)/v(outp))*1e6
  set gout_text = $&gout_us
  alter vtest_p acmag=0
  alter vmix_p acmag=0.5
  alter vmix_n acmag=0.5

  * Measure the differential output current noise
  noise v(sense) vmix_p lin 1 3meg 3meg
  let noise_pa = onoise_spectrum*1e12
  set noise_text = $&noise_pa

  if $cm = 0.3
    echo "gm_us = $gm_text"
    echo "flat_db = $flat_text"
    echo "hp_khz = $hp_text"
    echo "gout_us = $gout_text"
    echo "noise_pa = $noise_text"
  else
    echo "gm_us_cm15 = $gm_text"
    echo "flat_db_cm15 = $flat_text"
    echo "hp_khz_cm15 = $hp_text"
    echo "gout_us_cm15 = $gout_text"
    echo "noise_pa_cm15 = $noise_text"
  end
  destroy all
end
.endc

.end
