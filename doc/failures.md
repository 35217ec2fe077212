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

## Second cut

- **Block decks read a model copy under /tmp.** Eight block decks included a model file that existed only on the
  machine where they were written, so sign-off failed in a fresh clone. The includes are gone, because signoff
  supplies the models, and so are the decks' own `.param vdd=1.8` lines, which left two supply values in each run.
- **Two-tone drive 2 to 3 % small.** The mixer amplitude came from the transconductor's short-circuit current
  (100.3 uS), while 97.1 to 98.0 uS enters biquad_lo. The bench now senses that current through 0 V sources in its
  own copy of the top level. The first cut's IM3 at typical reads -24.5 dBc instead of -25.3.
- **A resistor from the X level gave no falling term.** At 2 uA the X level rises with temperature (0.723, 0.727
  and 0.733 V at 0, 27 and 70 C), so a resistor from it to vss adds a flat current. The flat shift now takes its
  falling part from the weak-inversion Vgs of the diode XMD.
- **The well shift followed the trim code again.** A first version fed the shift from a trimmed unit current, and
  the shift ran from 0.269 to 0.283 V over the codes. Every current of the shift network is now the untrimmed
  ishift, and the shift moves by 1.3 mV at most over the codes.
- **A larger shift broke the passband.** With the first cut's MIMs, the 0.276 V shift gave 2.38 dB of ripple at
  typical and a single passband maximum at slow_cold and fs_hot. The cause is the shift's value, since the old
  rail with a longer XRS gave the same. The MIMs are refitted by `make fit` after every change to the core.
- **Estimated loads moved the centre by -1.4 %.** The MIMs written as their 2 x 2 unit arrays and the well, plate
  and wire estimates moved the typical centre from 3.016 to 2.972 MHz. `make fit` brought it back.
- **Q spread over process and temperature at the flat shift.** After the refit, the ripple ran from 0.36 dB
  (fast_hot) to 1.73 dB (slow_cold), and the trimmed section Q from 2.42 to 3.31. The drain conductance of the
  0.2 um pfets loads X2 and Z through 13 copy units each and moves with process and temperature. The first cut's
  shift, smaller at 0 C, had hidden it. A 0.25 um pfet narrowed the ripple to 0.91 to 0.94 dB but sits on a model
  bin edge and left VGP at 46 mV at sf and 0 C. At 0.23 um VGP was 48 mV at the code sf_cold picks, and two 5.5 um
  fingers at 0.23 um brought the spread back (1.62 dB at slow_cold). The pfet is now 6.6/0.22 um: ripple 0.39 to
  1.19 dB at the five corners and VGP at least 56 mV at the codes picked (response and chain_op benches).
- **Chain gain fell with the longer pfet.** After the refit the chain peaked at -2.25 dB, because the node
  conductances fell while the X1 shunt MIM did not. biquad_lo's output copies went from 6 and 3 to 8 and 4 units.
- **Worst mismatch sample at 2.004 dB.** Fitted to the 1 dB reference, sample 17 of the typical mismatch run read
  2.004 dB against the 2 dB row. `make fit` now aims at a 0.9 dB Chebyshev: worst sample 1.85 dB at typical,
  ripple 1.19 dB at slow_cold and 0.39 dB at fast_hot, where both maxima remain.
- **The fit stalled on an overshooting step.** A full Gauss-Newton step from far off raised the misfit and the
  fit stopped there. A step that does not improve is now halved, up to four times.
- **The line model stopped running on the second cut.** It still imported the noise-share parser from the noise
  bench after that parser moved into `smidge.spice`, and it looked for one MIM per differentiator where there are
  now four units. It now takes the parser from `smidge.spice` and sums a MIM's units into one capacitor. On the
  second cut it agrees with ngspice AC to 0.05 % and with the noise bench to 0.1 % (299.8 against 300.1 uV).
- **The line bench could not read the extracted biquad_hi.** It named the schematic's hierarchical nets
  (xdut.xhi.xp.z), while the extraction is flat (xdut.xhi.xp_z), holds one device a finger and carries its own
  capacitors between nets. The bench now matches each extracted finger and MIM unit to its schematic device by model
  and nets, reads the operating point of one finger drawn the same way round, and gives every finger's noise back to
  its pair. A capacitor to the other half counts twice in the differential mode and not at all in the common mode.
  At typical with biquad_hi extracted, the model agrees with ngspice AC to 0.05 % at every node, with the noise
  bench to 0.1 % (326.1 against 326.5 uV, 46.24 dB both) and with the line bench's transients to 1.2 dB at a
  quarter of the drive. At full drive it reads 1.2 dB less IM3 at 2.4 MHz and 2.3 dB more at 3.6 MHz than the
  transistors (`make merit` runs of 2026-12-24 on commit e208831, `doc/line_model.txt`).
- **The fit could read the next section's capacitor.** A section without its XD2 line took biquad_hi's side
  instead. The pattern now stops at the section's `.ends`, and a test covers it.

## IM3 and dynamic range

Both rows are judged with the figure DR + 0.23 |IM3|, which is constant along the line that scaling the core
current traces (52.2 to 52.4 dB in the first cut) and must reach 61.2 dB for both limits. Each idea was judged first
on the model of both sections in `doc/line_model.py`, whose results on the first cut at typical
(`doc/line_model.txt` as of commit 0aca52b) agree with ngspice AC to 0.05 % at every node and with the noise bench
to 0.1 %. Its third-order IM3 agrees within 0.6 dB at a quarter of the drive and reads 3.5 to 4.5 dB optimistic at
full drive, where higher orders count.

| design | what changed | corner | IM3 (dBc) | DR (dB) | power (mW) | figure (dB) | worst mismatch ripple (dB) |
|---|---|---|---|---|---|---|---|
| first cut | as landed before this round, measured with the repaired benches | typical | -24.5 | 46.4 | 1.117 | 52.1 | 1.96, 20 of 20 samples |
| | | slow_cold | -22.4 | 46.4 | 0.867 | 51.5 | 1.96, 2 of 20 with one maximum |
| attempt 1, kept | well shift 0.276 V flat, pfet 6.6/0.22 um, estimated loads, refitted | typical | -29.9 | 46.2 | 1.141 | 53.0 | 1.85, 20 of 20 |
| | | slow_cold | -31.9 | 46.0 | 0.909 | 53.3 | 2.54, 2 of 20 with one maximum |
| attempt 2 | input at Z of both sections, output copies resized for the same chain gain | typical | -19.8 | 50.6 | 1.097 | 55.1 | 1.74, 1 of 20 with one maximum |
| | | slow_cold | -20.5 | 50.5 | 0.873 | 55.2 | 2.39, 3 of 20 with one maximum |
| attempt 3 | copy into X2 isolated from X2 by ideal elements, a bound for any cascode | typical | -28.2 | 46.7 | 1.162 | 53.2 | not run |
| | | slow_cold | -30.0 | 46.5 | 0.927 | 53.4 | not run |

The runs are `signoff sim signoff/smidge.toml twotone noise power response --corner typical,slow_cold --samples 20`
of 2026-12-24 on the schematic: the first cut with `design/` taken from its landed commit, attempt 1 on the design
as committed, and attempts 2 and 3 with `doc/attempts/input_at_z.patch` and `doc/attempts/isolated_copy.patch`
applied to the commit that added them. Attempt 3 was run without mismatch samples, because its ideal
elements have none.

- **Attempt 1** was made for the design review's D3 and for the Q spread above, and its effect on the line was
  measured afterwards rather than judged first on the model. The larger shift gives the pfets of the copies into
  X2 more room at the X2 peaks, and the longer pfet lowers their drain conductance. It moved the figure 0.9 dB up at
  typical and 1.8 dB at slow_cold.
- **Attempt 2** gained 1.5 dB on the model and was sized. The Z mirror's gain of 2 then acts on the input, so the
  loops carry twice the signal against the same noise sources. It reaches 55.1 dB, 2.1 dB above attempt 1, but the
  gain comes from the level in the loops, which the figure rewards (twice the level moves DR by 6 dB and IM3 by
  12 dB, 3.2 dB of figure), and IM3 falls to -19.8 dBc. One typical mismatch sample loses its second passband
  maximum, so the mismatch row, which the first cut met, fails. It is not kept.
- **Attempt 3** checks the cascode on the copies into X2. The model showed no gain for an nfet cascode (-0.06 dB)
  and -0.28 dB for a copy whose drain is held still, but the pfets' loss of margin at the X2 peaks lies beyond
  third order, so the bound was run on transistors. It gains 0.2 dB at typical and 0.1 dB at slow_cold with the
  chain 0.7 dB louder, so no cascode on that copy can move the line.
