High biquad AC
.include ../design/bias.sp
.include ../design/rail.sp
.include ../design/diff.sp
.include ../design/biquad_hi.sp

* bias and rails at code 8
Xbias vdd 0 0 0 0 vdd irail igm iout ishift bias
Xrail vdd 0 vl vgp irail ishift rail
vdd vdd 0 {vdd}
vigm igm 0 0
viout iout 0 0

* differential test current into X1, output current into the out stage's input pairs
iip 0 inp dc 0 ac 0.5
iin 0 inn dc 0 ac 0.5 180
XHI vl 0 vgp inp inn op on biquad_hi
vmp op lp 0
vmn on ln 0
XLP vl 0 vgp lp lp bdpair n=6
XLN vl 0 vgp ln ln bdpair n=6

.control
set num_threads=1
op
ac dec 1000 300k 30Meg
let hdb = db(i(vmp) - i(vmn))

* peak and its -3 dB edges
meas ac peak_db max hdb
meas ac f_peak max_at hdb
let edge = peak_db - 3
meas ac f_low when hdb=$&edge rise=1
meas ac f_high when hdb=$&edge fall=last
let f_peak_mhz = f_peak / 1e6
let q = f_peak / (f_high - f_low)
echo "peak_db = $&peak_db"
echo "f_peak_mhz = $&f_peak_mhz"
echo "q = $&q"
.endc
.end
