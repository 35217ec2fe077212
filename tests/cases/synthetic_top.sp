* Synthetic filter top level

.subckt smidge vdd vss inp inn outp outn trim0 trim1 trim2 trim3

* bias and rails
Xbias vdd vss trim0 trim1 trim2 trim3 irail igm iout ishift bias
Xrail vdd vss vl vgp irail ishift rail

* signal path
Xgm vdd vss inp inn gp gn igm gm
Xlo vl vss vgp gp gn lp ln biquad_lo
Xhi vl vss vgp lp ln hp hn biquad_hi
Xout vdd vss vl hp hn outp outn iout out
.ends smidge
