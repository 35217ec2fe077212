* Synthetic top level holding the section alone
.subckt smidge vdd vss inp inn outp outn trim0 trim1 trim2 trim3
Xhi vl vss vgp lp ln hp hn biquad_hi
.ends smidge
