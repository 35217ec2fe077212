* Synthetic sections for the scale bench: a schematic biquad_lo and a drawn biquad_hi

.subckt bdpair vl vss vgp in out n=1
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt w={n*0.5} l=2 nf={n}
.ends bdpair

.subckt diff vl vss vgp x y nx=3 ny=3 side=10
XX vl vss vgp x x bdpair n={nx}
XY vl vss vgp y y bdpair n={ny}
XC0 y x sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC1 y x sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends diff

.subckt biquad_lo_half vl vss vgp in out
XD1 vl vss vgp in y1 diff nx=3 ny=3 side=16
XCX10 in vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XO12 vl vss vgp y1 out bdpair n=13
Cwell_y1 y1 vss 29.5f
.ends biquad_lo_half

.subckt biquad_lo vl vss vgp inp inn outp outn
Xp vl vss vgp inp outp biquad_lo_half
Xn vl vss vgp inn outn biquad_lo_half
.ends biquad_lo

.subckt biquad_hi vl vss vgp inp inn outp outn
X0 xp_x2 xp_y1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X1 xp_y1 inp sky130_fd_pr__cap_mim_m3_1 l=15.01 w=15.01
Cw14 inp xp_y1 9.55311e-14
.ends biquad_hi

.subckt out vdd vss vl inp inn outp outn ibias
XB inp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
Cload outp vss 1p
.ends out

* diff again, as signoff writes it into biquad_lo's netlist
.subckt diff vl vss vgp x y nx=3 ny=3 side=10
XX vl vss vgp x x bdpair n={nx}
XY vl vss vgp y y bdpair n={ny}
XC0 y x sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC1 y x sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends diff
