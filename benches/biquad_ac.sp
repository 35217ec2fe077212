Low biquad AC
.include ../design/bias.sp
.include ../design/rail.sp
.include ../design/diff.sp
.include ../design/biquad_lo.sp
.include ../design/biquad_hi.sp

* bias and rails at code 8
Xbias vdd 0 0 0 0 vdd irail igm iout ishift bias
Xrail vdd 0 vl vgp irail ishift rail
vdd vdd 0 {vdd}
vigm igm 0 0
viout iout 0 0

* differential test current into X1, output current into the next section
iip 0 inp dc 0 ac 0.5
iin 0 inn dc 0 ac 0.5 180
XLO vl 0 vgp inp inn op on biquad_lo
vmp op hp 0
vmn on hn 0
XHI vl 0 vgp hp hn hop hon biquad_hi
XLP vl 0 vgp hop hop bdpair n=6
XLN vl 0 vgp hon hon bdpair n=6

.control
set num_threads=1
op

* X1 pair conductance for its share of the input
let gx1 = @m.xlo.xp.xd1.xx.xmn.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xlo.xp.xd1.xx.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xlo.xp.xd1.xx.xmp.msky130_fd_pr__pfet_01v8[gmbs] + @m.xlo.xp.xd1.xx.xmp.msky130_fd_pr__pfet_01v8[gds]
let gx1_us = gx1*1e6
echo "gx1_us = $&gx1_us"

ac dec 100 100k 30Meg
let h = i(vmp) - i(vmn)
let hm = mag(h)
let hdb = db(h)
let x1 = mag(v(inp) - v(inn))*op1.gx1
meas ac peak_db max hdb
meas ac h9_db find hdb at=9e6
meas ac h30_db find hdb at=30e6
meas ac h15_db find hdb at=15e6
meas ac h5_db find hdb at=5e6
meas ac x1_gain find x1 at=2.2233e6
let atten_9mhz_db = peak_db - h9_db
let slope_db_per_decade = (h15_db - h30_db)/log10(2)
let slope_5_15_db_per_decade = (h5_db - h15_db)/log10(3)
echo "peak_db = $&peak_db"
echo "atten_9mhz_db = $&atten_9mhz_db"
echo "slope_db_per_decade = $&slope_db_per_decade"
echo "slope_5_15_db_per_decade = $&slope_5_15_db_per_decade"
echo "x1_over_input = $&x1_gain"
.endc
.end
