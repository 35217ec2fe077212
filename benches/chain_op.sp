Filter operating point
.include ../design/smidge.sp

* default trim code 8, mixer idle at 0.9 V through 1 kOhm per side
XDUT vdd 0 inp inn outp outn 0 0 0 vdd smidge
vdd vdd 0 {vdd}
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
.endc
.end
