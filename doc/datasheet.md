# smidge-baseband datasheet

smidge-baseband filters the mixer's differential output of a SKY130 low-IF receiver with a fourth-order, 1 dB
Chebyshev bandpass from 2.16 to 4.16 MHz. It works in current mode. A degenerated PMOS transconductor of 100 uS
turns the mixer voltage into current, two biquads of bulk-driven differentiators shape it, and a folded cascode
mirror delivers it into a 10 kOhm load per side, so the passband gain from mixer to load is about 0 dB. You set
its centre with a static 4-bit trim code.

Every figure here comes from the schematic, with estimated well, MIM plate and wire loads in both sections, in
the `signoff run signoff/smidge.toml` of 2026-12-24 on commit 5f81e76, unless a block bench is named. That run
came before biquad_hi was drawn. The README's results table gives the same rows with the extracted biquad_hi (commit
b4cf724).

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | mixer voltage through its 1 kOhm per side, AC-coupled on chip (any common mode from 0 to vdd) |
| outp, outn | output | load voltages, about 1.68 V at rest (typical) |
| trim0 to trim3 | input | static trim code at 1.8 V CMOS levels, trim0 the LSB, default code 8 |

## Response

![Mixer to load gain at the three corners, each trimmed, against the reference](response.png)

The plot is drawn by `doc/plots.py` from `make plots`, which runs the response bench at each corner with its own
trim code. The dashed curve is the reference, `scipy.signal.cheby1(2, 1, ...)` transformed with `lp2bp` to a
centre of 2.9976 MHz and a width of 2 MHz. Above about 20 MHz the response turns up from about -40 dB, where the
cancellation of the second differentiator's pole and the parasitic poles of the loop run out.

| figure | typical | slow_cold | fast_hot | sf_cold | fs_hot | limit |
|---|---|---|---|---|---|---|
| centre, trimmed (MHz) | 2.964 to 3.047 | 2.992 to 3.094 | 3.027 to 3.091 | 2.915 to 3.037 | 2.941 to 2.978 | 2.82 to 3.18 |
| ripple between the outer maxima (dB) | 0.95 | 1.19 | 0.59 | 0.85 | 1.00 | 1.5 |
| ripple over the passband (dB) | 0.97 | 1.19 | 1.24 | 1.14 | 1.00 | 1.5 |
| ripple, worst of 20 mismatch samples (dB) | 1.66 | 2.36 | 1.09 | 1.57 | 1.86 | 2.0 |
| -3 dB width (MHz) | 2.48 | 2.55 | 2.50 | 2.48 | 2.44 | 2.2 to 2.7 |
| attenuation at 9 MHz (dB) | 24.4 | 24.2 | 23.2 | 23.9 | 24.9 | 20 |
| gain at 3 MHz (dB) | -1.24 | -0.74 | -2.09 | -1.53 | -1.03 | -4 to 2 |
| IM3, two 5 uA tones at 2.8 and 3.2 MHz (dBc) | -29.9 | -32.0 | -29.7 | -29.9 | -29.6 | -40 |
| dynamic range, 10 uA tone, 2.16 to 4.16 MHz (dB) | 46.2 | 46.0 | 46.3 | 46.7 | 45.5 | 52 |
| start-up (us) | 5.1 | 6.9 | 3.3 | 6.6 | 4.1 | 20 |

The centre range covers 0 and 70 C at 1.62 and 1.98 V with the code picked at 27 C and 1.8 V. IM3, dynamic range
and the mismatch ripple at slow_cold miss their limits, as the failure notes explain.

## Trim

The trim code scales only the rail's current, so it scales every conductance of the filter core while the
transconductor, the output stage and the rail's well shift keep their bias. The well shift is 0.276 V at typical
and flat over temperature (0.259 V at sf_cold to 0.293 V at fs_hot, rail_op block bench). The law is (31 + code) /
(46 - code) of the beta multiplier's current, which gives steps of 5.3 to 5.6 % in current. The centre frequency
follows the current with an exponent of about 0.75, so each step moves the centre by 3.9 to 4.1 %. The bias_trim
block bench measured these figures.

| code | 0 | 7 | 8 | 9 | 15 |
|---|---|---|---|---|---|
| irail relative to code 8, typical | 0.660 | 0.950 | 1.000 | 1.053 | 1.440 |
| code picked by the trim search | | | typical | | slow_cold 13, fast_hot 3, sf_cold 6, fs_hot 9 |

## Supply

| figure | value |
|---|---|
| supply power, typical, 1.8 V, 27 C, code 8 (the code typical picks) | 1.141 mW, 634.1 uA |
| bias and rail | 26 uA (rail_op block bench) |
| transconductor | 36 uA (gm_op block bench) |
| output stage | 79 uA (out_op block bench) |
| two biquads | about 490 uA |

## Changes from the 65 nm design

| item | 65 nm thesis design | smidge-baseband | reason |
|---|---|---|---|
| supply | 0.7 V | 1.8 V | the receiver's supply. The core runs from a local 1.0 V rail (VL), and the extra headroom serves the bias, the transconductor and the output stage |
| bulk-driven device | NMOS | pfet_01v8 in its own n-well | an NMOS driven at its body needs an isolated p-well, which on SKY130 means a deep n-well, while every pfet already has its own well |
| order | second and sixth order | fourth order, two biquads | the channel needs a 1 dB Chebyshev of order four, and the sixth order comes later |
| capacitor | linear capacitor of the 65 nm process | cap_mim_m3_1 | the kit's MIM, 2 fF/um2, with its bottom plate on the low-impedance X side |

## Conditions

The mixer drives the filter through 1 kOhm per side at 0.9 V common mode unless stated. The benches feed the
filter from an ideal supply and ideal trim levels, which stand for the chip's supply and test setting. Wire loads
are estimated on the nets between blocks and on the sections' inner nets, with the n-well junctions and the MIM
bottom plates.
