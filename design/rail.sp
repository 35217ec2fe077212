* Core rail and gate bias

.subckt rail vdd vss vl vgp ibias ishift

* take the bias current
* five single-finger copies of the bdpair nfet, so ibias sits at the X level
XND0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND4 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink unit currents, one fifth of ibias each
XNT tl ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNV tv ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNO0 vgp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNO1 vgp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shift vl above the X level
* The servo holds xs at the X level. All of ishift flows in XRS1 (80 mV, PTAT), and
* XRS2 takes the part that XMD's Vgs drives into XRC (0.19 V, falling with
* temperature), so the shift stays near 0.27 V from 0 to 70 C at every code.
* These resistors and XR in bias are all 0.35 um wide, so only their ratios count.
* 70 kOhm
XRS1 vl tap vss sky130_fd_pr__res_high_po w=0.35 l=69.39
* 416 and 584 kOhm, 0.45 uA
XRS2 tap xs vss sky130_fd_pr__res_high_po w=0.35 l=416.58
XRC xs ishift vss sky130_fd_pr__res_high_po w=0.35 l=585.2
* wide for weak inversion at 0.8 uA, where Vgs falls 0.6 mV/K
XMD tap tap ishift vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* compare xs with ibias
* wide, for weak inversion at 1 uA a side
XMA vf xs tl vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMB pd ibias tl vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XPLB pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPLA vf pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 pF dominant pole, since a larger one slows the recovery from a load drop
XCC vf vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* drive vl from a native follower
* its gate sits at most 0.2 V above vl, which leaves 0.4 V for XPLA at 1.62 V
XMF vdd vf vl vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
* decouple vl, 10 pF
XCL vl vss sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71

* replicate one bdpair unit at the core's vl and vgp, its n-well on its own node xp
* One unit, below the three-unit rule for ratio references: its error moves every core unit
* together, so trim takes it out, and three units would add 4 uA against a 2 uA allowance.
XREPN xp xp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XREPP xp vgp vl xp sky130_fd_pr__pfet_01v8 w=6.6 l=0.22 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78

* servo vgp until xp matches ibias
* first stage, long L for gain, about 0.5 mV offset at slow-cold
XGA o1 xp tv vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XGB gd ibias tv vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XGLB gd gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XGLA o1 gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* second stage, four load devices for two units, so o1 rests at the level of gd
* vgp can sit within 0.1 V of vss, too low for a single-stage output
XG6 vgp o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
* 6 pF Miller compensation, whose 30 kOhm moves the zero into the left half plane
XRZ o1 oz vss sky130_fd_pr__res_high_po w=0.35 l=29.15
XCM oz vgp sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77

.ends rail