- **Judged on the model only** (figure change against the refitted first cut): an nfet cascode on the copies into
  X2 -0.06 dB, an X2 pair of 6 units -0.19 dB, the input at Z of biquad_lo alone -0.51 dB, the input at X2 -13.4 dB,
  the transconductor's DC reused in lo X1 -0.82 dB, twice the level into biquad_hi -0.09 dB, and half the copy into
  X2 with twice the Z gain -3.2 dB. None was sized.
- **The model's own trials** of the input at Z on the first cut (line-try1 and line-try2 in those results) are kept as
  `doc/attempts/line_try1.patch` and `doc/attempts/line_try2.patch`. Their chain gains bracket the first cut's, and
  between them the idea gains a few tenths of a dB, which attempt 2 confirms at a matched gain on the repaired design.

Nothing tried moves the line by more than about 1 dB at a fixed level in the loops, against the 8.2 dB still
missing at typical, so IM3 and dynamic range stay in `signoff/pending` with attempt 1's figures.

### The price of both limits

The figure above rewards the signal level in the loops. At a fixed power, a level L dB higher moves DR by L dB and
IM3 by 2L dB, so DR + 0.23 |IM3| rises 0.54 dB for each dB of level. Attempt 2 led by it for that reason and lost
10 dB of IM3. Designs are now ranked by DR + 0.5 |IM3|, which a change of level leaves in place. Both limits need
72 dB of it at every corner (52 dB of DR and 40 dB below the tones), and a design at exactly 72 dB meets both at one
level only, with no margin. The table puts every recorded design and trial through it, with the core of the kept
design scaled by the scale bench.

<!-- merit: generated by doc/merit.py; do not edit by hand -->

| design | run | typical IM3 (dBc) | DR (dB) | power (mW) | DR + 0.5 abs(IM3) (dB) | slow_cold IM3 (dBc) | DR (dB) | power (mW) | DR + 0.5 abs(IM3) (dB) |
|---|---|---|---|---|---|---|---|---|---|
| first cut | attempts | -24.50 | 46.40 | 1.117 | 58.65 | -22.40 | 46.40 | 0.867 | 57.60 |
| attempt 1, kept | attempts | -29.90 | 46.20 | 1.141 | 61.15 | -31.90 | 46.00 | 0.909 | 61.95 |
| attempt 2, input at Z | attempts | -19.80 | 50.60 | 1.097 | 60.50 | -20.50 | 50.50 | 0.873 | 60.75 |
| attempt 3, copy into X2 isolated | attempts | -28.20 | 46.70 | 1.162 | 60.80 | -30.00 | 46.50 | 0.927 | 61.50 |
| first cut, two-tone drive 2 to 3 % small | line-try | -25.31 | 46.41 | 1.117 | 59.06 | not run | not run | not run | not run |
| line-try1, input at Z | line-try | -15.26 | 49.85 | 1.088 | 57.48 | not run | not run | not run | not run |
| line-try2, input at Z, lo Y1 copy at 3 units | line-try | -15.59 | 48.12 | 1.081 | 55.91 | not run | not run | not run | not run |
| first cut, refitted | model | -26.16 | 46.28 | 1.117 | 59.36 | not run | not run | not run | not run |
| nfet cascode on the copies into X2 | model | -26.02 | 46.24 | 1.117 | 59.25 | not run | not run | not run | not run |
| copies into X2 isolated from X2 | model | -26.55 | 45.91 | 1.117 | 59.18 | not run | not run | not run | not run |
| X2 pair of 6 units | model | -24.36 | 46.50 | 1.139 | 58.68 | not run | not run | not run | not run |
| input at Z of both sections | model | -17.62 | 49.77 | 1.089 | 58.58 | not run | not run | not run | not run |
| input at Z, lo Y1 copy at 3 units | model | -18.33 | 47.91 | 1.081 | 57.07 | not run | not run | not run | not run |
| input at Z of biquad_lo | model | -19.00 | 47.42 | 1.096 | 56.92 | not run | not run | not run | not run |
| input at X2 of both sections | model | -40.03 | 29.74 | 1.226 | 49.75 | not run | not run | not run | not run |
| transconductor DC in lo X1 | model | -24.62 | 45.81 | 1.045 | 58.12 | not run | not run | not run | not run |
| twice the level into biquad_hi | model | -14.90 | 48.78 | 1.161 | 56.23 | not run | not run | not run | not run |
| half the copy into X2, twice the Z gain | model | -28.78 | 42.47 | 1.081 | 56.86 | not run | not run | not run | not run |
| kept, biquad_hi extracted | make merit | -31.77 | 45.56 | 1.141 | 61.45 | -33.61 | 45.56 | 1.109 | 62.37 |
| kept, biquad_hi extracted, core times 2 | make merit | -42.89 | 42.73 | 1.993 | 64.18 | -44.67 | 42.74 | 1.993 | 65.08 |
| kept, biquad_hi extracted, core times 3 | make merit | -49.76 | 41.03 | 2.845 | 65.91 | -51.77 | 41.05 | 2.878 | 66.94 |

The runs are:

- attempts: `signoff sim signoff/smidge.toml twotone noise power response --corner typical,slow_cold --samples 20` of 2026-12-24 on the schematic, the runs of the attempts table above.
- line-try: `signoff sim signoff/smidge.toml BENCH --corner typical -j 2` of the twotone, noise and power benches on the first cut and on the branches line-try1 and line-try2 (`doc/attempts/line_try1.patch` and `line_try2.patch`), on the schematic and before the two-tone drive was repaired, named in `doc/line_model.txt` as of commit 0aca52b. Their folders are lost, and slow_cold was never run.
- model: the line model on the first cut at typical, every idea with C1 and C2 refitted and carrying the first cut's excess over third order (`doc/line_model.txt` as of commit 0aca52b). The model was never run at slow_cold.
- make merit: 2026-12-24 on commit cf7470b, `signoff sim signoff/smidge.toml twotone noise power scale --corner typical,slow_cold --samples 0`, with biquad_hi extracted. The scale bench runs the power, noise and twotone benches on a copy of the netlist in which every pair, MIM unit and estimated or extracted capacitance of both sections is taken 2 and 3 times.

Both limits together need 72 dB. The first cut's recorded scaling gives 11.25 dB a decade of core current, and the runs give the slope of each step. The price is carried on once from the design as built at the recorded slope, and once from 3 times the core at the slope of the last step. Its power lies on the straight line of the runs' power against the core factor.

| corner | DR + 0.5 abs(IM3) (dB) | short by (dB) | slope 1 to 2 times (dB a decade) | slope 2 to 3 times (dB a decade) | factor at 11.25 dB a decade | power (mW) | factor from 3 times | power (mW) |
|---|---|---|---|---|---|---|---|---|
| typical | 61.45 | 10.55 | 9.06 | 9.84 | 8.7 | 7.7 | 12.5 | 10.9 |
| slow_cold | 62.37 | 9.63 | 9.01 | 10.56 | 7.2 | 6.6 | 9.1 | 8.2 |

<!-- end of merit -->

Under this merit the kept design ranks first of the three attempts at both corners (61.15 dB at typical, against
60.50 and 60.80 dB), and attempt 1 is the one change that raised it, by 2.5 dB at typical and 4.35 dB at slow_cold
over the first cut. Attempts 2 and 3 lost 0.65 and 0.35 dB at typical. No trial on the model or on transistors
raised it over the design it started from. The line-try runs lost 1.6 and 3.2 dB, and the model's ideas on the
first cut lost 0.1 to 9.6 dB. The design as it stands (0.75 dB fit and the stopband delay of biquad_lo, commit
cf7470b) gives 61.45 dB at typical and 62.37 dB at slow_cold on transistors. On the line model, the same design
reads 43.9 dB of DR against the transistors' 45.6 dB, so the model stands for it only to about 2 dB, and its ideas
on it (`doc/line_model.txt`, from the same `make merit` run) were not run on transistors. The one that reads
higher there, twice the level into biquad_hi (+2.1 dB), moves signal level between the sections.

