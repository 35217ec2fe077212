* Output mirror and load

* The input level comes from the booster replica, so vl is a port only.
.subckt out vdd vss vl inp inn outp outn ibias

* Take the master current
* 0.5 um fingers at 2 uA, L=8 for a large Vov and low noise
Xmaster ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=8 nf=5
+ ad=0.725 as=0.725 pd=7.9 ps=7.9
* 500 kOhm and 3.9 pF keep the bias noise out of the 3 MHz band
Xnfilter ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=500
Xncap nbias vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* Derive the pfet bias
Xreference pdrain nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* three 0.5 um fingers at 2 uA, the unit of every pbias copy
Xpdiode pdrain pbias_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=3
+ ad=0.435 as=0.435 pd=4.74 ps=4.74
* The follower closes the diode one Vgs above its gate, so the reference nfet
* keeps 0.85 V across it at 1.62 V and slow-cold instead of 0.3 V.
Xshift vdd pdrain pbias_raw vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* The tap at three quarters sets the pfet cascode gate, which puts the fold node
* 0.33 V to 0.56 V below vdd over the corners.
Xshift_top pbias_raw cascode_bias vss sky130_fd_pr__res_high_po w=0.35 l=150
Xshift_bottom cascode_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=450
Xpfilter pbias_raw pbias vss sky130_fd_pr__res_high_po w=0.35 l=500
Xpcap pbias vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* Hold the input at the X level
* DC sink, 12 uA
Xsink_p inp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 nf=6
+ ad=0.87 as=0.87 pd=9.48 ps=9.48
Xsink_n inn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 nf=6
+ ad=0.87 as=0.87 pd=9.48 ps=9.48
* common gate, small so that the input node stays light
* The native device sits at a Vgs near zero against 0.7 V for an lvt one with
* its body effect, so the booster output stays near the input level and its
* pfet load keeps 0.6 V or more of headroom at 1.62 V.
Xcommon_gate_p fold_p cg_gate_p inp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
Xcommon_gate_n fold_n cg_gate_n inn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
* The booster is one bdpair nfet at 2 uA, so the input sits at the X level,
* 0.1 V below VL. Its drain now sits near the input level, as in the core's diodes.
Xboost_p cg_gate_p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xboost_n cg_gate_n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xboost_load_p cg_gate_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=3
+ ad=0.435 as=0.435 pd=4.74 ps=4.74
Xboost_load_n cg_gate_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=3
+ ad=0.435 as=0.435 pd=4.74 ps=4.74

* Fold into the mirror
* 24 uA in 36 units, 12 uA for the common gate and 12 uA for the mirror
Xfold_source_p fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 nf=36
+ ad=5.22 as=5.22 pd=56.88 ps=56.88
Xfold_source_n fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 nf=36
+ ad=5.22 as=5.22 pd=56.88 ps=56.88
* The pfet cascode in weak inversion keeps the fold node still while the mirror
* gate swings 0.4 V, so the fold source and the common gate stay saturated.
Xfold_cascode_p mirror_gate_p cascode_bias fold_p fold_p sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=6
+ ad=4.64 as=4.64 pd=35.48 ps=35.48
Xfold_cascode_n mirror_gate_n cascode_bias fold_n fold_n sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=6
+ ad=4.64 as=4.64 pd=35.48 ps=35.48

* Cascoded mirror
* one small finger, because the gate capacitance sets the IM3 at 3 MHz
* The mirror is 1:1, so its single-finger input is kept below the three-unit rule.
Xmirror_in_p mirror_in_p mirror_gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1.5 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmirror_out_p mirror_out_p mirror_gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1.5 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmirror_in_n mirror_in_n mirror_gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1.5 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmirror_out_n mirror_out_n mirror_gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1.5 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* weak inversion, so one gate node biases both the mirror and its cascode
Xcascode_in_p mirror_gate_p mirror_gate_p mirror_in_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode_out_p outp mirror_gate_p mirror_out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode_in_n mirror_gate_n mirror_gate_n mirror_in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode_out_n outn mirror_gate_n mirror_out_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Loads
* 10 kOhm
Xload_p vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=9.1
Xload_n vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=9.1

.ends out
