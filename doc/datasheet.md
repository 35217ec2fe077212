# smidge-baseband datasheet

smidge-baseband filters the mixer's differential output of a SKY130 low-IF receiver with a fourth-order, 1 dB
Chebyshev bandpass from 2.16 to 4.16 MHz. It works in current mode. A degenerated PMOS transconductor of 100 uS
turns the mixer voltage into current, two biquads of bulk-driven differentiators shape it, and a folded cascode
mirror delivers it into a 10 kOhm load per side, so the passband gain from mixer to load is about 0 dB. You set its
centre with a static 4-bit trim code.

Every figure names the run that made it. In the filter runs biquad_hi is simulated from its extracted layout and
every other block from its schematic, unless a figure says otherwise.

## Pins and supplies

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and return of every block |
| inp, inn | input | mixer voltage, differential, AC-coupled on chip through two 2 pF MIMs per pin |
| outp, outn | output | load voltage, differential, across the on-chip 10 kOhm res_high_po from each pin to vdd |
| trim0 to trim3 | input | static trim code at vss and vdd levels, trim0 the LSB |

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| ambient temperature | 0 to 70 C |
| mixer source resistance | 1 kOhm per side |
| mixer common mode | 0.3 to 1.5 V |

Connect the mixer's outputs straight to inp and inn. The filter expects a source resistance of 1 kOhm per side,
which every bench places between an ideal mixer source and the pins. Because the inputs are AC-coupled, the mixer
can sit at any common mode from 0.3 to 1.5 V, and the chain bench checks the gain at both ends of that range. The
transconductor delivers about 98 uS into biquad_lo, so 51 mV peak of differential mixer voltage gives 5 uA peak
(twotone bench at typical, commit 6cd39b7). The dynamic range is quoted for a 10 uA tone, about 100 mV peak at the
mixer.

The load is part of the filter. Each output pin carries a 10 kOhm res_high_po to vdd that stands for the ADC
driver, and the outputs rest at 1.678 V at typical (operating point of the response bench's deck at code 8, commit
6cd39b7). Connect the ADC driver to outp and outn with a high input impedance and as little capacitance as you can.
Every figure here was simulated with nothing else on the outputs. Any resistance you add lowers the gain, and any
capacitance forms a pole with the 10 kOhm, for example 16 MHz for 1 pF per side (calculated, not simulated).

Drive trim0 to trim3 from static logic at vss and vdd. They are bare gates without pull-ups or pull-downs, so they
must never float. The trim procedure below gives the code.

The filter starts by itself when vdd ramps up and needs no enable or reset. The startup and brownout rows time the
bias, the rail and the transconductor's bias, with diode loads in place of the sections and the output stage. The
output stage's bias filters settle after them, so the outputs reach their operating point later than those rows
give. No bench of the project times the start-up of the whole filter.

| supply figure | value |
|---|---|
| supply power, typical, 1.8 V, 27 C, code 8 (the code typical picks) | 1.141 mW, 634.1 uA |
| bias and rail | 26 uA (rail_op block bench) |
| transconductor | 36 uA (gm_op block bench) |
| output stage | 79 uA (out_op block bench) |
| two biquads | about 490 uA |

## Trim procedure

Before trimming, at code 8, the centre runs from 2.556 MHz at slow_cold to 3.691 MHz at fast_hot, which is -15 % to
+23 % of 3 MHz (centre bench in the `signoff run` on commit b4cf724, biquad_hi extracted). You remove that spread
once per die, at product test:

1. Hold the part at 27 C and 1.8 V.
2. Sweep a small tone at the mixer inputs from about 1 to 10 MHz and record the differential load voltage.
3. Find the two frequencies where the response falls 3 dB below its passband peak. The centre is their
   geometric mean.
4. The centre rises with the code. Bisect over codes 0 to 15 for the first code whose centre is at or above
   3 MHz, then keep whichever of that code and the one below lies nearer 3 MHz on a log scale. This takes five
   sweeps at most.
5. Store the code and hold it at every supply and temperature.

