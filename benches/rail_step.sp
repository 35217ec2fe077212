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

* load the rail with 250 units plus one, about 500 uA
Xcore1 vl 0 vgp x1 x1 bdpair n=50
Xcore2 vl 0 vgp x2 x2 bdpair n=50
Xcore3 vl 0 vgp x3 x3 bdpair n=50
Xcore4 vl 0 vgp x4 x4 bdpair n=50
Xcore5 vl 0 vgp x5 x5 bdpair n=50
Xunit vl 0 vgp xunit xunit bdpair n=1

* step the load to 700 uA at 30 us and to 100 uA at 90 us
iload vl 0 pwl(0 0 30u 0 30.1u 200u 60u 200u 60.1u 0 90u 0 90.1u -400u 120u -400u 120.1u 0)

.control
set num_threads=1
set wr_vecnames
option numdgt=15

* 1 ns steps, a hundred to a period of the rails' rings near 10 MHz and faster
tran 1n 180u 0 1n
echo "rail_step: five steps, at 30, 60, 90, 120 and 150 us"

* write the rails for the post script, which reads them at full precision
wrdata rails.txt vl vgp xunit

* compare vl at 100 and 700 uA of load, and across the supply step
meas tran vl_700 avg v(vl) from=55u to=59u
meas tran vl_500 avg v(vl) from=145u to=149u
meas tran vl_100 avg v(vl) from=115u to=119u
meas tran vl_supply avg v(vl) from=175u to=179u
let load_mv = 1e3 * (vl_100 - vl_700)
let supply_mv = 1e3 * (vl_supply - vl_500)
echo "vl_load_mv = $&load_mv"
echo "vl_supply_mv = $&supply_mv"
.endc
.end
