* Synthetic filter blocks

* bias and rails, each output held by a plain resistor
.subckt bias vdd vss trim0 trim1 trim2 trim3 irail igm iout ishift
R0 trim0 vss 1Meg
R1 trim1 vss 1Meg
R2 trim2 vss 1Meg
R3 trim3 vss 1Meg
Rrail irail vss 1Meg
Rgm igm vss 1Meg
Rout iout vss 1Meg
Rshift ishift vss 1Meg
.ends bias

.subckt rail vdd vss vl vgp irail ishift
Rvl vl vss 1Meg
Rvgp vgp vss 1Meg
.ends rail

* transconductor
* 9 kOhm input loads leave 0.9 of the mixer drive behind the 1 kOhm source resistors
* 100 uS differential with a cubic term set by the header's cubic parameter
* 20 kOhm and 5.3 pF output impedance, a pole at 1.5 MHz, so that the tones see different currents
.subckt gm vdd vss inp inn outp outn ibias
Rinp inp vss 9k
Rinn inn vss 9k
Bp vss outp I = 5e-5 * (v(inp, inn) + {cubic} * v(inp, inn) ^ 3)
Bn vss outn I = -5e-5 * (v(inp, inn) + {cubic} * v(inp, inn) ^ 3)
Rop outp vss 20k
Ron outn vss 20k
Cop outp vss 5.3p
Con outn vss 5.3p
.ends gm

* low section
* 5 kOhm input resistance, gain 2 through a 1 kOhm and 80 pF pole at 2.0 MHz
.subckt biquad_lo vl vss vgp inp inn outp outn
Rinp inp vss 5k
Rinn inn vss 5k
Ep drivep vss inp vss 2
En driven vss inn vss 2
Rp drivep outp 1k
Rn driven outn 1k
Cp outp vss 80p
Cn outn vss 80p
.ends biquad_lo

* high section
* gain 1.5 through a 1 kOhm and 53 pF pole at 3.0 MHz
.subckt biquad_hi vl vss vgp inp inn outp outn
Ep drivep vss inp vss 1.5
En driven vss inn vss 1.5
Rp drivep outp 1k
Rn driven outn 1k
Cp outp vss 53p
Cn outn vss 53p
.ends biquad_hi

* output stage, gain 0.8
.subckt out vdd vss vl inp inn outp outn iout
Ep outp vss inp vss 0.8
En outn vss inn vss 0.8
.ends out