The code scales only the current of the rail that feeds the filter core, by (31 + code) / (46 - code) of the bias
current, which is 0.66 times the current of code 8 at code 0 and 1.44 times at code 15 (typical). The
transconductor, the output stage and the wells' forward bias keep their own currents at every code. The centre
follows the core current with an exponent of about 0.75, so each code moves the centre by about 4 %. The
specification holds the step to 4.2 %, so a part whose 3 MHz centre lies within the codes is trimmed to within half
a step, about 2 %, of 3 MHz there. The results table's first row gives the trimmed centre over 0 and 70 C and 1.62
and 1.98 V, which must stay within 6 % of 3 MHz.

| corner | code picked | rail current step per code (%) | largest centre step per code (%) |
|---|---|---|---|
| typical | 8 | 5.26 to 5.47 | 3.99 |
| slow_cold | 13 | 5.15 to 5.37 | 3.94 |
| fast_hot | 3 | 5.34 to 5.53 | 4.04 |
| sf_cold | 6 | 5.08 to 5.29 | 3.89 |
| fs_hot | 10 | 5.38 to 5.57 | 4.04 |

The codes and the centre steps come from the `signoff run` on commit 2d2518f, with biquad_hi extracted, and the
trim searches of the response runs behind the response curve below (commit 07f3de4, which changed no circuit)
picked the same codes. The current steps come from `signoff sim signoff/smidge.toml bias_trim` at the five corners
on commit 6cd39b7, a block bench of the bias and rail schematics, which have not changed since. The slow corner
picks code 13 and the fast corner code 3, so two codes of range are left above the slow corner and three below the
fast one. This holds for a part without mismatch. Mismatch spreads the centre as well, so some parts at the slow
corner run out of codes above and some at the fast corner below. Such a part stays further from 3 MHz, and at
slow_cold it can fall below 2.82 MHz.

## Performance

The tables give every row of the specification and of the project's own configuration at each corner. The
centre range covers 0 and 70 C at 1.62 and 1.98 V with the code picked at 27 C and 1.8 V. The ripple and ripple
mismatch rows read peak to valley between the two outer passband maxima, and the band ripple row reads the whole
passband, 0.721 to 1.388 times the measured centre. IM3 and dynamic range miss their limits, and the failure notes
record the three attempts at each. The mismatch ripple holds 2 dB in the 20 samples that the rows judge at every
corner. In 200 samples (`make mismatch` on commit 2d2518f, biquad_hi extracted), 1 at typical and 7 at slow_cold
exceed it (failure notes, Mismatch at every corner). Power is judged at typical only, and biquad_hi's own rows at
the three locked corners.

<!-- results: generated by doc/results.py; do not edit by hand -->

The extracted column is `signoff run` on each configuration, 2026-12-24 on commit 2d2518f, with biquad_hi extracted and every other block a schematic. The schematic column is the run on commit 5f81e76 before biquad_hi was drawn, with estimated loads in both sections, where it was recorded. The model column is the model's centre from the model bench in the same run, at the corner's own supply and temperature, and `doc/model_runs.md` for the trim sweep and the two-tone record. A blank schematic cell was not recorded in that run, a blank model cell is a figure that the model does not stand in for, and a row that is not judged at a corner is left out of its table.

### typical