Scaling the design gains less than the first cut's recorded slope. From 1 to 2 times the core the merit gains 9.1
dB a decade at typical and 9.0 dB at slow_cold, and from 2 to 3 times 9.8 and 10.6 dB. At typical, IM3 falls 36.9
and 39.0 dB a decade over the two steps, against the first cut's 41.5 dB, while DR falls 9.4 and 9.7 dB. At full
drive the design's higher orders partly cancel its third-order product at 3.6 MHz, and that help fades as the swing
shrinks. The first cut's excess went the other way (4.4 dB above third order at 2.4 MHz), so its IM3 fell faster
than 40 dB a decade. From 2 times up, the scaled transistors lie within 0.6 dB of the line model's third-order
merit, and the slope nears the 10 dB a decade of a third-order node (IM3 -40 dB and DR -10 dB a decade).

Meeting both limits on this structure therefore costs about 12 times the core current, more than the 9 times that
the recorded slope gives. Carried on from 3 times at typical, it is 12.5 times and 10.9 mW, and the line model's
third-order rows up to 20 times give 10.5 times and 9.4 mW. slow_cold needs 9.1 times. The 0.9 dB fit before the
stopband delay (commit e208831, the same run) needed 15.5 times and 13.5 mW, from 61.19 dB at typical. The
sections' MIM area grows by the same factor, from about 14 pF in both sections today to about 0.08 mm2
(calculated). The scale runs leave the bias, rail, transconductor and out stage as they are, and at 12 times the VL
follower would carry about 6 mA, which no run checks. In the datasheet's results tables (`signoff run` on commit
2d2518f), fast_hot and fs_hot give 61.2 and 61.6 dB against typical's 61.4 dB. They were not run scaled.
IM3 and dynamic range stay in `signoff/pending`.

## Transconductor linearity and out stage headroom

These entries answer the design review, second review, D6 to D8. The figures are from the schematic, from
`signoff sim signoff/smidge.toml BENCH --corner typical,slow_cold,fast_hot,sf_cold,fs_hot` runs of 2026-12-24.

- **Transconductor IM3 at the hot corners.** The twotone bench read -57.7, -59.7, -43.7, -58.0 and -48.8 dBc for the
  transconductor alone at typical, slow_cold, fast_hot, sf_cold and fs_hot. The gm_op bench did not show it (-56.5
  dBc at fast_hot), because its load is a 20-unit diode that hardly swings. The cause is not the degeneration
  either. With its outputs held at their DC level, an intermediate version gave -75 dBc at fast_hot. In the filter,
  biquad_lo's input swings up to 0.13 V per side with products of its own at -25 dBc, and that swing reached pairs
  with little room. At fast_hot the nfet pair had 0.22 V across it against a 0.12 V saturation voltage, because its
  sources sat at 0.45 V, where the L = 8 um nfet tails needed them. At fs_hot the pfet pair had 0.26 V against 0.13
  V, because its gates sat at vss while the fast pfet's Vgs fell. The nfet tails and their master are now L = 4 um,
  the replica drop is 150 kOhm instead of 200 kOhm, and the nfet sources sit at 0.27 to 0.34 V. The pfet gates are
  biased from a tap of that drop at 0.13 to 0.16 V, and the pfet tails use 1 um units at a lower overdrive, so they
  keep 0.3 V at sf_cold. The transconductor now reads -60.0, -61.2, -56.1, -59.4 and -60.9 dBc, with 100.5 uS at
  typical in gm_ac. The supply current rose by 0.4 uA and the dynamic range at typical moved from 46.16 to 46.15 dB,
  with the transconductor's share of the output noise at 1.9 % instead of 1.6 %.
- **Trials that did not help the transconductor.** Each was run at fast_hot on the whole filter, in a working deck
  at code 3 with two 50 mV tones. Twice as wide nfet tails left the IM3 where it was. A wider or longer nfet pair
  lost 1.4 to 1.5 dB, because its larger gate took more of the output swing through Cgd. Without drain junctions the
  IM3 moved by 0.2 dB, and without the wire estimate on gp by 0.4 dB. Moving the signal from the nfet pair to the
  pfet pair with unequal degeneration gained 1 dB and was not kept.
- **Booster out of headroom (D8).** The common-gate nfet_01v8_lvt needs 0.70 V of Vgs with its body effect, so the
  booster's output sat at 1.42 V at slow_cold and its pfet load was 77 mV into triode. The input impedance at 3 MHz
  rose to 1.09 kOhm there and to 307 Ohm at sf_cold, against 185 Ohm at typical, in out_ac at the corner's own rail
  levels. The common gate is now an nfet_03v3_nvt, whose Vgs is -0.21 to -0.03 V, so the booster sits at 0.50 to
  0.71 V and its load keeps 0.68 V or more above its saturation voltage. The input impedance is 98 to 123 Ohm at the
  five corners (out_ac). The rows out_booster_headroom and out_input_impedance keep the case.
- **Transconductor bias dead in some mismatch samples.** In 2 of 20 mismatch samples at slow_cold and 3 at
  sf_cold, the response bench found the filter about 33 dB down with a single passband maximum. In each, the
  transconductor's bias had no current. Its cascode gate (ngate_bias, fed from pbias through Xreplica_feed) and
  pbias (fed through Xreference_cascode, gated by ngate_bias) can hold each other at zero current, with ibias pulled
  to the supply, and the operating point that ngspice found depended on the draw, the code and the netlist. The same
  state appeared with the mended transconductor (slow_cold sample 3). A follower nfet_01v8 from ibias to ngate_bias
  now lifts the cascode gate whenever ibias rises to the supply, and sits about 0.16 V below ngate_bias, far under
  its threshold, once the master conducts. The operating point at code 8 moved by under 1 uV at the five corners.
  The 20 samples at slow_cold now all give a value (worst 2.36 dB, sample 17), and those at sf_cold too (worst
  1.57 dB), in `signoff sim signoff/smidge.toml response --corner slow_cold --samples 20` and the same at sf_cold.
  The start-up bench now loads igm with the real transconductor, so its currents must settle after power-up and
  after each brown-out.
- **Block benches at the typical rail levels.** out_op and out_ac held VL and VGP at their typical levels, so at
  fs_hot the stand-in for biquad_hi sank 11.9 uA into the out stage and the booster and impedance figures meant
  nothing. Both benches now take VL, VGP and iout from the real bias and rail blocks at code 8.
- **One-unit references (D6).** The transconductor's pfet reference was one 2 um finger feeding two tails of eight,
  and the out stage's was one 1 um finger feeding two fold sources of twelve. They are now three units each, and the
  copies are built of the same units (24 per pfet tail, 36 per fold source, 3 per booster load). The pfet copies of
  the out stage sit at a lower overdrive. With the native common gate, the out stage's share of the output noise at
  typical moved from 3.75 to 3.99 %. The transconductor's nfet replica and the out stage's 1:1 mirror keep one unit,
  with their reasons in the netlists.
- **Noise totals of NaN.** In the noise run of the mended transconductor, the channel-noise totals of the reference
  nfet and of the pfet bias diode read NaN, as those of some bias and rail devices did before. Their currents reach
  both halves alike, so their differential output noise is zero to rounding, and ngspice's integration of such a
  spectrum most likely gives the NaN. The band spectrum that the dynamic range is taken from stays finite, and the
  share parser lists these devices apart. The run is `signoff sim signoff/smidge.toml noise --corner typical`.
- **The out stage's own IM3.** The twotone bench now senses the current entering the out stage as well, and
  prints `im3_out_dbc`, the products that the stage adds between that current and the load, with the products
  already in the current carried through the stage's gain and removed. It reads -80.9, -76.2, -87.1, -83.1 and
  -79.9 dBc. out_op driven on both halves at the same 2.35 uA a side reads -76.4 dBc at slow_cold, against
  -76.2 dBc from twotone. A synthetic test with a cubic out stage agrees within 0.1 dB. A first version of that test, with
  received products at -37 dBc, read 0.23 dB apart, because the stage's cubic term also mixes the tones with the
  products it receives. The test now keeps those products near -50 dBc.

## Stability, rail loops and brown-out

The stability bench picks the trim code like the other command benches and runs one transient at 0.2 ns steps: a
1 uA differential step at 5 us and a common-mode step at 25 us into the transconductor's outputs, then a 2 uA, 1 ns
kick into each Z node, 3 us apart. The residual is read at the load as the locked row defines it. The damping is
read at biquad_lo's X1 for the steps and at the kicked Z node and its half's X1 for the kicks. The rail bench
steps the load of VL and the supply, and its post script reads VL, VGP and the core unit's X level at full
precision. These are the entries met while building both benches.

