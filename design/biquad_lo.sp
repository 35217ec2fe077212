* Low biquad section

* one half
.subckt biquad_lo_half vl vss vgp in out

* first differentiator
* X1 and Y1 equal, 3 units (6 uA) each, so the Y noise is referred with the least gain
* 2.25 pF; C1 and C2 of both sections fitted by make fit on the chain at code 8
XD1 vl vss vgp in y1 diff nx=3 ny=3 side=16.561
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
* Its gates and wells hang on 2 kOhm and 0.5 pF, which delay it as much as the X2 and Y2
* nodes delay XOW2. The two copies then still cancel from 20 to 100 MHz.
XOW1 vl vss vgp y1d out bdpair n=7
Xdelay y1 y1d vss sky130_fd_pr__res_high_po w=0.69 l=3.2
Xdelay_cap y1d vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* second differentiator
* 1.06 pF
XD2 vl vss vgp x2 y2 diff nx=3 ny=3 side=11.305

* D2 outputs
* c path into Z
XOC vl vss vgp y2 z bdpair n=7
* pole-cancelling copy, 5/7 of XOW1, so that it meets the delayed XOW1 current above the D2 pole
XOW2 vl vss vgp y2 out bdpair n=5

* inverting Z mirror into X1, gain 2
XZ vl vss vgp z z bdpair n=4
XZO vl vss vgp z in bdpair n=8

* estimated loads
* n-well to substrate at 0.7 V reverse bias, 0.062 fF/um2 and 0.47 fF/um, each well 7.0 um wide and 0.5 um a unit long
Cwell_x1 in vss 11.0f
Cwell_y1 y1 vss 24.1f
Cwell_y1d y1d vss 13.8f
Cwell_x2 x2 vss 11.0f
Cwell_y2 y2 vss 19.2f
Cwell_z z vss 17.2f
* MIM bottom plates, metal 3 to substrate
Cplate_x1 in vss 24.0f
Cplate_x2 x2 vss 14.4f
* routing, about 150 um of metal 2 a net
Cwire_y1 y1 vss 15f
Cwire_y1d y1d vss 15f
Cwire_x2 x2 vss 15f
Cwire_y2 y2 vss 15f
Cwire_z z vss 15f
.ends biquad_lo_half

.subckt biquad_lo vl vss vgp inp inn outp outn
Xp vl vss vgp inp outp biquad_lo_half
Xn vl vss vgp inn outn biquad_lo_half
.ends biquad_lo