| row | limit | extracted | schematic | model |
|---|---|---|---|---|
| centre frequency | 2.82 to 3.18 MHz | 2.962 to 3.049 | 2.964 to 3.047 | 3.004 |
| centre frequency untrimmed | 2.82 to 3.18 MHz, stretch | 3 | 2.999 |  |
| trim code | 0 to 15, stretch | 8 | 8 |  |
| ripple | at most 1.5 dB | 0.7584 | 0.95 |  |
| ripple mismatch | at most 2 dB | 0.5793 to 1.31 | 1.66 |  |
| attenuation 9mhz | at least 20 dB | 22.86 | 24.4 |  |
| im3 | at most -40 dBc | -31.77 | -29.9 | -33.5 (200 us) |
| im3 stretch | at most -50 dBc, stretch | -31.77 |  |  |
| dynamic range | at least 52 dB | 45.56 | 46.2 |  |
| dynamic range stretch | at least 60 dB, stretch | 45.56 |  |  |
| power | at most 1.2 mW | 1.141 | 1.141 |  |
| model centre | at most 3 % | 0.1484 |  |  |
| function typical | -2.5 to 0.5 dB | -2.279 | -1.24 |  |
| function | -4 to 2 dB | -2.279 | -1.24 |  |
| startup | at most 20 us | 5.052 | 5.05 |  |
| stability | at most 1 % | 2.32e-06 | 2.7e-6 |  |
| width | 2.2 to 2.7 MHz | 2.572 | 2.48 |  |
| band ripple | at most 1.5 dB | 0.766 | 0.97 |  |
| stopband | at least 36 dB | 39.85 |  |  |
| attenuation 30mhz | at least 40 dB | 46 |  |  |
| function mixer common mode | -4 to 2 dB | -2.279 |  |  |
| fixed band ripple | at most 1.5 dB, stretch | 0.7654 | 0.96 |  |
| power current | at most 640 uA | 634.1 | 634.1 |  |
| trim step | at most 4.2 % | 3.994 | 3.99 | 3.98 |
| im3 transconductor | at most -50 dBc | -61.68 | -60.0 |  |
| im3 out stage | at most -50 dBc | -83.05 | -81.0 |  |
| out booster headroom | at least 100 mV | 941.2 | 941 |  |
| out input impedance | at most 300 Ohm | 108 | 108 |  |
| damping | at most 0.35 | 0.1146 | 0.216 |  |
| rail residual | at most 1 % | 0.000281 | 2.8e-4 |  |
| rail damping | at most 0.35 | 0.1513 | 0.151 |  |
| brownout | at most 20 us | 4.805 | 4.81 |  |
| peak frequency | 3.16 to 5.39 MHz | 3.874 |  |  |
| section q | at least 2.85, stretch | 4.227 |  |  |

### slow_cold

| row | limit | extracted | schematic | model |
|---|---|---|---|---|
| centre frequency | 2.82 to 3.18 MHz | 2.992 to 3.095 | 2.992 to 3.094 | 3.081 |
| centre frequency untrimmed | 2.82 to 3.18 MHz, stretch | 2.549 |  |  |
| trim code | 0 to 15, stretch | 13 |  |  |
| ripple | at most 1.5 dB | 0.9985 | 1.19 |  |
| attenuation 9mhz | at least 20 dB | 22.35 | 24.2 |  |
| im3 | at most -40 dBc | -33.61 | -32.0 | -35.9 (200 us) |
| im3 stretch | at most -50 dBc, stretch | -33.61 |  |  |
| dynamic range | at least 52 dB | 45.56 | 46.0 |  |
| dynamic range stretch | at least 60 dB, stretch | 45.56 |  |  |
| model centre | at most 3 % | 0.227 |  |  |
| function | -4 to 2 dB | -1.752 | -0.74 |  |
| startup | at most 20 us | 6.949 | 6.9 |  |
| stability | at most 1 % | 8.96e-06 |  |  |
| width | 2.2 to 2.7 MHz | 2.637 | 2.55 |  |
| band ripple | at most 1.5 dB | 0.9985 | 1.19 |  |
| stopband | at least 36 dB | 37.59 |  |  |
| attenuation 30mhz | at least 40 dB | 43.06 |  |  |
| function mixer common mode | -4 to 2 dB | -1.752 |  |  |
| fixed band ripple | at most 1.5 dB, stretch | 1.191 |  |  |
| trim step | at most 4.2 % | 3.94 |  | 3.94 |
| im3 transconductor | at most -50 dBc | -62.88 |  |  |
| im3 out stage | at most -50 dBc | -78.58 |  |  |
| out booster headroom | at least 100 mV | 683.2 |  |  |
| out input impedance | at most 300 Ohm | 122.6 |  |  |
| damping | at most 0.35 | 0.1011 |  |  |
| rail residual | at most 1 % | 0.000631 |  |  |
| rail damping | at most 0.35 | 0.101 |  |  |
| brownout | at most 20 us | 5.477 |  |  |
| ripple mismatch corners | at most 2 dB | 0.6484 to 1.723 | 2.36 |  |
| peak frequency | 3.16 to 5.39 MHz | 3.282 |  |  |
| section q | at least 2.85, stretch | 5.112 |  |  |

