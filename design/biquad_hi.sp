* High biquad section

* one half
.subckt biquad_hi_half vl vss vgp in out

* first differentiator
* X1 and Y1 equal, 3 units (6 uA) each, so the Y noise is referred with the least gain
* 1.77 pF; C1 and C2 of both sections fitted by make fit on the chain at code 8
XD1 vl vss vgp in y1 diff nx=3 ny=3 side=14.652
* 0.8 pF shunt on X1 damps the ring of the three inverting stages above 50 MHz
XCX10 in vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCX11 in vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCX12 in vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCX13 in vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* D1 outputs
* into X2, ratio 13/3 sets the c product with the Z mirror
XO12 vl vss vgp y1 x2 bdpair n=13
* b path into Z, negative b cancels the damping of both poles
XOB vl vss vgp y1 z bdpair n=6
* section output copy, sized for a chain peak of 1
XOW1 vl vss vgp y1 out bdpair n=4

* second differentiator
* 0.25 pF
XD2 vl vss vgp x2 y2 diff nx=3 ny=3 side=5.3637

* D2 outputs
* c path into Z
XOC vl vss vgp y2 z bdpair n=7
* pole-cancelling copy, 1/2 of XOW1 is near (gX2 + gY2) / (13 gO)
XOW2 vl vss vgp y2 out bdpair n=2

* inverting Z mirror into X1, gain 2
XZ vl vss vgp z z bdpair n=4
XZO vl vss vgp z in bdpair n=8

.ends biquad_hi_half

.subckt biquad_hi vl vss vgp inp inn outp outn
Xp vl vss vgp inp outp biquad_hi_half
Xn vl vss vgp inn outn biquad_hi_half
.ends biquad_hi
