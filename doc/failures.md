# Design failures

Each entry is a failure met while designing, with its cause and the fix that was kept.

## Differentiator and biquads

- **pfet_01v8 would not conduct at a usable VGP.** At L = 1 um the bulk-driven pfet has |Vth| near 0.95 V, so with
  VL near 0.9 V its gate would need to sit below vss. The pfet now has a short channel (W = 6 um, L = 0.2 um per
  unit), which puts VGP at 0.18 V at typical and keeps it above vss at slow-cold.
- **pfet length on a model bin edge.** L = 0.18 um lies on the boundary between two pfet_01v8 bins, and at the slow
  and fast corners the current differed by about 6 % depending only on how the size was written. L moved to 0.2 um.
- **Y-node gate capacitance set a low second pole.** With nfet units of W/L = 1/4 um the gates on Y put a parasitic
  pole near 34 MHz, and the differentiator's high-frequency gain peaked at 0.32 instead of 0.44. The unit became
  W/L = 0.5/2 um, the same ratio with a quarter of the gate area.
- **High-frequency plateau from the three-inverter loop.** D1, D2 and the Z mirror form a loop of three inverting
  stages above the MIM corners. The first fitted section rose back to -9 dB below its peak near 100 MHz. A 0.8 pF MIM
  from X1 to vss makes that node's pole dominant, and the response now stays more than 25 dB below the peak there.
- **Output copies set the chain gain far off.** With the first copy ratios the chain peaked at +3.7 dB, and after
  the pfet change at -4.1 dB. The cascade copies were resized (biquad_lo 6 and 3 units, biquad_hi 4 and 2) and the
  MIMs fitted again on the whole chain.
- **Operating-point vectors vanish after an AC run.** In the differentiator bench the formula values computed from
  `@device[gm]` read as missing after `ac`, because ngspice switches to the AC plot. They are now computed and printed
  right after `op`.
- **ngspice pole-zero analysis gives up.** `pz` on one biquad half stops at its iteration limit and prints
  meaningless roots. The poles bench instead inverts the node impedance matrix measured by AC and solves for the
  roots of G + sC.
- **A spurious right-half-plane root near 30 MHz.** The G + sC reduction at 1 MHz gave a real root at +33 MHz in each
  section, while a 1 ns current kick into Z decays at once in a transient. The devices' body-resistance networks make
  the reduced admittance depart from G + sC at high frequency, so the poles bench judges only roots below 10 MHz and
  leaves the rest to the step runs.

## Bias and rail

- **Narrow-width threshold shift in the trim branches.** The models shift the threshold with each instance's total
  width, 3.9 % for nfets and 1.7 % for pfets between one finger and 32 to 46 fingers at the slow and fast corners,
  which made the trim steps alternate by bit. Every device that sets a trim ratio is now its own identical
  instance.
- **Centre drift with temperature from the trim units.** Units of 7 um fingers made irail fall 8 % against the
  master current from 0 to 70 C, and the centre drifted by -5.1 and +4.4 %. The units now use the core's 2 um
  fingers, and the drift is within 1.6 %.
- **Trim range too narrow for the fast corner.** The centre follows the core current with an exponent of about 0.7,
  not 1, because the pairs sit in moderate inversion, so a +-30 % current trim could not bring the fast corner down
  (code 0 still gave 3.17 MHz). The law became (31 + code) / (46 - code) and the rail's well shift was taken off the
  trim, which also raised the exponent to about 0.75.
- **Well bias followed the trim code.** The rail's 0.2 V shift came from a trimmed unit current through a resistor,
  so it spanned 0.14 to 0.31 V over the codes. It now comes from an untrimmed current (ishift).
- **VGP servo offset.** A single-stage amplifier, with its output near 0.17 V, had 8.6 mV of offset and a 15 %
  error in the core current. Two stages with matched levels leave 0.15 mV.
- **Slow recovery of VL.** A 2 to 4 pF dominant capacitor on the VL loop left 3.6 % of a load step after 10 us at
  the slow corner. It is 1 pF now.
- **Start-up charger switched off too early.** Gated from the pfet mirror's gate, it stopped before the cascodes
  conducted. It is gated from the cascode bias now.
- **Trim bench stopped with a time step too small.** All bits switched within 50 ns at the 7 to 8 code change. The
  bench uses 500 ns edges.
- **Drain sensitivity of the weak-inversion mirrors.** irail moved 1.5 % over the supply range. Cascodes bring it to
  1.0 %.

## Transconductor and output stage

- **Plain degenerated pair too distorting.** With plain nfet sinks the PMOS pair gave -52 dBc at 16 uA per tail.
  The sinks became a second degenerated pair from the same inputs, which gives -71 dBc for no extra current.
- **Mirror gate capacitance.** Six-finger L = 4 um mirror devices gave 12 degrees of lag and -50 dBc at 3 MHz. One
  0.84/1.5 um finger with small cascodes replaced them.
- **Fold-node swing.** A low-voltage cascode mirror let the fold node swing 0.4 V and pushed the common gate into
  triode. A weak-inversion pfet cascode now sits between the fold node and the mirror.
- **pfet bias starvation at 1.62 V.** The pfet bias reference sat at 0.3 V at the slow corner and starved every
  pfet current by 6 to 17 %. An nfet follower closes the diode now.
- **Common-gate body effect.** The common-gate nfet needs 0.65 V of Vgs, so its booster output reaches 1.42 V at the
  slow corner and the input impedance rises to 1.2 kOhm there. Not fixed.

## Measurement and benches

- **IM3 leaked from DC.** A record of whole tone periods that kept its closing sample leaked the 1.7 V output level
  into the IM3 bins (-38 dBc). The last sample is dropped and the mean removed.
- **ngspice exits 0 after some errors.** Two runs that logged errors exited 0, so the runner reads the log before
  the exit code.
- **The generic error line hid the device.** ngspice prints 'Error on line N' before 'could not find a valid
  modelname', so the specific patterns are matched first and the device on the line before is named.

- **Two-tone source left open.** The mixer's tone sources were chained through one node too many, which left the
  transconductor's input floating (a singular matrix). The chain now has one node fewer than tones.
- **Per-device noise names come in two forms.** ngspice prints a MOS as `onoise_total.m.PATH` and a resistor as
  `onoise_total_r.PATH`, and one rail device reports NaN. The share parser reads both forms and lists a NaN device
  apart.
- **Supply power figure missing.** `{vdd}` is not expanded inside `.control`, so the power deck printed no figure. It
  now averages v(vdd) over the same window.