### fast_hot

| row | limit | extracted | schematic | model |
|---|---|---|---|---|
| centre frequency | 2.82 to 3.18 MHz | 3.021 to 3.092 | 3.027 to 3.091 | 3.039 |
| centre frequency untrimmed | 2.82 to 3.18 MHz, stretch | 3.677 |  |  |
| trim code | 0 to 15, stretch | 3 |  |  |
| ripple | at most 1.5 dB | 0.4565 | 0.59 |  |
| attenuation 9mhz | at least 20 dB | 22.26 | 23.2 |  |
| im3 | at most -40 dBc | -31.35 | -29.7 | -33.1 (200 us) |
| im3 stretch | at most -50 dBc, stretch | -31.35 |  |  |
| dynamic range | at least 52 dB | 45.55 | 46.3 |  |
| dynamic range stretch | at least 60 dB, stretch | 45.55 |  |  |
| model centre | at most 3 % | 0.04803 |  |  |
| function | -4 to 2 dB | -3.156 | -2.09 |  |
| startup | at most 20 us | 3.284 | 3.3 |  |
| stability | at most 1 % | 2.49e-06 |  |  |
| width | 2.2 to 2.7 MHz | 2.571 | 2.50 |  |
| band ripple | at most 1.5 dB | 1.094 | 1.24 |  |
| stopband | at least 36 dB | 40.11 |  |  |
| attenuation 30mhz | at least 40 dB | 43.8 |  |  |
| function mixer common mode | -4 to 2 dB | -3.156 |  |  |
| fixed band ripple | at most 1.5 dB, stretch | 1.252 |  |  |
| trim step | at most 4.2 % | 4.036 |  | 4.03 |
| im3 transconductor | at most -50 dBc | -57.54 |  |  |
| im3 out stage | at most -50 dBc | -88.91 |  |  |
| out booster headroom | at least 100 mV | 1195 |  |  |
| out input impedance | at most 300 Ohm | 105.8 |  |  |
| damping | at most 0.35 | 0.1241 |  |  |
| rail residual | at most 1 % | 8.79e-05 |  |  |
| rail damping | at most 0.35 | 0.1991 |  |  |
| brownout | at most 20 us | 4.36 |  |  |
| ripple mismatch corners | at most 2 dB | 0.3084 to 0.8815 | 1.09 |  |
| peak frequency | 3.16 to 5.39 MHz | 4.744 |  |  |
| section q | at least 2.85, stretch | 3.255 |  |  |

### sf_cold

| row | limit | extracted | schematic | model |
|---|---|---|---|---|
| centre frequency | 2.82 to 3.18 MHz | 2.919 to 3.042 | 2.915 to 3.037 | 3.025 |
| centre frequency untrimmed | 2.82 to 3.18 MHz, stretch | 3.251 |  |  |
| trim code | 0 to 15, stretch | 6 |  |  |
| ripple | at most 1.5 dB | 0.663 | 0.85 |  |
| attenuation 9mhz | at least 20 dB | 22.5 | 23.9 |  |
| im3 | at most -40 dBc | -31.55 | -29.9 | -34.3 (200 us) |
| im3 stretch | at most -50 dBc, stretch | -31.55 |  |  |
| dynamic range | at least 52 dB | 46.04 | 46.7 |  |
| dynamic range stretch | at least 60 dB, stretch | 46.04 |  |  |
| model centre | at most 3 % | 0.1376 |  |  |
| function | -4 to 2 dB | -2.545 | -1.53 |  |
| startup | at most 20 us | 6.558 | 6.6 |  |
| stability | at most 1 % | 3.94e-06 |  |  |
| width | 2.2 to 2.7 MHz | 2.584 | 2.48 |  |
| band ripple | at most 1.5 dB | 0.8701 | 1.14 |  |
| stopband | at least 36 dB | 39.87 |  |  |
| attenuation 30mhz | at least 40 dB | 46.29 |  |  |
| function mixer common mode | -4 to 2 dB | -2.545 |  |  |
| fixed band ripple | at most 1.5 dB, stretch | 0.9593 |  |  |
| trim step | at most 4.2 % | 3.894 |  | 3.88 |
| im3 transconductor | at most -50 dBc | -61.08 |  |  |
| im3 out stage | at most -50 dBc | -84.93 |  |  |
| out booster headroom | at least 100 mV | 852 |  |  |
| out input impedance | at most 300 Ohm | 97.56 |  |  |
| damping | at most 0.35 | 0.115 |  |  |
| rail residual | at most 1 % | 0.000306 |  |  |
| rail damping | at most 0.35 | 0.1026 |  |  |
| brownout | at most 20 us | 4.714 |  |  |
| ripple mismatch corners | at most 2 dB | 0.5211 to 1.25 | 1.57 |  |