- **The rail residual read exactly 0.** The deck compared `meas` results, and ngspice keeps a measure's result
  with the seven digits that it prints. Around a 1 V level the late window and the final value then round to the
  same number whenever the rail has settled to better than 1 uV, which it had (about 0.1 nV left after 10 us), so
  the figure was a rounding, not a failed measure or a coarse step. The deck now writes the rails with `wrdata` at
  15 digits, the post script takes the residual in double precision (2.8e-4 % at typical), and the step went from
  20 to 1 ns.
- **A filter split made rings of its own.** A Blackman-windowed sinc at 10 MHz, subtracted from the record, left
  its own kernel's sidelobes after every fast edge, which read as a ring of 0.44 on every rail step and 1 to 3 at
  the load. A twiced Gaussian had no sidelobes, but it leaked the onset of the designed response and read a
  synthetic 50 MHz ring of 0.2 as 0.36 to 0.39. The bench now fits the record after the stimulus as a sum of damped
  exponentials (matrix pencil) and keeps the oscillating modes above 10 MHz as the ring. Synthetic rings of 0.2,
  0.35 and 0.5 on a 3 MHz ring read exactly, and the lo and hi rings read the same at Z and at X1 (0.21 and 0.11 at
  typical).
- **The load is no place to judge the loop.** Further down the chain both sections' rings and the out stage's
  arrive together. At typical the peaks of their sum read 0.32 to 0.49 at biquad_hi's X1 and up to 0.43 at the
  load, while biquad_lo's ring reads 0.21 and biquad_hi's 0.11 there on their own. Each event is judged where it
  enters its loop.
- **A window edge is no peak.** A mode that starts partway through a lobe gave its value at the window's first
  sample as a peak (ratios of 0.6 to 0.9 on the rails). Only interior extrema count now.
- **The rails' rings overlap.** After a load step VGP dips 6 mV with VL through the core pfets' gates, bounces
  by 0.4 mV as VL recovers, and then dips 5 mV as the servo corrects, so the peaks of the sum read 13 and 6.7.
  Each mode on its own is damped to 0.004 to 0.17 a half-cycle. The rail bench therefore takes every oscillating
  mode from 250 kHz up as a ring of its own. A 5 pF MIM from VGP to VL, tried so that VGP would follow VL, raised
  the worst mode from 0.14 to 0.23 at typical and was not kept.
- **The brown-out does not stop the bias.** At 0.9 V the core still carries 3.0 uA of rail current at slow_cold and
  5.6 uA at typical, so a dip to 0.9 V measures a recovery, not a restart. The start-up bench now dips a second
  time, to 0.3 V, where the rail current falls to 9 nA at slow_cold, and the brown-out row takes the longer of the
  two. The start-up node falls with VDD to 0.49 V and its MIM still holds it at 0.57 V when VDD is back at 1 V, so
  XMS kicks the core again. The circuit needed no change.

The ratio references of the bias and rail (the design review, second review, D6) are all three units or more
except the one-unit VGP replica, whose error moves every core unit together and is trimmed out, and the cascode
bias diode XPK, which only the start-up sense copies. Both carry the reason beside them.

| row | limit | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| ringing left after 10 us (%) | 1 | 2.6e-6 | 8.5e-6 | 3.0e-6 | 3.9e-6 | 2.4e-6 |
| damping, worst step or kick | 0.35 | 0.215 | 0.213 | 0.205 | 0.216 | 0.210 |
| damping, biquad_hi's Z kicks | printed | 0.111 | 0.116 | 0.102 | 0.107 | 0.113 |
| rail residual after 10 us (%) | 1 | 2.8e-4 | 6.3e-4 | 8.8e-5 | 3.0e-4 | 2.9e-4 |
| rail damping, VL and VGP | 0.35 | 0.137 | 0.165 | 0.155 | 0.100 | 0.177 |
| start-up settling (us) | 20 | 5.05 | 6.91 | 3.28 | 6.56 | 4.09 |
| settling after the brown-outs, the longer (us) | 20 | 4.81 | 5.48 | 4.36 | 4.71 | 5.20 |
| trim code of the stability run | 0 to 15 | 8 | 13 | 3 | 6 | 9 |

The figures are from the schematic, with `signoff sim signoff/smidge.toml BENCH --corner
typical,slow_cold,fast_hot,sf_cold,fs_hot` for BENCH stability, rail_step and startup on the design as committed.
The start-up rows come from the run after the second dip and the transconductor's start-up were added.
biquad_lo's ring sets the worst damping at every corner, and the worst rail ring comes after the load falls from
its nominal value to 0.2 times the core current. You can see each event's figure in the bench's output (`damping_kick_lo_p`, `damping_vgp3` and so on).

The figure follows the loop. With biquad_lo's X1 shunt cut from four MIM units to one (0.2 pF) on a copy of the
netlist, the typical run read 0.350 for biquad_lo's ring and 0.110 for biquad_hi's, while the residual stayed at
1.7e-6 %.

## Mismatch at every corner

The locked mismatch row is judged at typical only. The project's row `ripple_mismatch_corners` holds the same
figure, limit and 20 samples at the four other corners, so that every corner prints its worst sample. The runs below
are `signoff sim signoff/smidge.toml response --corner CORNER --samples 20 -j 2 --out build/base_CORNER` of
2026-12-24 on the design as committed (schematic, default seeds). The same runs made again at the end
(`--out build/final_CORNER`) gave the same value for every sample.

| corner | nominal ripple (dB) | worst sample (dB) | samples over 2 dB | samples without a value |
|---|---|---|---|---|
| typical | 0.91 | 1.85 (sample 17) | none | none |
| slow_cold | 1.19 | 2.54 (sample 17) | 3, 6, 17 | 2, 20 |
| fast_hot | 0.39 | 0.85 (sample 3) | none | none |
| sf_cold | 0.82 | 1.71 (sample 17) | none | 2, 3, 20 |
| fs_hot | 1.03 | 1.66 (sample 17) | none | none |

A sample without a value failed with a single passband maximum. Two causes were found, and only the second lies in
the sections.

### Transconductor bias collapse

In every sample without a value, the operating point of the transconductor's bias has no current: `igm` sits at the
supply, `ngate_bias` at 0.18 to 0.28 V and `pbias` near 1.0 V. The loop formed by `Xreference_cascode` (gated by
`ngate_bias`) and `Xreplica_feed` (gated by `pbias`) has a zero-current state and nothing pulls it out, so the
operating point that ngspice finds depends on the mismatch draw, the trim code and the rest of the netlist. With the
filter dead, the response peaks near -33 dB, and the centre and width read from it mean nothing. Silencing the
mismatch of the bias devices alone (`Xmaster`, `Xreference`, their cascodes, `Xpbias`, `Xreplica` and
`Xreplica_feed`) in slow_cold samples 3 and 20 restores both (2.14 and 1.54 dB), while silencing every device of
both sections does not.

The collapse also steers the trim search. Slow_cold sample 3 collapses at codes 7, 3 and 6 at 27 C, picks code 6
where code 13 is right, and reads 2.12 dB off trim. Typical sample 3 collapses at codes 8, 9 and 11 and passes only
because its search ends on code 7. The same state was found in attempts 1 and 2 below, where it hit other samples
(typical sample 3 in attempt 2). A start-up for that loop was then added to the transconductor (see the
transconductor entries above), and every sample at every corner now gives a value.

### Section mismatch

To find which devices set the rest, each sample's last AC deck was run again with the mismatch of chosen section
devices silenced through the kit subcircuits' `mult` parameter, which divides only the mismatch term, so every
other device keeps its draw and the trim code is held. These reruns were made with scratch scripts under `build/`
that are not kept in the repository. At slow_cold on the committed design:

| devices silenced | sample 6 (dB) | sample 17 (dB) | worst of the 17 samples free of the collapse (dB) |
|---|---|---|---|
| none | 2.01 | 2.54 | 2.54 |
| every nfet of both sections | 1.98 | 2.37 | 2.37 |
| every pfet of both sections | 1.23 | 1.33 | 1.82 |
| every device of both sections | 1.19 | 1.22 | 1.38 |
| Z diode `XZ` | 1.55 | 2.06 | 2.06 |
| Z copy `XZO` | 1.58 | 2.36 | 2.36 |
| X1 pair | 2.41 | 2.22 | 2.41 |
| Y1 pair | 1.75 | 2.46 | 2.46 |
| Y2 pair | 1.90 | 2.39 | 2.39 |
| `XOB` | 2.08 | 2.39 | 2.39 |
| `XO12` | 2.04 | 2.49 | 2.49 |
| `XOC` | 2.11 | 2.51 | 2.51 |

