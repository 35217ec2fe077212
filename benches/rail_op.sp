* Rail operating point
.include ../design/diff.sp
.include ../design/bias.sp
.include ../design/rail.sp

* power up over 10 us, so the run never depends on the operating point
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* set code 8 and load igm and iout with nfet diodes
Xbias vdd 0 0 0 0 vdd irail igm iout ishift bias
Xrail vdd 0 vl vgp irail ishift rail
vgm igm gmload 0
vout iout outload 0
Xgmload gmload gmload 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9
Xoutload outload outload 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9

* load the rail with 250 units, each group at its own node
Xcore1 vl core1 vgp x1 x1 bdpair n=50
Xcore2 vl core2 vgp x2 x2 bdpair n=50
Xcore3 vl core3 vgp x3 x3 bdpair n=50
Xcore4 vl core4 vgp x4 x4 bdpair n=50
Xcore5 vl core5 vgp x5 x5 bdpair n=50
vcore1 core1 0 0
vcore2 core2 0 0
vcore3 core3 0 0
vcore4 core4 0 0
vcore5 core5 0 0

* watch one more unit through its own rail and ground pins
Xunit unitvl unitvss vgp xunit xunit bdpair n=1
vunitp vl unitvl 0
vunitn unitvss 0 0

.control
set num_threads=1
tran 20n 50u
echo "rail_op: measuring over 40 to 50 us"

* average every level over the settled window
meas tran vl_v avg v(vl) from=40u to=50u
meas tran vgp_v avg v(vgp) from=40u to=50u
meas tran x_v avg v(xunit) from=40u to=50u
meas tran xref_v avg v(irail) from=40u to=50u
meas tran unit_n avg i(vunitn) from=40u to=50u
meas tran unit_p avg i(vunitp) from=40u to=50u
meas tran supply avg i(vsupply) from=40u to=50u
meas tran core1_i avg i(vcore1) from=40u to=50u
meas tran core2_i avg i(vcore2) from=40u to=50u
meas tran core3_i avg i(vcore3) from=40u to=50u
meas tran core4_i avg i(vcore4) from=40u to=50u
meas tran core5_i avg i(vcore5) from=40u to=50u
meas tran gm_i avg i(vgm) from=40u to=50u
meas tran out_i avg i(vout) from=40u to=50u

* report in V and uA
let well_v = vl_v - x_v
let nfet_ua = unit_n * 1e6
let pfet_ua = unit_p * 1e6
let supply_ua = -supply * 1e6
let core_ua = (core1_i + core2_i + core3_i + core4_i + core5_i + unit_n) * 1e6
let own_ua = supply_ua - core_ua - (gm_i + out_i) * 1e6
let xerr_mv = (x_v - xref_v) * 1e3
let vgp_margin_mv = vgp_v * 1e3
echo "vl_v = $&vl_v"
echo "vgp_v = $&vgp_v"
echo "vgp_margin_mv = $&vgp_margin_mv"
echo "x_v = $&x_v"
echo "well_bias_v = $&well_v"
echo "x_error_mv = $&xerr_mv"
echo "unit_nfet_ua = $&nfet_ua"
echo "unit_pfet_ua = $&pfet_ua"
echo "core_ua = $&core_ua"
echo "supply_ua = $&supply_ua"
echo "bias_rail_ua = $&own_ua"
.endc
.end