### fs_hot

| row | limit | extracted | schematic | model |
|---|---|---|---|---|
| centre frequency | 2.82 to 3.18 MHz | 3.046 to 3.091 | 2.941 to 2.978 | 3.069 |
| centre frequency untrimmed | 2.82 to 3.18 MHz, stretch | 2.839 |  |  |
| trim code | 0 to 15, stretch | 10 |  |  |
| ripple | at most 1.5 dB | 0.7495 | 1.00 |  |
| attenuation 9mhz | at least 20 dB | 22.4 | 24.9 |  |
| im3 | at most -40 dBc | -32.89 | -29.6 | -34.2 (200 us) |
| im3 stretch | at most -50 dBc, stretch | -32.89 |  |  |
| dynamic range | at least 52 dB | 45.12 | 45.5 |  |
| dynamic range stretch | at least 60 dB, stretch | 45.12 |  |  |
| model centre | at most 3 % | 0.147 |  |  |
| function | -4 to 2 dB | -2.104 | -1.03 |  |
| startup | at most 20 us | 4.087 | 4.1 |  |
| stability | at most 1 % | 1.41e-06 |  |  |
| width | 2.2 to 2.7 MHz | 2.614 | 2.44 |  |
| band ripple | at most 1.5 dB | 0.7986 | 1.00 |  |
| stopband | at least 36 dB | 39.16 |  |  |
| attenuation 30mhz | at least 40 dB | 45.88 |  |  |
| function mixer common mode | -4 to 2 dB | -2.104 |  |  |
| fixed band ripple | at most 1.5 dB, stretch | 1.229 |  |  |
| trim step | at most 4.2 % | 4.036 |  | 4.02 |
| im3 transconductor | at most -50 dBc | -61.34 |  |  |
| im3 out stage | at most -50 dBc | -82.8 |  |  |
| out booster headroom | at least 100 mV | 1027 |  |  |
| out input impedance | at most 300 Ohm | 121.5 |  |  |
| damping | at most 0.35 | 0.1093 |  |  |
| rail residual | at most 1 % | 0.000294 |  |  |
| rail damping | at most 0.35 | 0.1693 |  |  |
| brownout | at most 20 us | 5.203 |  |  |
| ripple mismatch corners | at most 2 dB | 0.5681 to 1.259 | 1.86 |  |

<!-- end of results -->

### IM3 against dynamic range

You cannot have both the IM3 row and the dynamic range row at this power. At a fixed power the two trade through
the signal level in the loops. A level L dB higher raises the dynamic range by L dB and worsens IM3 by 2L dB, so
DR + 0.5 |IM3| measures what the filter can give at any level. The same trade is open to you at the input. Two
tones 3 dB below 5 uA each give about 6 dB less IM3, and every signal then stands 3 dB less above the noise
(third-order law, not simulated).

<!-- price: generated by doc/merit.py; do not edit by hand -->

