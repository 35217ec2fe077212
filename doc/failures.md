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

## Measurement and benches

- **Two-tone source left open.** The mixer's tone sources were chained through one node too many, which left the
  transconductor's input floating (a singular matrix). The chain now has one node fewer than tones.
- **Per-device noise names come in two forms.** ngspice prints a MOS as `onoise_total.m.PATH` and a resistor as
  `onoise_total_r.PATH`, and one rail device reports NaN. The share parser reads both forms and lists a NaN device
  apart.
- **Supply power figure missing.** `{vdd}` is not expanded inside `.control`, so the power deck printed no figure. It
  now averages v(vdd) over the same window.
