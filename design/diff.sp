* Bulk-driven differentiator

* complementary pair, n unit fingers
.subckt bdpair vl vss vgp in out n=1
* W/L of 1/4 puts gmb,p near gm,n/2; the short finger keeps the gate small at Y
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt w={n*0.5} l=2 nf={n}
+ ad={n*0.145} as={n*0.145} pd={n*1.58} ps={n*1.58}
* driven at its n-well; W/L of 30 keeps VGP above vss at sf and 0 C
* L of 0.22 um, clear of the bin edges at 0.18 and 0.25 um, keeps the drain conductance low enough that Q
* holds over process and temperature
XMP out vgp vl in sky130_fd_pr__pfet_01v8 w={n*6.6} l=0.22 nf={n}
+ ad={n*1.914} as={n*1.914} pd={n*13.78} ps={n*13.78}
.ends bdpair

* input and mirror pairs with their MIM; outputs are bdpair copies gated by y
.subckt diff vl vss vgp x y nx=3 ny=3 side=10
XX vl vss vgp x x bdpair n={nx}
XY vl vss vgp y y bdpair n={ny}
* the MIM as the four units of its drawn 2 x 2 array, side being one unit's
* bottom plates on the X side, so their parasitic stays off the second pole
XC0 y x sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC1 y x sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC2 y x sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC3 y x sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends diff
