Biquad poles
.include ../design/bias.sp
.include ../design/rail.sp
.include ../design/diff.sp
.include ../design/biquad_lo.sp
.include ../design/biquad_hi.sp

* both sections, both halves, on their own rails at code 8
Xbias vdd 0 0 0 0 vdd irail igm iout bias
Xrail vdd 0 vl vgp irail rail
vdd vdd 0 {vdd}
vigm igm 0 0
viout iout 0 0
iip 0 inp dc 0 ac 0.5
iin 0 inn dc 0 ac 0.5 180
XLO vl 0 vgp inp inn lp ln biquad_lo
XHI vl 0 vgp lp ln hp hn biquad_hi
XLP vl 0 vgp hp hp bdpair n=6
XLN vl 0 vgp hn hn bdpair n=6

.control
set num_threads=1
op
pz inp 0 hp 0 cur pol
let p = poles(1)
print poles(1)
.endc
.end
