Filter operating point
.include ../design/smidge.sp

* default trim code 8, mixer idle at 0.9 V through 1 kOhm per side
XDUT vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 smidge
vdd vdd 0 {vdd}

* drive the trim pins from one code level, so that a dc sweep steps every code
vcode code 0 8
btrim0 trim0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
btrim1 trim1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 trim2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 trim3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
vcm cm 0 0.9
rmp cm inp 1k
rmn cm inn 1k

.control
set num_threads=1
op

* output stage input against VL - 0.1 V
let vl = v(xdut.vl)
let margin_p_mv = 1000*(vl - 0.1 - v(xdut.hp))
let margin_n_mv = 1000*(vl - 0.1 - v(xdut.hn))
echo "vl = $&vl"
echo "out_margin_p_mv = $&margin_p_mv"
echo "out_margin_n_mv = $&margin_n_mv"

* forward source-well bias of every bulk-driven well
let wells = vector(22)
let wells[0] = vl - v(xdut.gp)
let wells[1] = vl - v(xdut.gn)
let wells[2] = vl - v(xdut.lp)
let wells[3] = vl - v(xdut.ln)
let wells[4] = vl - v(xdut.xlo.xp.y1)
let wells[5] = vl - v(xdut.xlo.xp.x2)
let wells[6] = vl - v(xdut.xlo.xp.y2)
let wells[7] = vl - v(xdut.xlo.xp.z)
let wells[8] = vl - v(xdut.xlo.xn.y1)
let wells[9] = vl - v(xdut.xlo.xn.x2)
let wells[10] = vl - v(xdut.xlo.xn.y2)
let wells[11] = vl - v(xdut.xlo.xn.z)
let wells[12] = vl - v(xdut.xhi.xp.y1)
let wells[13] = vl - v(xdut.xhi.xp.x2)
let wells[14] = vl - v(xdut.xhi.xp.y2)
let wells[15] = vl - v(xdut.xhi.xp.z)
let wells[16] = vl - v(xdut.xhi.xn.y1)
let wells[17] = vl - v(xdut.xhi.xn.x2)
let wells[18] = vl - v(xdut.xhi.xn.y2)
let wells[19] = vl - v(xdut.xhi.xn.z)
let wells[20] = vl - v(xdut.hp)
let wells[21] = vl - v(xdut.hn)
let well_max_v = maximum(wells)
let well_min_v = minimum(wells)
echo "well_bias_max_v = $&well_max_v"
echo "well_bias_min_v = $&well_min_v"

* gate bias over vss, and the well shift against the X level at irail
let vgp_v = v(xdut.vgp)
let vgp_margin_mv = 1000*v(xdut.vgp)
let shift_v = vl - v(xdut.irail)
echo "vgp_v = $&vgp_v"
echo "vgp_margin_mv = $&vgp_margin_mv"
echo "shift_v = $&shift_v"

* repeat at every code, since vgp is lowest at the low codes
dc vcode 0 15 1
let gate = v(xdut.vgp)
let shift = v(xdut.vl) - v(xdut.irail)
let code = 0
while code < 16
  let value = gate[code]
  let shift_now = shift[code]
  echo "vgp_v_code$&code = $&value"
  echo "shift_v_code$&code = $&shift_now"
  let code = code + 1
end
let vgp_min_v = vecmin(gate)
let shift_min_v = vecmin(shift)
let shift_max_v = vecmax(shift)
echo "vgp_min_v = $&vgp_min_v"
echo "shift_min_v = $&shift_min_v"
echo "shift_max_v = $&shift_max_v"
.endc
.end
