* Input transconductor

.subckt gm vdd vss inp inn outp outn ibias

* Take the master current
* five 1 um fingers at 2 uA, L=4 so that the nfet tails fit under 0.35 V
Xmaster master_drain ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=5
+ ad=1.45 as=1.45 pd=12.9 ps=12.9
* The cascode is an npair replica, so the master drain sits at the nfet tail
* level and the tails copy the master without a Vds error.
Xmaster_cascode ibias ngate_bias master_drain vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=5
+ ad=5.8 as=5.8 pd=42.9 ps=42.9

* Start the bias loop
* The cascode gate and pbias can hold each other at zero current, with ibias pulled to the
* supply. The follower then lifts ngate_bias from ibias, and once the master conducts it sits
* about 0.16 V below ngate_bias, far under its threshold.
Xstart vdd ibias ngate_bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Derive the pfet tail bias
Xreference reference_drain ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference_cascode pbias ngate_bias reference_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* three 1 um units, the tails 24 each
Xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=3
+ ad=0.87 as=0.87 pd=7.74 ps=7.74

* Set the npair gate level
* The replica drop puts the npair sources 0.27 to 0.34 V above vss, which keeps
* the npair saturated at the 0.67 V output level of fast_hot.
Xreplica_feed ngate_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=3
+ ad=0.87 as=0.87 pd=7.74 ps=7.74
* one unit, because it sets a level and no current is copied from it
Xreplica ngate_bias ngate_bias replica_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 80 and 70 kOhm, the tap sets the pfet gate level
Xreplica_drop replica_source pgate_level vss sky130_fd_pr__res_high_po w=0.35 l=80
Xreplica_tap pgate_level vss vss sky130_fd_pr__res_high_po w=0.35 l=70

* Split tails
* 16 uA each, in the units of their references
Xptail_p psource_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=24
+ ad=6.96 as=6.96 pd=61.92 ps=61.92
Xptail_n psource_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=24
+ ad=6.96 as=6.96 pd=61.92 ps=61.92
Xntail_p nsource_p ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=8
+ ad=2.32 as=2.32 pd=20.64 ps=20.64
Xntail_n nsource_n ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=8
+ ad=2.32 as=2.32 pd=20.64 ps=20.64

* Drive the pfet pair
* moderate inversion at 16 uA, L=2 for output conductance, wells on sources
Xppair_p outn pgate_p psource_p psource_p sky130_fd_pr__pfet_01v8 w=64 l=2 nf=16
+ ad=18.56 as=18.56 pd=137.28 ps=137.28
Xppair_n outp pgate_n psource_n psource_n sky130_fd_pr__pfet_01v8 w=64 l=2 nf=16
+ ad=18.56 as=18.56 pd=137.28 ps=137.28
* 27 kOhm, half of the 100 uS
Xpdegen psource_p psource_n vss sky130_fd_pr__res_high_po w=0.35 l=26

* Drive the nfet pair
* The nfet sinks that take the pfet pair's DC are driven from the same input, so
* each pair carries half the signal current. This gains about 20 dB of IM3 over
* plain sinks for no extra current.
Xnpair_p outn ngate_p nsource_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=8
+ ad=9.28 as=9.28 pd=68.64 ps=68.64
Xnpair_n outp ngate_n nsource_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=8
+ ad=9.28 as=9.28 pd=68.64 ps=68.64
Xndegen nsource_p nsource_n vss sky130_fd_pr__res_high_po w=0.35 l=26

* Couple the inputs
* 2 pF each
Xcouple_pp inp pgate_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xcouple_pn inn pgate_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xcouple_np inp ngate_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xcouple_nn inn ngate_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Bias the gates
* 700 kOhm sets the high-pass corner near 100 kHz. The pfet gates sit on the
* 0.13 to 0.16 V tap rather than on vss, which lifts the pfet pair's drain
* margin at fs_hot and still leaves the pfet tails 0.3 V at sf_cold.
Xbias_pp pgate_p pgate_level vss sky130_fd_pr__res_high_po w=0.35 l=700
Xbias_pn pgate_n pgate_level vss sky130_fd_pr__res_high_po w=0.35 l=700
Xbias_np ngate_p ngate_bias vss sky130_fd_pr__res_high_po w=0.35 l=700
Xbias_nn ngate_n ngate_bias vss sky130_fd_pr__res_high_po w=0.35 l=700

.ends gm
