* Bias and rail start-up
.include ../design/diff.sp
.include ../design/bias.sp
.include ../design/rail.sp
.include ../design/gm.sp

* ramp the supply over 10 us through 1 Ohm, then brown out to 0.9 V from 61 to 66 us and to 0.3 V from 121 to 126 us
vsupply supply 0 pwl(0 0 1u 0 11u {vdd} 60u {vdd} 61u 0.9 66u 0.9 67u {vdd} 120u {vdd} 121u 0.3 126u 0.3 127u {vdd})
rsupply supply vdd 1

* set code 8, with trim3 riding on the supply
Xbias vdd 0 0 0 0 vdd irail igm iout ishift bias
vrail irail railpin 0
Xrail vdd 0 vl vgp railpin ishift rail
vgm igm gmload 0
vout iout outload 0

* load igm with the transconductor, whose own bias loop must start too, into 3-unit diodes
Xgm vdd 0 0 0 gp gn gmload gm
Xgp vl 0 vgp gp gp bdpair n=3
Xgn vl 0 vgp gn gn bdpair n=3
Xoutload outload outload 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9

* load the rail with 250 units plus one
Xcore1 vl 0 vgp x1 x1 bdpair n=50
Xcore2 vl 0 vgp x2 x2 bdpair n=50
Xcore3 vl 0 vgp x3 x3 bdpair n=50
Xcore4 vl 0 vgp x4 x4 bdpair n=50
Xcore5 vl 0 vgp x5 x5 bdpair n=50
Xunit vl 0 vgp xunit xunit bdpair n=1

.control
set num_threads=1
tran 20n 180u 0 20n
echo "startup: supply ramp from 1 to 11 us, brown-outs from 60 to 67 us and from 120 to 127 us"

* follow the forward well bias too, since vl alone hides a slow shift current
let well = v(vl) - v(xunit)

* find when the supply reaches 90 %
meas tran vdd_final avg v(vdd) from=55u to=60u
let t90 = 1000u
let level = 0.9 * vdd_final
meas tran t90 when v(vdd)=$&level rise=1

* take each signal's last exit from its 1 % band
let settle = 0
let failed = 0
foreach signal i(vrail) i(vgm) i(vout) v(vl) well
  let final = 0
  meas tran final avg $signal from=55u to=60u
  let low = 0.99 * final
  let high = 1.01 * final
  let t_low = 1000u
  meas tran t_low when $signal=$&low cross=last to=60u
  let peak = 0
  meas tran peak max $signal from=$&t90 to=60u
  let t_high = 0
  if peak > high
    let t_high = 1000u
    meas tran t_high when $signal=$&high cross=last to=60u
  end
  let t_last = t_low
  if t_high > t_last
    let t_last = t_high
  end
  if t_last > settle
    let settle = t_last
  end
  let final_shown = final
  echo "startup: $signal settles at $&t_last to $&final_shown"
end

* fail when the bias never started
meas tran rail_final avg i(vrail) from=55u to=60u
meas tran vl_final avg v(vl) from=55u to=60u
if rail_final < 5u | vl_final < 0.5
  echo "startup: the bias did not start"
  let failed = 1
end
let settle_us = 1e6 * (settle - t90)
if settle_us < 0
  let settle_us = 0
end
if failed > 0
  let settle_us = 1000
end
echo "settle_us = $&settle_us"

* take each brown-out in turn, at 0.9 V and at 0.3 V where the core current stops
let dip_start = vector(2)
let dip_start[0] = 60u
let dip_start[1] = 120u
let restart_worst = 0
let k = 0
while k < 2
  let t_dip = dip_start[k]
  let t_back = t_dip + 2u
  let t_final = t_dip + 55u
  let t_stop = t_dip + 60u
  let k1 = k + 1

  * find when the supply is back at 90 %
  let t90_back = 1000u
  meas tran t90_back when v(vdd)=$&level rise=1 from=$&t_back

  * take each signal's last exit from its 1 % band again
  let restart = 0
  foreach signal i(vrail) i(vgm) i(vout) v(vl) well
    let final = 0
    meas tran final avg $signal from=$&t_final to=$&t_stop
    let low = 0.99 * final
    let high = 1.01 * final
    let dip = 0
    meas tran dip min $signal from=$&t90_back to=$&t_stop
    let t_low = 0
    if dip < low
      let t_low = 1000u
      meas tran t_low when $signal=$&low cross=last from=$&t90_back to=$&t_stop
    end
    let peak = 0
    meas tran peak max $signal from=$&t90_back to=$&t_stop
    let t_high = 0
    if peak > high
      let t_high = 1000u
      meas tran t_high when $signal=$&high cross=last from=$&t90_back to=$&t_stop
    end
    let t_last = t_low
    if t_high > t_last
      let t_last = t_high
    end
    if t_last > restart
      let restart = t_last
    end
    let final_shown = final
    echo "startup: brown-out $&k1, $signal settles again at $&t_last to $&final_shown"
  end

  * fail when the bias did not come back
  meas tran rail_back avg i(vrail) from=$&t_final to=$&t_stop
  meas tran vl_back avg v(vl) from=$&t_final to=$&t_stop
  let restart_us = 1e6 * (restart - t90_back)
  if restart_us < 0
    let restart_us = 0
  end
  if rail_back < 0.99 * rail_final | rail_back > 1.01 * rail_final | vl_back < 0.99 * vl_final | vl_back > 1.01 * vl_final
    echo "startup: the bias did not restart after brown-out $&k1"
    let restart_us = 1000
  end
  echo "restart_us_$&k1 = $&restart_us"
  if restart_us > restart_worst
    let restart_worst = restart_us
  end
  let k = k + 1
end
let restart_us = restart_worst
echo "restart_us = $&restart_us"
.endc
.end