Each row that names an instance silences its nfet and pfet in both sections and both halves. The samples free of
the collapse are all but 2, 3 and 20.

The bulk-driven pfets set most of the spread. A pfet unit (6.6/0.22 um) has about 4.9 mV of threshold spread against
5.5 mV for the nfet unit (0.5/2 um), but works at 2.5 times the nfet's gm/ID (16.6 against 6.7 per volt in the Y1
pair at slow_cold, from the operating point). Their error appears as DC current into the next node and as a shift of
each diode node's current, and it is spread over many devices, with the Z mirror (4-unit diode) the largest single
share. Even nfets of unlimited area leave sample 17 at 2.37 dB, so a larger nfet gate cannot close slow_cold. The
MIM ratio plays no part (the kit gives 0.47 % over the square root of the area in um2, 0.03 to 0.07 % a unit here).
A 0.5 uA DC current into one node of one half moves the slow_cold ripple by up to 0.1 dB at Y1 and Y2, 0.03 dB at Z
and 0.02 dB at X2, and 0.5 uA into X1 of both halves moves it by 0.04 dB. The spread also grows with the nominal
ripple, which is highest at slow_cold (section Q highest at ss and 0 C).

The pfet area cannot grow here without the rail. VGP comes from a replica of one 6.6/0.22 um unit in the rail, so a
longer pfet in the sections carries a different current at the same VGP. Two fingers in series and two in parallel
per unit, tried on the nominal slow_cold deck before any refit, left the trim at its end code (15) and the centre at
2.48 MHz.

### Attempts

| attempt | what changed | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| committed | fit to a 0.9 dB Chebyshev | 1.85 | 2.54, 2 without a value | 0.85 | 1.71, 3 without a value | 1.66 |
| 1 | fit to 0.75 dB (sides 16.03, 12.19, 14.33, 6.50 um) | 1.62 | 2.22, 2 without a value | 0.73 | 1.50, 3 without a value | 1.44 |
| 2 | attempt 1 with the output copies split 6 and 3 units in both sections, refitted (15.97, 12.34, 14.00, 6.47 um) | 1.63, 1 without a value | 2.21, 3 without a value | 0.74 | 1.26, 4 without a value | 1.44 |
| 3 | three variants of attempt 2, on slow_cold samples 6 and 17 only | | see below | | | |

Each cell is the worst sample with a value in dB. The runs are `--out build/a1_CORNER` and `build/a2_CORNER`, made
with the same command as above after `make fit`.

- **Attempt 1** lowered the fit target (`FIT_RIPPLE_DB`) from 0.9 to 0.75 dB. Every sample's ripple fell, by up to
  0.33 dB, but the chain gain at typical fell to -2.64 dB against the -2.5 dB row, because the refitted MIMs lower
  the section gain (peak -1.87 dB against -0.35). Its nominal width at slow_cold is 2.64 MHz.
- **Attempt 2** took back the gain without more current by splitting the 18 output units equally between the
  sections (6 and 3 in each, against 8 and 4 in biquad_lo and 4 and 2 in biquad_hi), with the well estimates on Y1
  and Y2 moved by 0.675 fF a unit. The chain gain at typical is -1.78 dB
  (`signoff sim signoff/smidge.toml chain --corner typical -j 2 --out build/a2_chain`). Slow_cold sample 17 still
  reads 2.21 dB, sf_cold sample 17 loses a passband maximum (2.03 dB over the band), and typical sample 3 now lands
  in the collapsed transconductor at every code its search tries. Since it turns a met typical row into a miss, it
  is not kept.
- **Attempt 3** tried three changes to attempt 2 on slow_cold samples 6 and 17 alone. Each was refitted by the fit
  bench and run with the samples' own headers and seeds, every sample trimmed on its own, by the scratch scripts
  above (`build/wi_split`, `build/wi_z`, `build/wi_f70`). X pairs of 2 units and Y pairs of 4 units in all four
  differentiators keep the copy gains and the current and gave 1.74 and 2.16 dB. The Z mirror at 6 and 12 units gave
  1.56 and 2.04 dB for 48 uA more, with the fitted peak gain at -2.11 dB against -1.00. A 0.68 dB fit target gave
  1.57 and 2.05 dB, with the nominal slow_cold width at 2.69 MHz and the fitted peak gain at -1.81 dB, which by
  attempt 1's offset puts the chain near -2.6 dB (not run). None reaches 2.0 dB on sample 17 within the current,
  width and gain rows, so none was run at every corner.

The sections are kept as they were. With the transconductor's start-up added, `signoff run signoff/smidge.toml`
on commit 5f81e76 gives every sample a value at every corner, and the worst of 20 samples reads 1.66 dB at typical,
2.36 dB at slow_cold (samples 17, 12, 11 and 14 over 2.0 dB), 1.09 dB at fast_hot, 1.57 dB at sf_cold and
1.86 dB at fs_hot. Slow_cold stays in `signoff/pending`. Closing it in the sections needs larger bulk-driven pfets,
together with the rail's replica, or a resynthesis with the poles further above f0, which lowers the Q sensitivity
to every ratio (the design review's R3).

### Ratio references

The second review (D6) asks for no ratio reference below 3 units. Every copy of both sections is referenced to a
diode of 3 units or more, and `tests/test_ratio_rule.py` checks it on the section files.

| copy | biquad_lo units | biquad_hi units | reference |
|---|---|---|---|
| `XO12` | 13 | 13 | Y1 pair, 3 units |
| `XOB` | 6 | 6 | Y1 pair, 3 units |
| `XOW1` | 8 | 4 | Y1 pair, 3 units |
| `XOC` | 7 | 7 | Y2 pair, 3 units |
| `XOW2` | 4 | 2 | Y2 pair, 3 units |
| `XZO` | 8 | 8 | Z diode `XZ`, 4 units |

### 200 samples at typical

`make mismatch` ran `signoff sim signoff/smidge.toml response --corner typical --samples 200 --out
build/mismatch` and listed the five largest ripples (it now adds slow_cold, see the third round below). On the design before the transconductor's start-up
(2026-12-24, schematic, 27 minutes at `-j 2`) all 200 samples gave a value, the worst read 3.00 dB (sample 129),
and 3 samples exceeded 2.0 dB (129 at 3.00, 105 at 2.12 and 148 at 2.06 dB), so the row missed. Four samples (61,
105, 129 and 135) were measured with the transconductor collapsed, with the peak gain at -23 to -32 dB, and the
response bench still found two maxima in those dead responses.

With the mended transconductor and its start-up (commit 3972e49, `make mismatch JOBS=4`, schematic, 20 minutes)
all 200 samples give a value and meet the row. The worst is 1.763 dB (sample 179), followed by 1.737 (108), 1.694
(162), 1.692 (195) and 1.669 dB (60). The nominal typical ripple on that commit is 0.947 dB, and the trim codes
picked run from 5 to 12.

### b and c moved by 1 %

The design review's R3 asks for the ripple with b and c each moved by 1 %. `make r3` runs the `ratio` bench
(`signoff sim signoff/smidge.toml ratio --corner typical -j 2 --out build/r3`). It picks the trim code of the
nominal design at 27 C and 1.8 V (code 8) and keeps it, then widens one copy of one section by 1 % in a copy of the
netlist: `XOB` for b (6 units against the 3-unit Y1 pair) and `XOC` for c (c is the product of `XO12`, `XOC` and
the Z mirror). Each copy's nfet and pfet widths and junction areas are multiplied by 1.01 or 0.99 through the
bench's own `bdpair_scaled`, so the product's netlist carries no switch. Results on the committed design at
typical (schematic, 2026-12-24):

| case | ripple (dB) | band ripple (dB) | width (MHz) | centre (MHz) |
|---|---|---|---|---|
| nominal | 0.91 | 0.94 | 2.483 | 3.001 |
| biquad_lo b +1 % | 1.05 | 1.09 | 2.453 | 2.996 |
| biquad_lo b -1 % | 0.87 | 0.97 | 2.496 | 3.006 |
| biquad_lo c +1 % | 0.95 | 0.95 | 2.491 | 2.994 |
| biquad_lo c -1 % | 0.87 | 0.97 | 2.477 | 3.009 |
| biquad_hi b +1 % | 1.03 | 1.03 | 2.486 | 3.013 |
| biquad_hi b -1 % | 0.96 | 1.14 | 2.452 | 2.990 |
| biquad_hi c +1 % | 0.89 | 0.98 | 2.468 | 2.996 |
| biquad_hi c -1 % | 0.93 | 0.93 | 2.500 | 3.006 |

A 1 % error in b moves the ripple by up to 0.14 dB and the untrimmed centre by up to 0.4 %, where the review
computed 4.2 % of f0 for a pole far below 3 f0. Every case keeps two passband maxima, and the bench exits non-zero
if a case loses one.

### Third round: the design review's levers

The design review (third table, E5) named three levers against the slow_cold miss, each to be priced before it was
sized. This round priced them and one more, sized two, and kept the second. Every figure here is from `signoff sim
signoff/smidge.toml BENCH --corner CORNER -j 2 --out build/FOLDER` on commit 08b4b29 with the changes named, with
biquad_hi extracted, of 2026-12-24. The starting point, run the same way (`build/base_resp_nominal`, `build/base_rail`),
has the nominal ripple and worst sample below. Its worst samples are the sign-off run on commit e987f6b.

| corner | nominal ripple (dB) | worst of 20 samples (dB) |
|---|---|---|
| typical | 0.915 | 1.644 |
| slow_cold | 1.198 | 2.224 (3 samples over 2 dB) |
| fast_hot | 0.536 | 1.026 |
| sf_cold | 0.799 | 1.524 |
| fs_hot | 0.957 | 1.630 |

#### Pricing

- **A pfet unit of larger area.** Two 6.6/0.22 um fingers a unit, with the rail's replica made of the same two fingers,
  cut the kit's threshold and subthreshold-slope spread of a unit by 1.41 times (both go as one over the root of the
  area) and lift VGP by about 41 mV (`build/w2_rail`: 104 mV at sf_cold and code 8, against 63 mV). The price is the Y
  nodes' capacitance. Every copy's well sits on its Y node, and the pfet's well and source junction capacitance doubles
  with the width (12 to 25 fF a unit at typical), so each differentiator's second pole falls. With the MIMs alone the
  fit stalled at 2.06 dB rms (`build/w2_fit`), and the line model with biquad_hi's extracted loads (`build/w2_line`,
  scratch scripts not kept) held biquad_hi's Q of 2.85 only with its b copy (`XOB`) raised from 6 to 7 units and an 18
  fF C2, or to 8 units. On transistors 7 units fitted, with biquad_hi's C2 at 0.11 pF (`build/w2_fit6`). Each unit added
  to both halves costs 4.2 uA against the 5.9 uA left under the 640 uA row. The larger b also raised the chain gain at
  typical to 0.60 dB, over the row's 0.5 dB (`build/w2_chain_typ`), so biquad_lo's output copies went from 8 and 4 to 6
  and 3 units. Sized as attempt A below.
