* Low biquad section

* one half
.subckt biquad_lo_half vl vss vgp in out

* first differentiator
* X1 and Y1 equal, 3 units (6 uA) each, so the Y noise is referred with the least gain
* 2.05 pF; C1 and C2 of both sections fitted by make fit on the chain at code 8
XD1 vl vss vgp in y1 diff nx=3 ny=3 side=16.0029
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
XOW1 vl vss vgp y1 out bdpair n=8

* second differentiator
* 1.19 pF
XD2 vl vss vgp x2 y2 diff nx=3 ny=3 side=12.2031

* D2 outputs
* c path into Z
XOC vl vss vgp y2 z bdpair n=7
* pole-cancelling copy, 1/2 of XOW1 is near (gX2 + gY2) / (13 gO)
XOW2 vl vss vgp y2 out bdpair n=4

* inverting Z mirror into X1, gain 2
XZ vl vss vgp z z bdpair n=4
XZO vl vss vgp z in bdpair n=8

* estimated loads
* n-well to substrate at 0.7 V reverse bias, 0.062 fF/um2 and 0.47 fF/um, each well 7.0 um wide and 0.5 um a unit long
Cwell_x1 in vss 11.0f
Cwell_y1 y1 vss 29.5f
Cwell_x2 x2 vss 11.0f
Cwell_y2 y2 vss 18.5f
Cwell_z z vss 17.2f
* MIM bottom plates, metal 3 to substrate
Cplate_x1 in vss 24.0f
Cplate_x2 x2 vss 14.4f
* routing, about 150 um of metal 2 a net
Cwire_y1 y1 vss 15f
Cwire_x2 x2 vss 15f
Cwire_y2 y2 vss 15f
Cwire_z z vss 15f
.ends biquad_lo_half

.subckt biquad_lo vl vss vgp inp inn outp outn
Xp vl vss vgp inp outp biquad_lo_half
Xn vl vss vgp inn outn biquad_lo_half
.ends biquad_lo
