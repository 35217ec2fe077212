* Input transconductor

.subckt gm vdd vss inp inn outp outn ibias

* Take the master current
* 1 um fingers at 2 uA, L=8 for low gds
Xmaster master_drain ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=5
+ ad=1.45 as=1.45 pd=12.9 ps=12.9
* The cascode is an npair replica, so the master drain sits at the nfet tail
* level and the tails copy the master without a Vds error.
Xmaster_cascode ibias ngate_bias master_drain vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=5
+ ad=5.8 as=5.8 pd=42.9 ps=42.9

* Derive the pfet tail bias
Xreference reference_drain ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference_cascode pbias ngate_bias reference_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* L=2 leaves the tails enough headroom at 1.62 V
Xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Set the npair gate level
* The npair sources sit on a 0.4 V drop, which keeps both the nfet tails and
* the npair saturated between the 0.66 V and 0.75 V output levels.
Xreplica_feed ngate_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreplica ngate_bias ngate_bias replica_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 200 kOhm
Xreplica_drop replica_source vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* Split tails
* 16 uA each, fingers as in their references
Xptail_p psource_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8
+ ad=4.64 as=4.64 pd=36.64 ps=36.64
Xptail_n psource_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8
+ ad=4.64 as=4.64 pd=36.64 ps=36.64
Xntail_p nsource_p ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=8
+ ad=2.32 as=2.32 pd=20.64 ps=20.64
Xntail_n nsource_n ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=8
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
* 700 kOhm sets the high-pass corner near 100 kHz. The pfet gates sit at vss,
* which leaves the pfet tails 0.45 V at 1.62 V and slow-cold.
Xbias_pp pgate_p vss vss sky130_fd_pr__res_high_po w=0.35 l=700
Xbias_pn pgate_n vss vss sky130_fd_pr__res_high_po w=0.35 l=700
Xbias_np ngate_p ngate_bias vss sky130_fd_pr__res_high_po w=0.35 l=700
Xbias_nn ngate_n ngate_bias vss sky130_fd_pr__res_high_po w=0.35 l=700

.ends gm