At typical the filter gives -31.8 dBc of IM3 and 45.6 dB of dynamic range at 1.141 mW, which is 61.4 dB of DR + 0.5 |IM3|, and slow_cold gives 62.4 dB. Both limits need 72 dB. With the core of both sections scaled, typical gives -42.9 dBc and 42.7 dB at 1.99 mW with 2 times, -49.8 dBc and 41.0 dB at 2.84 mW with 3 times the core current. From 2 to 3 times the merit gains 9.8 dB a decade of core current (10.6 dB at slow_cold). Carried on from 3 times at that slope, both limits need about 12 times the core current and 11 mW, and typical sets it. The runs are `make merit`, 2026-12-24 on commit cf7470b, with biquad_hi extracted.

<!-- end of price -->

If you need both limits, this is the price: about 12 times the core current, near 11 mW instead of 1.14 mW, and
12 times the sections' MIM area, about 0.08 mm2 (calculated). The line model's third-order rows give 10.5 times and
9.4 mW (`doc/line_model.txt`). In the tables above, fast_hot and fs_hot give 61.2 and 61.6 dB against typical's
61.4 dB. The failure notes (IM3 and dynamic range, the price of both limits) put every recorded design and trial
through the same merit.

## Curves

The curves below are drawn by `doc/plots.py` from fresh runs that `make plots` starts on the commit each caption
names, and each plot carries the same source in its lower corner.

### Response

![Mixer to load gain at the five corners, each trimmed, against the reference](response.png)

The curves come from the response bench at the five corners (`signoff sim signoff/smidge.toml response --corner
typical,slow_cold,fast_hot,sf_cold,fs_hot --samples 0`, commit 07f3de4, biquad_hi extracted). Each corner runs its
own trim search at 27 C and 1.8 V and is then swept at its own supply and temperature. The dashed curve is the
reference, `scipy.signal.cheby1(2, 1, ...)` transformed with `lp2bp` to a centre of 2.9976 MHz and a width of 2
MHz. The plot stops at 100 MHz, where the stopband rows stop, while the bench sweeps on to 200 MHz.

Since commit 2d2518f biquad_lo's y1 output copy is delayed to meet its y2 copy, so the two still cancel above the
passband. The chain then stays 37.6 dB (slow_cold) to 40.1 dB (fast_hot) below its peak everywhere from 20 to 100
MHz, and 43.1 to 46.3 dB down at 30 MHz, where the reference is 47.0 dB down (`signoff sim signoff/smidge.toml
response` at the five corners, commit 2d2518f, biquad_hi extracted). Above 25 MHz the response falls more slowly
than the reference and crosses it near 30 MHz; fast_hot has a broad bump near 43 MHz, about 43 dB below the
passband at 0 dB, which sets its stopband figure. The rows of the tables above give the sign-off figures. Below 20
MHz the fitted shape itself sets the attenuation, 33 dB at 15 MHz.

### Noise

![Output noise density of each block over the passband, and each block's share of the band's noise](noise.png)

The plot comes from the noise bench at typical and code 8 (`signoff sim signoff/smidge.toml noise --corner
typical`, commit 07f3de4, biquad_hi extracted). The left plot gives the differential noise density at the load, in
total and from each block's devices, and the right plot each block's share of the noise power from 2.16 to 4.16
MHz. The two biquads make nearly all of it (41.2 % biquad_lo, 52.7 % biquad_hi), the out stage 4.4 %, the
transconductor 1.6 % and the mixer's 1 kOhm resistors 0.1 %. biquad_hi's share rises towards the upper band edge.
The bias and the rail reach both halves alike, so their differential share is zero to rounding. The 285 uV rms in
the band against a 10 uA tone that gives 76.4 mV peak at the load is the dynamic range of 45.6 dB.

### Two tones

![Spectrum of the load voltage with two 5 uA tones, with the tones and the third-order products marked](twotone.png)

The spectrum comes from the twotone bench at typical and code 8 (`signoff sim signoff/smidge.toml twotone --corner
typical`, commit 07f3de4, biquad_hi extracted). Two tones at 2.8 and 3.2 MHz put 5 uA peak each of differential
current into biquad_lo. The spectrum is taken from the 25 us transient after its first 5 us, with a Blackman-Harris
window, and is given against the weaker tone at the load, 38.2 mV peak. The third-order products read -33.2 dBc at
2.4 MHz and -31.8 dBc at 3.6 MHz, and the bench quotes the larger, -31.8 dBc. The fifth-order products at 2.0 and
4.0 MHz lie more than 20 dB below the third-order ones.

