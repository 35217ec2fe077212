* Beta-multiplier bias with trim

.subckt bias vdd vss trim0 trim1 trim2 trim3 irail igm iout ishift

* mirror the two halves, with vk cascoding both to equalise their drains
* long L for low output conductance
XP1 e1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 e2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide and short for weak inversion
XPC1 vc vk e1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XPC2 pb vk e2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* bias the pfet cascodes
* narrow and long, about 0.33 V more VSG than the cascodes at every corner
* single finger, since only the start-up sense XMQ copies it and no block current depends on it
XPK vk vk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two core units, about 40 nA
XMK0 vk nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK1 vk nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set the current with K = 8 in weak inversion, about 0.55 uA a side
* stacked diode makes vc for the nfet cascodes
XMC1 vc vc nb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=24 ad=13.92 as=13.92 pd=109.9 ps=109.9
XMC2 pb vc d2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* eight times M1
XM2 d2 nb r0 vss sky130_fd_pr__nfet_01v8_lvt w=384 l=2 nf=192 ad=111.4 as=111.4 pd=879.4 ps=879.4
* untrimmed, so that igm, iout and ishift hold at every code
* 110 kOhm, as wide as the rail's shift resistors
XR r0 vss vss sky130_fd_pr__res_high_po w=0.35 l=109.9

* kick the core at power-up
* st starts low on its MIM, and XMS injects into vc until XMQ, a copy of the
* vk branch, has pulled st to vdd. Neither then carries current.
* weak, to limit the overshoot
XMS vc st vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same size as XPK
XMQ st vk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS st vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* copy the core for igm and iout, 1:8 in the pfets
* 54 core units, 1.25 uA
XMG gs nb vss vss sky130_fd_pr__nfet_01v8_lvt w=108 l=2 nf=54 ad=31.32 as=31.32 pd=247.3 ps=247.3
XMCG po vc gs vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32
* long L for output resistance, and wide to stay saturated 0.35 V below vdd
XPO po po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XPG igm po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=32 ad=37.12 as=37.12 pd=274.6 ps=274.6
XPT iout po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=32 ad=37.12 as=37.12 pd=274.6 ps=274.6

* sink the rail's well shift, 54 core units
XMW ws nb vss vss sky130_fd_pr__nfet_01v8_lvt w=108 l=2 nf=54 ad=31.32 as=31.32 pd=247.3 ps=247.3
XMCW ishift vc ws vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32

* scale irail alone by (31 + code) / (46 - code), about 5.4 % a step
* every unit is its own instance, because the corner models shift VT with an instance's total width
* numerator of three core fingers a unit, branches switched in by their bits
XMN00 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN01 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN02 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN03 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN04 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN05 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN06 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN07 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN08 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN09 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN10 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN11 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN12 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN13 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN14 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN15 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN16 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN17 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN18 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN19 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN20 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN21 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN22 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN23 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN24 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN25 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN26 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN27 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN28 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN29 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN30 sum nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD00 dd0 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD10 dd1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD11 dd1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD20 dd2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD21 dd2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD22 dd2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD23 dd2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD30 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD31 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD32 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD33 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD34 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD35 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD36 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD37 dd3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74

* switch the numerator branches, minimum size at under 0.8 uA each
XSD0 sum trim0 dd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD1 sum trim1 dd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD2 sum trim2 dd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD3 sum trim3 dd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the numerator drains at the level of nb
* density of XMC1 at code 8
XMCA pt vc sum vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* divide in a diode of 46 units, branches switched out by their bits
XPD00 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD01 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD02 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD03 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD04 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD05 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD06 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD07 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD08 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD09 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD10 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD11 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD12 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD13 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD14 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD15 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD16 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD17 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD18 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD19 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD20 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD21 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD22 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD23 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD24 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD25 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD26 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD27 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD28 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD29 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD30 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE00 de0 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE10 de1 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE11 de1 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE20 de2 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE21 de2 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE22 de2 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE23 de2 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE30 de3 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE31 de3 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE32 de3 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE33 de3 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE34 de3 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE35 de3 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE36 de3 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE37 de3 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch the denominator branches, pfets so that a low bit turns them on
XSE0 pt trim0 de0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSE1 pt trim1 de1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSE2 pt trim2 de2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSE3 pt trim3 de3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source irail from 141 diode units, 10 uA at code 8
XPR irail pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=141 l=8 nf=141 ad=40.89 as=40.89 pd=363.78 ps=363.78

.ends bias
