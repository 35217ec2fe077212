# Crossings

The five corners of the sign-off pair slow transistors with cold and fast with hot. The crossings below pair them
the other way, and set the passives against the transistors, so that the trim and the bias see their widest
spread. They are run once, outside CI, by `make crossings`, which runs each block's shortest bench and the
filter's main benches through `benches/crossings.toml` (the sign-off configuration with four more corners).

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| slow_hot | ss | 1.62 V | 70 C | typical |
| fast_cold_low | ff | 1.62 V | 0 C | typical |
| ss_passives_low | ss | 1.8 V | 27 C | low |
| ff_passives_high | ff | 1.8 V | 27 C | high |

## Results

Every figure is from the schematic. The filter and block figures come from `make crossings JOBS=4` on commit
cede100 of 2026-12-24. The rail rows come from `signoff sim benches/crossings.toml rail_step` and the input
impedance from `signoff sim benches/crossings.toml out_ac`, both at the four crossings after the rail bench's load
steps were scaled to the core current (see the failure notes, Crossings).

| row | limit | slow_hot | fast_cold_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| trim code | 0 to 15 | 7 | 9 | 1 | 14 |
| centre, trimmed, 0 and 70 C, 1.62 and 1.98 V (MHz) | 2.82 to 3.18 | 2.933 to 3.039 | 3.011 to 3.073 | 2.957 to 3.067 | 2.973 to 3.030 |
| centre, untrimmed, code 8 (MHz) | stretch | 3.044 | 2.935 | 3.898 | 2.370 |
| ripple between the outer maxima (dB) | 1.5 | 0.74 | 0.95 | 0.72 | 1.04 |
| ripple over the whole passband (dB) | 1.5 | 1.19 | 0.95 | 1.22 | 1.04 |
| ripple over 2.16 to 4.16 MHz (dB) | stretch 1.5 | 1.64 | 1.28 | 1.18 | 1.04 |
| -3 dB width (MHz) | 2.2 to 2.7 | 2.41 | 2.53 | 2.45 | 2.50 |
| attenuation at 9 MHz (dB) | 20 | 24.4 | 23.9 | 23.9 | 24.4 |
| mixer to load gain at 3 MHz (dB) | -4 to 2 | -1.75 | -1.13 | -1.98 | -0.80 |
| IM3 (dBc) | -40 | -30.8 | -29.4 | -29.3 | -30.9 |
| IM3 of the transconductor (dBc) | -50 | -63.3 | -58.0 | -57.5 | -61.6 |
| IM3 of the out stage (dBc) | -50 | -71.7 | -78.7 | -85.6 | -77.0 |
| dynamic range (dB) | 52 | 45.6 | 46.7 | 46.6 | 45.8 |
| damping of the filter's rings | 0.35 | 0.211 | 0.211 | 0.223 | 0.201 |
| ringing left after 10 us (%) | 1 | 2.7e-6 | 5.4e-6 | 7.1e-6 | 6.2e-6 |
| rail residual after 10 us (%) | 1 | 2.0e-4 | 4.3e-4 | 3.4e-5 | 1.2e-3 |
| rail damping | 0.35 | 0.161 | 0.123 | 0.198 | 0.099 |
| start-up settling (us) | 20 | 6.23 | 5.57 | 5.27 | 5.00 |
| settling after the brown-outs (us) | 20 | 3.65 | 4.92 | 3.86 | 5.64 |
| booster headroom (mV) | 100 | 628 | 857 | 765 | 1093 |
| out stage input impedance at 3 MHz (Ohm) | 300 | 138 | 106 | 92 | 129 |
| VGP above vss at code 8 (mV, rail_op) | 50 (budget) | 371 | 153 | 294 | 207 |
| well shift at code 8 (V, rail_op) | 0.25 to 0.35 (budget) | 0.281 | 0.265 | 0.287 | 0.266 |

Every row met at the five corners is met at the four crossings. IM3 and dynamic range miss here as they do at the
corners, and the dynamic range is lowest at slow_hot (45.6 dB), which the design review's R8 foresaw. The fixed-band
ripple, a figure that gates nothing, reaches 1.64 dB at slow_hot, where the trimmed centre sits lowest (2.93 MHz at
70 C and 1.62 V). The passives crossings need the far ends of the trim range (codes 1 and 14), and still centre the
filter within 2.2 %.

## Failures met

The first run of the rail bench at the crossings missed both rail rows: 65 % of residual at ff_passives_high and a
damping of 0.41 at fast_cold_low, both after the load fell. The bench stepped the load by a fixed 400 uA, and at
those crossings the core draws only 396 and 423 uA, so the step drove VL from outside with the follower cut off.
The steps are now 1.4 and 0.2 times the core current found after power-up, and every crossing meets both rows.