## Model

A Verilog-A model of the bulk-driven differentiator half (`model/bddiff.va`, compiled by OpenVAF) stands in for
the transistors where a run is too long for CI. One instance holds a differentiator's X and Y nodes, its MIM and up
to three output copies of Y, and each half of a section is built from three instances (the first and second
differentiator and the Z mirror, which has no X node). The pairs follow one swing law, written per siemens of
slope as

    i(v) = share vn (exp(v / vn) - 1) - (1 - share) vp (exp(-v / vp) - 1)

for the gate-driven nfet's share and the slope voltages of the nfet (vn) and of the well-driven pfet (vp).

| parameter | meaning |
|---|---|
| gx, cx | X node conductance and capacitance: the X pair, the output conductance of the copies that feed X, and the rest of the node's capacitance |
| gy, cy | the same for the Y node, with the copies' gates and wells |
| c | MIM between X and Y |
| gm1 to gm3 | transconductance of each copy of Y |
| go1 to go3 | output conductance of each copy |
| cf1 to cf3, cr1 to cr3 | coupling between Y and each copy's output, seen from the output and from Y |
| share, vn, vp | the swing law above |

The model bench (`benches/model.py`) fits every parameter at the corner and trim code under test, from block runs
of the transistors with biquad_hi extracted. In the first run every signal node of both halves of the chain is
tied for AC through a source and a 1 F capacitor and driven in turn, in antiphase on the two halves, which gives
the admittance matrix of one half from 0.25 to 8 MHz. In the second run two spare bdpair units, with VL and VGP
held at the filter's operating point, give the ratio of output conductance to transconductance and, from a DC
sweep of +/-0.35 V, the swing law.
The model filter is then driven with current at biquad_lo's input, and its output current into biquad_hi's output
nodes, held at AC ground as the out stage's low input impedance holds them, gives its centre. Nothing is cached
between runs.

The model's centre lies within 0.14 to 0.20 % of the transistors' at the five corners (row model_centre, limit
3 %, in the tables above). Its trim sweep (`make model-trim`, recorded in `doc/model_runs.md`) lies within 0.13 to
0.20 % of the transistors at every code and corner, and gives the largest step per code as 3.88 % (sf_cold) to
4.03 % (fast_hot), against 3.88 to 4.04 % on the transistors in the sign-off run on commit b4cf724.

![Model centre against trim code at the five corners](trim.png)

The long two-tone record (`make model-twotone`, 200 us, commit a41c1c2) gives the same IM3 to 0.01 dB as the
model's 25 us record, so the transistors' 25 us record is long enough for its figure. On that commit the model read
3.6 to 4.7 dB less IM3 than the transistors (-33.6 against -29.9 dBc at typical). The model's two-tone records
were not rerun after the refit and the delayed copy of commit 2d2518f, where the transistors read -31.8 dBc at
typical. It bends only the pairs' currents, while the
node and junction capacitances and the copies' output conductance stay linear, and which of them makes the
difference has not been analysed. Use the model for the centre and the trim, and the transistors for IM3.

## Changes from the 65 nm design

smidge-baseband ports the bulk-driven current-mode differentiator filter of the master's thesis *Low-Power and
Low-Voltage Bulk-Driven Continuous-Time Current-Mode Differentiator Filters* from its 65 nm process to SKY130, and
keeps that differentiator as its one technique. The table gives what changed, with the thesis section that each
published figure comes from.

