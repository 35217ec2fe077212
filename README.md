# smidge-baseband

smidge-baseband is the channel-select filter of a SKY130 low-IF receiver. It is a fourth-order, 1 dB-ripple
Chebyshev bandpass centred at 3 MHz, with passband edges at 2.16 and 4.16 MHz, built in current mode from
bulk-driven differentiators and drawing about 1.1 mW from 1.8 V. The mixer's differential voltage is turned into
current by a degenerated transconductor, filtered by two cascaded biquads, and delivered as a voltage across a
10 kOhm res_high_po load per side that stands for the ADC driver. Every signal is pseudo-differential.

```
 inp/inn --1k--> gm --i--> biquad_lo --i--> biquad_hi --i--> out --> 10k --> outp/outn
  (mixer)      100 uS     2.22 MHz, Q 2.85  4.04 MHz, Q 2.85  folded cascode mirror
                  ^             ^                ^              ^
                  +-- bias: beta multiplier, start-up, trim[3:0]; rail: VL, VGP ---+
```

The differentiator is a bulk-driven pfet_01v8, driven at its own n-well and loaded by a gate-driven
nfet_01v8_lvt, with a cap_mim_m3_1 between its input and mirror nodes. Each biquad is a loop of two such
differentiators with its b and c feedback summed at X1 through an inverting mirror inside each half. The circuits
are hand-written SPICE subcircuits under `design/`, one block a file. The datasheet is `doc/datasheet.md`.

## Results

biquad_hi is drawn (`layout/biquad_hi.tcl`, `make layout`, picture in `doc/biquad_hi_layout.png`) and every row
simulates its capacitance-only extraction. biquad_lo and the other blocks are schematics with estimated wire and
well loads. The extracted column figures come from `signoff run signoff/smidge.toml` of 2026-12-24 on commit
b4cf724, after both sections' MIMs were fitted again with the extraction in place. The schematic column, at
typical, is the same run on commit 5f81e76, before biquad_hi was drawn, with biquad_hi's estimates.
`make bench BENCH=BENCH CORNER=CORNER` repeats any figure. Each command bench picks its trim code at 27 C and 1.8 V
and then measures at the corner's supply and temperature. The locked corners are typical (tt, 1.8 V, 27 C),
slow_cold (ss, 1.62 V, 0 C, res and cap high) and fast_hot (ff, 1.98 V, 70 C, res and cap low). The project adds
sf_cold (sf, 1.62 V, 0 C) and fs_hot (fs, 1.98 V, 70 C), with res and cap typical, where VGP and the centre are
tightest.

| row | bench | limit | typical, schematic | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| centre frequency, trimmed, 0 and 70 C, 1.62 and 1.98 V (MHz) | centre | 2.82 to 3.18 | 2.964 to 3.047 | 2.971 to 3.059 | 2.998 to 3.101 | 2.920 to 2.987 | 2.929 to 3.052 | 2.941 to 2.984 |
| trim code | centre | 0 to 15 | 8 | 8 | 13 | 2 | 6 | 9 |
| largest centre step between codes (%) | steps | 4.2 | 3.99 | 3.98 | 3.92 | 4.04 | 3.88 | 4.02 |
| centre frequency, untrimmed, code 8 (MHz) | centre | stretch | 2.999 | 3.009 | 2.556 | 3.691 | 3.261 | 2.849 |
| ripple between the outer maxima (dB) | response | 1.5 | 0.95 | 0.91 | 1.20 | 0.54 | 0.80 | 0.96 |
| ripple over the whole passband (dB) | response | 1.5 | 0.97 | 0.91 | 1.20 | 1.12 | 0.95 | 0.96 |
| ripple over 2.16 to 4.16 MHz (dB) | response | stretch 1.5 | 0.96 | 0.95 | 1.43 | 1.56 | 1.16 | 1.18 |
| -3 dB width (MHz) | response | 2.2 to 2.7 | 2.48 | 2.51 | 2.56 | 2.42 | 2.52 | 2.44 |
| ripple, worst of 20 mismatch samples (dB) | response | 2 | 1.66 | 1.64 | 2.22 | 1.03 | 1.52 | 1.63 |
| attenuation at 9 MHz (dB) | response | 20 | 24.4 | 24.1 | 24.0 | 24.0 | 23.7 | 24.7 |
| IM3, two 5 uA tones (dBc) | twotone | -40 | -29.9 | -29.9 | -31.8 | -28.6 | -30.0 | -29.4 |
| IM3 of the transconductor (dBc) | twotone | -50 | -60.0 | -60.0 | -61.2 | -56.9 | -59.4 | -60.9 |
| IM3 of the out stage (dBc) | twotone | -50 | -81.0 | -79.3 | -74.5 | -85.3 | -81.3 | -78.9 |
| dynamic range, 10 uA tone (dB) | noise | 52 | 46.2 | 46.2 | 46.2 | 46.3 | 46.8 | 45.6 |
| supply power at the trimmed code (mW) | power | 1.2 | 1.141 | 1.141 | not judged | not judged | not judged | not judged |
| supply current at the trimmed code (uA) | power | 640 | 634.1 | 634.1 | not judged | not judged | not judged | not judged |
| mixer to load gain at 3 MHz, also at mixer common mode 0.3 and 1.5 V (dB) | chain | -2.5 to 0.5 (typical), -4 to 2 | -1.24 | -0.42 | 0.08 | -1.21 | -0.68 | -0.21 |
| start-up settling (us) | startup | 20 | 5.05 | 5.05 | 6.95 | 3.28 | 6.56 | 4.09 |
| settling after brown-outs to 0.9 and 0.3 V (us) | startup | 20 | 4.81 | 4.81 | 5.48 | 4.36 | 4.71 | 5.20 |
| ringing left after 10 us (%) | stability | 1 | 2.7e-6 | 2.1e-6 | 7.2e-6 | 3.4e-6 | 3.1e-6 | 1.6e-6 |
| damping of the rings above 10 MHz, steps and Z kicks | stability | 0.35 | 0.216 | 0.215 | 0.213 | 0.212 | 0.215 | 0.213 |
| rail residual after 10 us (%) | rail_step | 1 | 2.8e-4 | 2.8e-4 | 6.3e-4 | 8.8e-5 | 3.1e-4 | 2.9e-4 |
| rail damping, VL and VGP | rail_step | 0.35 | 0.151 | 0.151 | 0.101 | 0.199 | 0.103 | 0.169 |
| out stage booster headroom, code 8 (mV) | out_op | 100 | 941 | 941 | 683 | 1195 | 852 | 1027 |
| out stage input impedance at 3 MHz, code 8 (Ohm) | out_ac | 300 | 108 | 108 | 123 | 106 | 98 | 122 |
| model centre against transistors | model | 3 % | not built | not built | not built | not built | not built | not built |