- **Poles further above f0.** Poles at 2 and 3 f0 need the loop's copy product about 2.6 times larger, near 66 uA, as
  the design review found. That figure was not derived again. The power bench gives 634.1 uA at typical and code 8
  (`build/b_power`), so 5.9 uA is left and the lever is not sized.
- **A smaller spread of the nominal ripple over the corners.** The spread follows the pfets' drain conductance. A longer
  channel lowers it but costs VGP, which sits at 55.9 mV at sf_cold's code 6 (`build/b_chain_op`), and 0.23 um gave 48
  mV in the second cut, so no longer channel was tried. A well shift 25 mV higher (`XRS1` of 91.2 um) lowers the drain
  conductance without touching VGP's margin, but moved the nominal ripple only from 1.198 to 1.149 dB at slow_cold and
  from 0.957 to 0.839 dB at fs_hot, and left fast_hot at 0.519 dB (`build/e1shift_nominal`). That gain is a quarter of
  what slow_cold needs, so this lever is not sized alone.
- **A lower fit target.** The previous round's attempt 1 (fit to 0.75 dB) gave up only on the chain gain of the
  schematic then, -2.64 dB against the -2.5 dB row. With biquad_hi extracted the chain reads -0.42 dB at typical, so
  that reason is gone. It costs no current, and its price is the chain gain and the width at slow_cold (2.64 against 2.7
  MHz). Sized as attempt B below.

#### Attempts

| attempt | what changed | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| A | two 6.6 um fingers a unit and in the replica, biquad_hi `XOB` 7 units, biquad_lo output copies 6 and 3, MIMs refitted | 0.921 | 1.393, worst 2.577, 4 over, 1 without a value | 0.464 | 0.685 | 1.036 |
| B, kept | fit target 0.75 dB, MIMs refitted | 0.765, worst 1.421 | 0.978, worst 1.873 | 0.447, worst 0.865 | 0.668, worst 1.258 | 0.759, worst 1.456 |

Each cell gives the nominal ripple and the worst of 20 trimmed samples in dB. Attempt A's samples were run at slow_cold
only.

- **Attempt A** (`doc/attempts/two_finger_unit.patch`) fitted to sides of 17.52, 10.34, 14.36 and 3.82 um
  (`build/w2_fit7`), drew 626.3 uA at typical (`build/w2_power_typ`) and put the chain at -2.33 dB
  (`build/w2_chain_typ`). VGP was 97 mV at sf_cold's code 6 and 79 mV at code 0 with a 0.259 V well shift
  (`build/w2_chain_op_sf_cold`), and the largest trim step at fast_hot 4.157 % (`build/w2_steps_fast_hot`). The nominal
  ripple spread widened to 0.46 to 1.39 dB (`build/w2_resp_nominal`), because biquad_hi's D2 now rests mostly on
  junction capacitance and its larger b makes Q more sensitive to every ratio. At slow_cold (`build/w2_resp_slow_cold`)
  samples 8, 5, 10 and 11 read 2.58, 2.01, 2.01 and 2.01 dB, sample 17 lost its second passband maximum, and sample 1
  trimmed to the end code 15. The smaller threshold spread did not pay for the higher sensitivity, so the other corners
  were not run and the design went back to one finger a unit. To draw it, the layout script needed channel tracks as
  wide as the via2 pads (pfet and nfet vias met on one track) and C2's top straps moved inward, both in the patch.
- **Attempt B** changed `FIT_RIPPLE_DB` in `benches/fit.py` from 0.9 to 0.75 dB and refitted (`build/e2fit075_fit`,
  sides of biquad_lo's C1 and C2 and biquad_hi's C1 and C2 16.00, 12.20, 14.65 and 5.33 um, misfit 0.043 dB rms). A
  second `make fit` on the redrawn layout moved no side by more than 0.1 % (`build/b_fit_check`). The samples are
  `build/e2_resp_slow_cold` and `build/e2_resp_corners`: every sample at every corner gives a value and none exceeds 2.0
  dB. The other rows at the five corners are met:

| row | typical | slow_cold | fast_hot | sf_cold | fs_hot | run |
|---|---|---|---|---|---|---|
| width (MHz) | 2.574 | 2.641 | 2.580 | 2.586 | 2.519 | `build/e2fit075_nominal` |
| chain gain at 3 MHz (dB) | -1.80 | -1.30 | -2.62 | -2.05 | -1.60 | `build/b_rows` |
| trim code | 8 | 13 | 3 | 6 | 9 | `build/b_rows` |
| trimmed centre (MHz) | 2.92 to 3.10 over the five corners, 0 and 70 C, 1.62 and 1.98 V | | | | | `build/b_rows` |
| largest trim step (%) | 3.967 | 3.929 | 4.018 | 3.879 | 4.017 | `build/b_steps` |
| damping | 0.217 | 0.214 | 0.213 | 0.217 | 0.215 | `build/b_rows` |
| model centre error (%) | 0.14 to 0.20 over the five corners | | | | | `build/b_model` |
| IM3 (dBc) | -32.1 | -33.9 | -31.8 | -32.0 | -31.8 | `build/b_twotone_noise` |
| dynamic range (dB) | 45.9 | 45.8 | 45.9 | 46.3 | 45.3 | `build/b_twotone_noise` |

The power is 634.1 uA and 1.141 mW at typical (`build/b_power`), and the stability residual stays under 1e-5 %. The
transconductor gives -58.1 to -63.2 dBc and the out stage -77.5 to -87.9 dBc. The unit and the rail are those of the
starting point, so VGP at the codes picked (243, 211, 318, 56 and 467 mV) and the well shift (0.259 to 0.294 V) stay as
they were (`build/b_rail`, and `build/b_chain_op` with `--schematic`, because the chain_op deck names biquad_hi's inner
nets in their schematic form, which the extracted netlist does not hold). Note that three sf_cold samples trimmed to
codes 4 and 5, where VGP is 49.4 and 52.6 mV. `signoff run signoff/biquad_hi.toml` passes DRC, LVS and both of its rows
(`build/b_biquad_hi_signoff.log`). IM3 gains 2.1 dB and the dynamic range loses 0.4 dB at typical, so DR + 0.5 |IM3|
rises from 61.2 to 61.9 dB.

