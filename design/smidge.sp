* Filter top level

.subckt smidge vdd vss inp inn outp outn trim0 trim1 trim2 trim3

* bias and rails
Xbias vdd vss trim0 trim1 trim2 trim3 irail igm iout ishift bias
Xrail vdd vss vl vgp irail ishift rail

* signal path
Xgm vdd vss inp inn gp gn igm gm
Xlo vl vss vgp gp gn lp ln biquad_lo
Xhi vl vss vgp lp ln hp hn biquad_hi
Xout vdd vss vl hp hn outp outn iout out

* estimated wire loads, dropped once a block is drawn
Cwgp gp vss 30f
Cwgn gn vss 30f
Cwlp lp vss 30f
Cwln ln vss 30f
Cwhp hp vss 30f
Cwhn hn vss 30f
Cwvl vl vss 200f
Cwvgp vgp vss 200f
Cwirail irail vss 20f
Cwigm igm vss 20f
Cwiout iout vss 20f
Cwishift ishift vss 20f
.ends smidge
