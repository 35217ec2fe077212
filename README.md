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

All figures come from the schematic, with the estimated well, MIM plate and wire loads of both sections (no block is
drawn yet). They come from `signoff sim signoff/smidge.toml BENCH --corner CORNER` runs of 2026-12-24 on the design
as committed, which `make bench BENCH=BENCH CORNER=CORNER` repeats. Each command bench picks its trim code at 27 C
and 1.8 V and then measures at the corner's supply and temperature. The locked corners are typical (tt, 1.8 V,
27 C), slow_cold (ss, 1.62 V, 0 C, res and cap high) and fast_hot (ff, 1.98 V, 70 C, res and cap low). The project
adds sf_cold (sf, 1.62 V, 0 C) and fs_hot (fs, 1.98 V, 70 C), with res and cap typical, where VGP and the centre
are tightest.

| row | bench | limit | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| centre frequency, trimmed, 0 and 70 C, 1.62 and 1.98 V (MHz) | centre | 2.82 to 3.18 | 2.970 to 3.048 | 2.999 to 3.094 | 3.044 to 3.095 | 2.924 to 3.039 | 2.951 to 2.980 |
| trim code | centre | 0 to 15 | 8 | 13 | 3 | 6 | 9 |
| centre frequency, untrimmed, code 8 (MHz) | centre | stretch | 3.001 | 2.550 | 3.697 | 3.249 | 2.858 |
| ripple between the outer maxima (dB) | response | 1.5 | 0.91 | 1.19 | 0.39 | 0.82 | 1.03 |
| ripple over the whole passband (dB) | response | 1.5 | 0.94 | 1.19 | 1.14 | 1.13 | 1.11 |
| -3 dB width (MHz) | response | 2.2 to 2.7 | 2.48 | 2.55 | 2.53 | 2.48 | 2.43 |
| ripple, worst of 20 mismatch samples (dB) | response | 2 | 1.85 | see below | not run | not run | not run |
| attenuation at 9 MHz (dB) | response | 20 | 24.3 | 24.2 | 22.9 | 23.9 | 24.9 |
| IM3, two 5 uA tones (dBc) | twotone | -40 | -29.9 | -31.9 | -28.8 | -29.9 | -29.1 |
| IM3 of the transconductor alone (dBc) | twotone | printed | -57.7 | -59.7 | -43.7 | -58.0 | -48.8 |
| dynamic range, 10 uA tone (dB) | noise | 52 | 46.2 | 46.0 | 46.2 | 46.7 | 45.5 |
| supply power (mW) | power | 1.2 | 1.141 | not judged | not judged | not judged | not judged |
| mixer to load gain at 3 MHz, also at mixer common mode 0.3 and 1.5 V (dB) | chain | -2.5 to 0.5 (typical), -4 to 2 | -1.26 | -0.77 | -2.30 | -1.55 | -1.14 |
| start-up settling (us) | startup | 20 | 5.0 | 6.9 | 3.3 | 6.6 | 4.1 |
| ringing left after 10 us (%) | stability | 1 | 2.3e-6 | 1.5e-5 | 7.1e-7 | 5.9e-6 | 2.6e-6 |
| VGP at the code picked, at the corner's temperature (mV) | chain_op | 50 (budget) | 243 | 211 | 318 | 56 | 467 |
| well shift (V) | chain_op | 0.25 to 0.35 (budget) | 0.276 | 0.278 | 0.275 | 0.259 | 0.294 |
| model centre against transistors | model | 3 % | not built | not built | not built | not built | not built |

IM3 and dynamic range miss their limits, and the model is not built. Each of them stands in `signoff/pending` with
its reason. The failure notes (`doc/failures.md`) record the attempts at IM3 and dynamic range, and the design kept
is the one with the highest DR + 0.23 |IM3| that meets every other row at typical. The mismatch row is judged at
typical, where it is met. The same 20 samples at slow_cold (`make bench BENCH=response CORNER=slow_cold`) leave 2
samples with a single passband maximum and up to 2.54 dB of ripple in the others, and the other corners' samples
have not been run. The power, stability and chain_op decks run at code 8, which is the code typical picks, and
chain_op also prints VGP at every code.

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
| `make fit` | the MIM sides of both sections fitted at typical and code 8 to a Chebyshev 0.1 dB flatter than the reference, which centres the mismatch and slow corner spread |
| `make plots` | fresh response runs at the three corners and the datasheet plot |

## Layout of the repository

| folder | content |
|---|---|
| `design/` | one SPICE subcircuit a block, and the top level `smidge.sp` |
| `benches/` | ngspice decks, the Python command benches and the MIM fit |
| `smidge/` | the measurement package and the chain bench driver |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, the plot generator, the linear and third-order model of both sections (`line_model.py`, whose results file names the runs it read) and the recorded design attempts as patches (`attempts/`) |