The worst damping comes from biquad_lo's ring at every corner. The kicks into the extracted biquad_hi's Z nodes
read 0.067 to 0.080. The section's own configuration, `signoff/biquad_hi.toml`, passes DRC in Magic and KLayout,
LVS against `design/biquad_hi.sp`, and its peak-frequency row, and it catches the planted layout fault
(`tests/faults/z_well_on_y2.patch`). Its `signoff run` ends in SIGNOFF PASS.

IM3, dynamic range and the mismatch row at slow_cold miss their limits, and the model is not built. Each of them
stands in `signoff/pending` with its reason. The failure notes (`doc/failures.md`) record the attempts at each.
The locked mismatch row is judged at typical, and a row of the project's own holds the same 20 samples at the
other four corners. Outside CI, `make mismatch` ran 200 samples at typical on the schematic (commit 3972e49), and
every one met the row (worst 1.763 dB). `make crossings` ran every block's shortest bench and the filter's benches
at the slow-hot, fast-cold and passives crossings on the schematic, and every row met at the corners is met there
too (`doc/crossings.md`). Neither has been run again with the extracted biquad_hi.

## Setting up and testing

You need the tools of this machine: ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 and the `signoff`
command. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off.
A run that ends in SIGNOFF OPEN has failed only items that stand in `signoff/pending`.

On a fresh machine, set up the Python package and run the tests with:

```
python3 -m venv build/venv && build/venv/bin/pip install -e .
build/venv/bin/python -m pytest -q tests
```

`.ci/run` does both, then runs `signoff run` on every configuration in `signoff/`.

## Make targets

| target | what it runs |
|---|---|
| `make test` | the measurement tests |
| `make bench BENCH=centre CORNER=slow_cold` | one bench at one corner |
| `make signoff` | the whole sign-off |
| `make review` | the design review runs at the typical corner (`r1`, `r2`, `r4` to `r7`) |
| `make r3` | the response with b and c of each section moved by 1 %, at typical |
| `make r9` | the centre at every trim code at fast_hot (ff, 70 C), with the largest step |
| `make layout` | draws biquad_hi and writes `build/gds/biquad_hi.gds`, which every simulation of the filter needs |
| `make fit` | the MIM sides of both sections fitted at typical and code 8 to a Chebyshev 0.1 dB flatter than the reference, which centres the mismatch and slow corner spread |
| `make mismatch` | 200 mismatch samples of the response at typical, with the five largest ripples |
| `make crossings` | each block's shortest bench and the filter's main benches at the slow-hot, fast-cold low-supply and passives-against-transistors crossings (`benches/crossings.toml`) |
| `make plots` | fresh runs of the response at the five corners and of the noise and two tones at typical, and the datasheet plots (`PLOTS=FOLDER` moves the runs, `TRIM_CSV=FILE` adds the trim plot) |

## Layout of the repository

| folder | content |
|---|---|
| `design/` | one SPICE subcircuit a block, and the top level `smidge.sp` |
| `benches/` | ngspice decks, the Python command benches and the MIM fit |
| `smidge/` | the measurement package and the chain bench driver |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, the plot generator, the linear and third-order model of both sections (`line_model.py`, whose results file names the runs it read) and the recorded design attempts as patches (`attempts/`) |