With the stopband delay of biquad_lo and the MIMs refitted to 0.75 dB again (commit 2d2518f, `build/final_resp`,
biquad_hi extracted), the worst of 20 samples is 1.310, 1.723, 0.881, 1.250 and 1.259 dB at typical, slow_cold,
fast_hot, sf_cold and fs_hot. The netlist holds more devices, so these samples need not be the same
draws as those above.

The margin at slow_cold is 0.13 dB in the 20 samples of attempt B, so a 200-sample run there may find samples over
2.0 dB.

#### 200 samples at typical and slow_cold

`make mismatch JOBS=8` on commit 2d2518f (`build/mismatch`, biquad_hi extracted, 2026-12-24) ran 200 trimmed samples
at each corner. Every sample gave a value.

| corner | mean ripple (dB) | samples over 2.0 dB | five largest (dB, sample) |
|---|---|---|---|
| typical | 0.970 | 1 of 200 | 1.621 (55), 1.624 (128), 1.630 (131), 1.630 (172), 2.131 (119) |
| slow_cold | 1.284 | 7 of 200 | 2.132 (118), 2.197 (172), 2.268 (55), 2.295 (176), 2.786 (119) |

The rows judge 20 samples, and those hold at every corner. Over 200, sample 119 is the worst at both corners, 0.5 dB
above the next at typical, and slow_cold loses 3.5 % of its parts to the 2.0 dB limit. In the same run the least
stopband attenuation of one slow_cold sample reads 35.9 dB against the nominal row's 36 dB, and the attenuation at 30
MHz stays at 40.4 dB or more.

## Stopband

An independent sweep to 100 MHz of commit 436eba3 at the five corners, with biquad_hi extracted and the trimmed code,
found the chain's attenuation below its passband peak rising again above 20 MHz: 35.6 to 39.5 dB at 20 MHz, 31.8 to
37.0 dB at 30 MHz, and least, 30.4 to 32.6 dB, between 38 and 48 MHz. The reference gives 39.7, 47.0 and 56 dB at 20,
30 and 50 MHz. The response bench stopped at 50 MHz, so no row saw it.

The response bench now sweeps to 200 MHz and prints the least attenuation from 20 to 100 MHz and the attenuation at
30 MHz, held by two rows of the project's own at 36 and 40 dB. The window starts at 20 MHz because the fitted shape
itself is only 33 to 34 dB down at 15 MHz. The rows' figures are tested on the synthetic shape at centres moved by
-2.6 % and +3.4 %, which pass, and with a flat floor 32 dB down, which fails.

### Cause

