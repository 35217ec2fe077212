* Synthetic extraction of the section above, flat, the n half's nfets drawn the other way round
.subckt biquad_hi vl vss vgp inp inn outp outn
X0 xp_y xp_y vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X1 xp_y vgp vl xp_y sky130_fd_pr__pfet_01v8 ad=1.914 pd=13.78 as=1.914 ps=13.78 w=6.6 l=0.22
X2 outp xp_y vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X3 vss xp_y outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X4 vl vgp outp xp_y sky130_fd_pr__pfet_01v8 ad=1.914 pd=13.78 as=1.914 ps=13.78 w=6.6 l=0.22
X5 outp vgp vl xp_y sky130_fd_pr__pfet_01v8 ad=1.914 pd=13.78 as=1.914 ps=13.78 w=6.6 l=0.22
X6 vss xn_y xn_y vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X7 xn_y vgp vl xn_y sky130_fd_pr__pfet_01v8 ad=1.914 pd=13.78 as=1.914 ps=13.78 w=6.6 l=0.22
X8 vss xn_y outn vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X9 vss xn_y outn vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X10 outn vgp vl xn_y sky130_fd_pr__pfet_01v8 ad=1.914 pd=13.78 as=1.914 ps=13.78 w=6.6 l=0.22
X11 outn vgp vl xn_y sky130_fd_pr__pfet_01v8 ad=1.914 pd=13.78 as=1.914 ps=13.78 w=6.6 l=0.22
X12 xp_y inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 xn_y inn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 xp_y inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 xn_y inn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X16 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 xp_y vss 5f
C1 xn_y xp_y 1f
.ends biquad_hi
