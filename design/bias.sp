* Beta-multiplier bias with trim

.subckt bias vdd vss trim0 trim1 trim2 trim3 irail igm iout

* mirror the two halves, with vk cascoding both to equalise their drains
* long L for low output conductance
XP1 e1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 e2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide and short for weak inversion
XPC1 vc vk e1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XPC2 pb vk e2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* bias the pfet cascodes
* narrow and long, about 0.33 V more VSG than the cascodes at every corner
XPK vk vk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two DAC units, about 40 nA
XMK0 vk nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK1 vk nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set the current with K = 8 in weak inversion, about 0.55 uA a side
* stacked diode makes vc for the nfet cascodes
XMC1 vc vc nb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* 24 DAC units, at the DAC's own density
XM1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=24 ad=13.92 as=13.92 pd=109.9 ps=109.9
XMC2 pb vc d2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* eight times M1
XM2 d2 nb r0 vss sky130_fd_pr__nfet_01v8_lvt w=384 l=2 nf=192 ad=111.4 as=111.4 pd=879.4 ps=879.4

* degenerate M2 with 44 fixed units and binary segments of a 2.16 kOhm unit
* each length includes that piece's contact head to keep the segments binary
XRF r0 n3 vss sky130_fd_pr__res_high_po w=1 l=290.70
XRS3 n3 n2 vss sky130_fd_pr__res_high_po w=1 l=51.90
XRS2 n2 n1 vss sky130_fd_pr__res_high_po w=1 l=25.37
XRS1 n1 n0 vss sky130_fd_pr__res_high_po w=1 l=12.10
XRS0 n0 vss vss sky130_fd_pr__res_high_po w=1 l=5.47

* short a segment for each set bit
* widths fall with weight, which scales each on-resistance with its segment
XSR3 n3 trim3 n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR2 n2 trim2 n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR1 n1 trim1 n0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XSR0 n0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* kick the core at power-up
* st starts low on its MIM, and XMS injects into vc until XMQ, a copy of the
* vk branch, has pulled st to vdd. Neither then carries current.
* weak, to limit the overshoot
XMS vc st vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same size as XPK
XMQ st vk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS st vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* copy the core current into 46 base units plus binary branches
* the branches repeat one unit instance, because the models shift VT with total width
XMB sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=92 l=2 nf=46 ad=26.68 as=26.68 pd=210.7 ps=210.7
XMD00 dd0 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD10 dd1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD11 dd1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD20 dd2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD21 dd2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD22 dd2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD23 dd2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD30 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD31 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD32 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD33 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD34 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD35 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD36 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD37 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch the branches, minimum size at under 0.2 uA each
XSD0 sum trim0 dd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD1 sum trim1 dd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD2 sum trim2 dd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD3 sum trim3 dd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the DAC drains at the level of nb
* density of XMC1 at code 8
XMCA po vc sum vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32

* source the outputs, 1:8 from the DAC
* long L for output resistance, and wide to stay saturated 0.35 V below vdd
XPO po po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XPR irail po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=32 ad=37.12 as=37.12 pd=274.6 ps=274.6
XPG igm po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=32 ad=37.12 as=37.12 pd=274.6 ps=274.6
XPT iout po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=32 ad=37.12 as=37.12 pd=274.6 ps=274.6

.ends bias