Probe decks at typical and code 8 (scratch copies beside the stopband work, not kept) split each section's output
into the currents of its two output copies. biquad_lo's section output is the sum of its y1 copy (`XOW1`) and its y2
copy (`XOW2`), each 5 to 10 dB under the section's input current up to 50 MHz, which cancel above the passband only
while the y2 current keeps its design phase. Above 25 MHz the X2 and Y2 nodes make the y2 copy lag antiphase by 15
degrees at 30 MHz and 24 degrees at 40 MHz, 2.1 dB short, so the section output climbs to -12 dB between 40 and 50
MHz (the first review's R2). biquad_hi's own floor, at -18 to -19 dB, comes second. The out stage is flat within 0.2
dB to 100 MHz, the MIM bottom plates are worth 0.4 to 0.6 dB, biquad_hi's extracted couplings 0.5 to 0.8 dB, and the
ring that the X1 shunt sets 2 to 3 dB.

### Attempts

| attempt | what changed | least from 20 to 100 MHz (dB) | at 30 MHz (dB) | result |
|---|---|---|---|---|
| 1 | two 16 um MIM units across the load, 1.04 pF with a 7.7 MHz pole, MIMs refitted (`doc/attempts/stopband_load_pole.patch`) | 41.3 to 48.6 | 41.3 to 49.5 | the fit kept 0.23 dB rms of tilt, and the fixed band ripple reached 1.67 dB at slow_cold |
| 2, kept | biquad_lo's `XOW1` gated through 2 kOhm and 0.5 pF so that it lags as `XOW2` does, `XOW2` 5 units against 7, MIMs refitted to 0.9 dB | 38.7 to 41.8 | 44.6 to 48.7 | passband rows met |
| 2 with the 0.75 dB fit | the same, refitted to the 0.75 dB shape of the mismatch round | 37.6 to 40.1 | 43.1 to 46.3 | every row met |

Attempts 1 and 2 are `signoff sim signoff/smidge.toml response` at the five corners on commit 08b4b29 with the change,
biquad_hi extracted, 2026-12-24 (`build/a1_response` and `build/a2_response` of the stopband worktree). Attempt 1 also
lost 1 dB of chain gain. The last line is `build/final_resp` on commit 2d2518f (20 samples a corner), the design
kept:

| corner | least from 20 to 100 MHz (dB) | at 30 MHz (dB) | ripple (dB) | width (MHz) | at 9 MHz (dB) | worst of 20 samples (dB) |
|---|---|---|---|---|---|---|
| typical | 39.85 | 46.00 | 0.758 | 2.572 | 22.86 | 1.310 |
| slow_cold | 37.60 | 43.06 | 0.998 | 2.638 | 22.35 | 1.723 |
| fast_hot | 40.11 | 43.80 | 0.456 | 2.571 | 22.26 | 0.881 |
| sf_cold | 39.87 | 46.29 | 0.663 | 2.585 | 22.50 | 1.250 |
| fs_hot | 39.16 | 45.88 | 0.750 | 2.614 | 22.40 | 1.259 |

The sign-off run on commit 2d2518f meets every row at the five corners except IM3 and dynamic range, which stand
in `signoff/pending`. The delay costs some dynamic range. The 0.75 dB fit alone gave 45.9 dB at typical
(`build/b_twotone_noise` of the mismatch round), and the sign-off run gives 45.6 dB, with IM3 at -31.8 dBc, so DR +
0.5 |IM3| is 61.4 dB.

The delay network is a res_high_po and a MIM in biquad_lo, which is not drawn yet. Its layout must keep the 2 kOhm
and 0.5 pF within a few per cent, since they set where the two copies meet.

## Crossings

- **The rail bench drove VL from outside.** At the crossings (`make crossings`, see the crossings record), the
  rail rows missed after the load fell: a residual of 65 % at ff_passives_high and a damping of 0.41 at
  fast_cold_low. The bench dropped the load by a fixed 400 uA, while the core draws only 396 uA at
  ff_passives_high and 423 uA at fast_cold_low, so the step fed VL with current, the follower's gate fell to 0.28
  V and cut it off, and VL drifted upward for the rest of the window. No chip load can do that. The load steps are
  now 1.4 and 0.2 times the core current measured after power-up, which are the old 700 and 100 uA at typical,
  and both rows hold at the four crossings (largest residual 1.2e-3 %, largest damping 0.198) in `signoff sim
  benches/crossings.toml rail_step --corner slow_hot,fast_cold_low,ss_passives_low,ff_passives_high`.
- **A dead filter gave shape figures.** With the transconductor's bias dead, the response bench still found two
  maxima in a response peaking near -30 dB and printed a ripple for it. The bench now refuses any response that
  peaks more than 10 dB under the chain's design gain, so such a sample fails the mismatch rows instead of
  passing them.

## Layout of biquad_hi

The section is drawn by `layout/biquad_hi.tcl` (`make layout`) and judged by `signoff/biquad_hi.toml`. The figures
below are from `signoff sim signoff/biquad_hi.toml biquad_hi_ac` and `signoff sim signoff/smidge.toml` at the
corner named, on the extracted layout unless the schematic is named.

- **Vias flush with their straps.** The first drawing had 3,584 Magic errors of via.5a and met2.5, because a via
  painted exactly as wide as its strap leaves no metal past the cut in either direction. Every via now carries
  pads of both metals 0.1 um past its cut area, and the channel tracks run 0.8 um past the last via.
- **MIM units too close.** At a pitch of 17.5 um a unit's metal 3 came within 1.17 um of the next unit's capm
  (capm.11 wants 1.34 um). The pitch is 18 um. When the channels were widened later, the via pads on the tracks
  came within 1.03 um of a bottom plate, which KLayout refuses (capm.2b_a, 1.2 um) and Magic too (capm.11). The
  tracks now keep 1.8 um from the plates.
- **pfets out of reach of a tap.** With a single tap column at one side of each well, the pfets at the far end
  of the 26-finger Y1 well were more than 15 um from it (LU.3). Each well now also has a tap strip along its top,
  joined to the column on local interconnect.
- **Ring contacts too close at the corners.** The side contacts of the substrate ring met the top and bottom
  contacts at 0.065 um (licon.2). The side contacts stop 0.2 um short of the corners.
- **A procedure named port.** A Tcl procedure called `port` replaced Magic's own command, and the script failed at
  its first label. It is called `pin`.
- **getcell places the bounding box, not the origin.** `getcell NAME` puts the cell's lower-left corner at the
  box. The script uses `getcell NAME child 0 0`, and `sideways` after it for the mirrored half, which flips each
  cell about its origin because every cell drawn here is symmetric about its origin in x.
- **Wells far larger than estimated.** The first drawing put one pfet over each nfet, at the nfet's 3 um pitch, which
  made the Y1 well nearly eight times the area of its estimate, and the section alone peaked at 3.37 MHz with a Q of
  3.13 at typical, against 3.82 MHz and 4.60 on the schematic with its estimates. The pfets now sit at 1.1 um in their
  wells, the nfet gates and drains rise on metal 3 so that they cross the pfet drains (the Y1 well is now about three
  times its estimate), and the channel tracks and the MIM risers are spaced 1.5 and 2 um apart. Odd pfet fingers are
  mirrored, so that drains face drains and sources face sources, and the tracks are ordered so that the nets with the
  most nfet gates lie nearest the nfets. The section now peaks at 3.52 MHz with a Q of 3.65.
- **Magic counts metal 4 over metal 3 inside every MIM.** The kit's MIM covers its whole top plate with metal 4,
  and Magic's extraction puts capm on a plane of its own, so it adds the metal 4 to metal 3 overlap (84 aF/um2)
  on top of the device. By that rule it is about 5 % of each MIM: 85 fF across C1, 19 fF across C2 and 41 fF across
  the X1 shunt (the extraction holds 92 fF between X1 and Y1 and 20 fF between X2 and Y2 in all). It cannot be drawn
  away with the kit's cell, so it stays, and the extracted section is slower than any drawing of it could be.
- **The filter loses its second maximum with the extracted section.** With biquad_hi extracted, the response bench
  at typical finds one maximum in the passband and stops, after the trim search picked code 10 (3.06 MHz, and
  2.94 MHz at code 9). The chain gain at 3 MHz is -0.06 dB at code 10, against -1.27 dB at code 8 on the
  schematic without the estimates (ripple 1.34 dB, width 2.53 MHz there). On the section's bench the schematic
  without estimates peaks at 3.89 MHz with a Q of 5.37, and the extracted section at 3.52 MHz with a Q of 3.65. In
  ngspice runs by hand of a copy of that deck, the extraction with its capacitance to the rails alone peaks at
  3.76 MHz with a Q of 3.90. The couplings between signal nets, mostly the MIM overlap above, take about two
  thirds of the shift in frequency, and the capacitance to the rails takes most of the loss of Q. The centre
  still trims into its limits, at code 10 at typical and code 14 at slow_cold (2.93 to 3.10 MHz over supply and
  temperature, untrimmed 2.40 MHz at slow_cold), so one code of range is left there. At slow_cold the section
  peaks at 2.98 MHz, under the 3.16 MHz from which the trim can bring it to 4.04 MHz, and the row peak_frequency
  of `signoff/biquad_hi.toml` fails. The MIMs were not fitted again at first, so this was open.
- **MIMs fitted again on the extraction.** `make fit` now fits the drawn units of biquad_hi in the extracted
  netlist, found by the net of their top plate, and the layout script reads the unit sides from
  `design/biquad_hi.sp`. The fit (`signoff sim signoff/smidge.toml fit --corner typical`) moved biquad_hi's C1
  unit from 14.67 to 15.005 um (+4.6 % of capacitance) and its C2 unit from 6.41 to 5.195 um (-34 %), and barely
  moved biquad_lo's (16.26 to 16.23 and 11.87 to 11.88 um). The larger C1 unit came within 1.34 um of the next
  unit's metal 3 (capm.11), so the MIM pitch went from 18 to 19 um. With the refitted sides drawn, `signoff run
  signoff/smidge.toml` on commit b4cf724 meets every row that the schematic met, at the five corners: ripple 0.91
  dB and width 2.51 MHz at typical, chain gain -0.42 dB, damping 0.212 to 0.215, and the section alone peaks
  within its row at slow_cold. The worst mismatch sample at slow_cold reads 2.22 dB, against 2.36 on the
  schematic.

## Differentiator model

- **Couplings taken as plain capacitors put the model's centre 1.1 to 1.5 % high.** The first fit carried each
  copy's coupling between its Y node and its output as one capacitor, read from driving the Y node (6.25 fF a
  unit, the pfet's well to drain junction with the nfet's gate to drain overlap). Driving the output reads only
  3.85 fF a unit back at the Y node, because the kit's charge-based MOS model is not reciprocal. With the larger
  value both ways the model's centre read 1.28 % above the transistors at typical and 1.12 to 1.45 % at the other
  four corners (`signoff sim signoff/smidge.toml model --corner typical` and at the four others, commit b68335e).
  Solved in Python, the measured admittance matrix itself gives 3.0084 MHz against the transistors' 3.0095 MHz at
  typical, so the fault lay in the model's form, not in the fit. Each copy now carries its forward and reverse
  capacitance apart (`cf` and `cr` in the module), and the model lies within 0.14 to 0.20 % at the five corners
  (commit a41c1c2).

## Datasheet

- **Start-up quoted as the filter's.** The startup and brownout rows (3.28 to 6.95 us and 4.36 to 5.48 us in the
  sign-off run on commit 2d2518f) stood beside the sentence that the filter starts by itself, so they read as the
  whole filter's. The start-up deck holds the bias, the rail and the transconductor, with bdpair diodes in place of
  both sections and one diode-connected nfet in place of the output stage. The output stage's own 500 kOhm and
  3.9 pF filters on nbias and pbias start from the rails and settle after the bias. No bench times the whole
  filter's start-up, so that settling has no figure here. The datasheet now says what the rows cover.
- **Every trimmed part promised within 2 %.** The trim procedure said that a part trimmed at 27 C and 1.8 V lies
  within half a step of 3 MHz, and that two codes are left above the slow corner and three below the fast one. Both
  hold only without mismatch. Mismatch moves the centre as well, and a sample can reach the end of the range (sample
  1 of attempt A's slow_cold run trimmed to code 15, Mismatch at every corner). The mismatch runs judge the ripple,
  not the trimmed centre, so no run here gives the share of parts that run out of codes. The datasheet now gives
  the 2 % for a part whose 3 MHz centre lies within the codes, and says that mismatch can leave a part short.
- **Ripple rows without their window.** The tables gave the ripple and ripple mismatch rows without saying that
  they read peak to valley between the two outer passband maxima, which leaves out the fall towards the band's
  ends. At fast_hot that reads 0.457 dB, where the band ripple row over the whole passband reads 1.094 dB (sign-off
  run on commit 2d2518f). The performance section also said that the mismatch ripple holds 2 dB at every corner,
  which holds for the 20 samples that the rows judge but not for the 200-sample run above. The datasheet now names
  each row's window and gives the 200-sample result.

## Planted faults

Two circuit slips and one layout slip are planted as patches under `tests/faults/`, which `signoff run` applies to
a copy of the project. Each patch's header gives its figures with and without it. The dropped digit in biquad_lo's
copy into X2 (n=3 for n=13) leaves the filter with a single peak, which the trim centres, and fails the function
row at every corner (10.2 to 17.9 dB against -4 to 2 dB). The model carries it: the model bench's fitted copy into
X2 reads 3 units instead of 13 at typical (`lo_x2_copy_units`, `signoff sim signoff/smidge.toml model --corner
typical` on a patched copy of commit 36bd3ea), and the trim search then picks code 1, where the model's centre
still lies within 0.002 % of the transistors'. The response bench cannot judge that filter, because it finds one
passband maximum and stops with an error, so the fault is aimed at the chain bench. The out stage's p booster
wired as a diode leaves the stage's current gain at 0.990 and fails the out stage's input impedance row at every
corner (3575 to 4227 Ohm against 300 Ohm). The layout slip, biquad_hi's Z well keyed to Y2, fails LVS.