| item | thesis design | smidge-baseband | reason |
|---|---|---|---|
| supply | 0.7 V, at least the sum of the two thresholds (sections 3.5.1.1 and 6.1) | 1.8 V, 1.62 to 1.98 V, with the core between a local rail VL near 1.0 V and vss | The receiver runs from 1.8 V. The bias, the VL and VGP servos, the transconductor and the cascoded output stage use the headroom that the core does not need. |
| bulk-driven device | NMOS driven at its body, with gate-driven PMOS loads (section 3.4) | pfet_01v8 driven at its own n-well, with gate-driven nfet_01v8_lvt loads | Every NMOS on SKY130 shares the p-substrate, and a body of its own needs a deep n-well. Every pfet already has its own n-well, which becomes the signal node. |
| order | second-order sections, and a sixth-order cascade of three (sections 4.3 to 4.5) | fourth order, two biquads at 2.22 and 4.04 MHz with a Q of 2.85 each | The channel needs a fourth-order 1 dB Chebyshev. A sixth-order version follows later. |
| band | 2 MHz passband with 1 dB ripple, cut-off frequency listed as 2.5 MHz (section 6.2) | 2.16 to 4.16 MHz around 3.0 MHz | The receiver's low IF sets the channel. |
| capacitor | a linear capacitor, 3.058 to 9.995 pF per differentiator in the sixth-order filter (sections 3.4 and 4.5) | cap_mim_m3_1 at 2 fF/um2, each written as the 2 x 2 array of units that the layout draws, bottom plates on the X side | The MIM is the kit's linear capacitor. Its bottom plate's parasitic sits on the low-impedance X node, away from the second pole. |
| device sizes | every transistor of the differentiator 2.6 um / 130 nm (section 3.5) | pfet units 6.6 / 0.22 um, nfet units 0.5 / 2 um | The pfet conducts at a usable VGP only with a short channel, and 0.22 um lies clear of the model's bin edges. The long nfet keeps the gate capacitance on Y small. |
| bias | a reference voltage on the gates (sections 1.2 and 3.4) | beta multiplier with start-up, VL from a native follower, VGP from a two-stage servo on a replica pfet, a well forward bias of 0.26 to 0.29 V over the corners and flat over temperature (bias_trim block bench) | The core current and VGP must hold over process, 0 to 70 C and 1.62 to 1.98 V. |
| tuning | two ways described, through the supply or a small voltage on the input transistors' gates (section 5.3) | 4-bit static trim of the core current, at most 4.2 % a step | A code set once per die holds over supply and temperature, while a filter tuned by its supply would move with it. |
| input | current, since the filter is current-mode throughout | 100 uS transconductor, a PMOS pair degenerated with res_high_po and an nfet pair sharing the signal, AC-coupled | The mixer delivers a voltage at any common mode from 0.3 to 1.5 V. |
| output | current, taken at the drains of output transistors as in the differentiator (section 3.3) | folded cascode mirror with a native common-gate input, into 10 kOhm res_high_po per side | The ADC driver takes a voltage. The common-gate input holds biquad_hi's output at the X level below VL, so the section's output pfets never conduct backwards. |
| signal form | single-ended, with current inverting circuits for the negative coefficients (sections 4.1 and 4.2) | pseudo-differential, every inversion inside a loop made within each half | The mixer's output is differential. Crossing the halves would invert only the differential mode and leave the common mode with a right-half-plane root. |
| differentiator's pole | the differentiator is taken as an ideal -βs (section 4.2) | the pole at g_X·g_Y / (C·(g_X + g_Y)) lies near f0 to 2·f0, and each section's output y1 + y2/ρ2 cancels the second differentiator's pole | At the currents that fit 1.2 mW the pole is not far above the band, and left alone it would cost ripple and attenuation at 9 MHz. |

The bulk-driven second-generation current conveyor filters of *Ultra-Low Voltage Operable Bulk-Driven Second
Generation Current Conveyor Based Filters with Single-Input and Single-Output* (Tonk and Afzal) were not taken up.
Their second-order sections realise only low Q values (section 3), and each section here needs a Q of 2.85.

## Test conditions

The mixer drives the filter through 1 kOhm per side at 0.9 V common mode unless stated. The benches feed the filter
from an ideal supply and ideal trim levels, which stand for the chip's supply and test setting. In the schematic,
wire loads are estimated on the nets between blocks and on the sections' inner nets, with the n-well junctions and
the MIM bottom plates. The extracted biquad_hi carries the capacitance of its own layout instead.
