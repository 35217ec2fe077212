* Rail step response
.include ../design/diff.sp
.include ../design/bias.sp
.include ../design/rail.sp

* power up over 10 us, then step the supply toward 1.8 V to stay inside 1.62 to 1.98 V
.param vstep={vdd < 1.85 ? 0.1 : -0.1}
vsupply supply 0 pwl(0 0 10u {vdd} 150u {vdd} 151u {vdd+vstep})
rsupply supply vdd 0.5

* set code 8 and load igm and iout with nfet diodes
Xbias vdd 0 0 0 0 vdd irail igm iout ishift bias
Xrail vdd 0 vl vgp irail ishift rail
Xgmload igm igm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9
Xoutload iout iout 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9

* load the rail with 250 units plus one, about 500 uA at typical
vcore vl core 0
Xcore1 core 0 vgp x1 x1 bdpair n=50
Xcore2 core 0 vgp x2 x2 bdpair n=50
Xcore3 core 0 vgp x3 x3 bdpair n=50
Xcore4 core 0 vgp x4 x4 bdpair n=50
Xcore5 core 0 vgp x5 x5 bdpair n=50
Xunit vl 0 vgp xunit xunit bdpair n=1

* step the load to 1.4 times the core's current at 30 us and to 0.2 times at 90 us
* The steps scale with the core current found at the operating point, because a fixed 400 uA
* drop would drive VL from outside at the corners where the core draws less than that.
.param icore=500u
iload vl 0 pwl(0 0 30u 0 30.1u {0.4*icore} 60u {0.4*icore} 60.1u 0 90u 0 90.1u {-0.8*icore} 120u {-0.8*icore} 120.1u 0)

.control
set num_threads=1
set wr_vecnames
option numdgt=15

* scale the load steps to the core's current, settled after power-up
tran 10n 25u
meas tran core_amps avg i(vcore) from=20u to=25u
let core_ua = core_amps*1e6
echo "core_ua = $&core_ua"
alterparam icore = $&core_amps
reset

* 1 ns steps, a hundred to a period of the rails' rings near 10 MHz and faster
tran 1n 180u 0 1n
echo "rail_step: five steps, at 30, 60, 90, 120 and 150 us"

* write the rails for the post script, which reads them at full precision
wrdata rails.txt vl vgp xunit

* compare vl at 0.2 and 1.4 times the core load, and across the supply step
meas tran vl_heavy avg v(vl) from=55u to=59u
meas tran vl_nominal avg v(vl) from=145u to=149u
meas tran vl_light avg v(vl) from=115u to=119u
meas tran vl_supply avg v(vl) from=175u to=179u
let load_mv = 1e3 * (vl_light - vl_heavy)
let supply_mv = 1e3 * (vl_supply - vl_nominal)
echo "vl_load_mv = $&load_mv"
echo "vl_supply_mv = $&supply_mv"
.endc
.end
