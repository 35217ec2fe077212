* Synthetic section schematic for the line bench's matching

.subckt unit vl vss vgp in out n=1
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt w={n*0.5} l=2 nf={n}
+ ad={n*0.145} as={n*0.145} pd={n*1.58} ps={n*1.58}
XMP out vgp vl in sky130_fd_pr__pfet_01v8 w={n*6.6} l=0.22 nf={n}
+ ad={n*1.914} as={n*1.914} pd={n*13.78} ps={n*13.78}
.ends unit

.subckt biquad_hi_half vl vss vgp in out
XY vl vss vgp y y unit n=1
XO vl vss vgp y out unit n=2
XC0 y in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1 y in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends biquad_hi_half

.subckt biquad_hi vl vss vgp inp inn outp outn
Xp vl vss vgp inp outp biquad_hi_half
Xn vl vss vgp inn outn biquad_hi_half
.ends biquad_hi
