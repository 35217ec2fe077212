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

All figures come from the schematic (no block is drawn yet), from
`signoff sim signoff/smidge.toml BENCH --corner CORNER` runs of 2026-12-23 on the design as committed. Each command
bench picks its trim code at 27 C and 1.8 V and then measures at the corner's supply and temperature. The corners are
typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, res and cap high) and fast_hot (ff, 1.98 V, 70 C, res and
cap low).

| row | bench | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| centre frequency, trimmed, 0 and 70 C, 1.62 and 1.98 V | centre | 2.82 to 3.18 MHz | 2.967 to 3.063 | 2.937 to 3.049 | 2.998 to 3.063 |
| trim code | centre | 0 to 15 | 8 | 13 | 2 |
| centre frequency, untrimmed (code 8) | centre | stretch | 3.016 | 2.50 | 3.80 |
| ripple between the outer maxima | response | 1.5 dB | 0.93 | 1.04 | 0.66 |
| ripple over the whole passband | response | 1.5 dB | 1.10 | 1.09 | 1.41 |
| -3 dB width | response | 2.2 to 2.7 MHz | 2.44 | 2.47 | 2.40 |
| ripple, 20 mismatch samples (judged at typical) | response | 2 dB | 1.96 | 2 of 20 over | 1 of 20 over |
| attenuation at 9 MHz | response | 20 dB | 24.2 | 23.9 | 24.0 |
| IM3, two 5 uA tones | twotone | -40 dBc | -25.3 | -23.1 | -27.1 |
| dynamic range, 10 uA tone | noise | 52 dB | 46.4 | 46.4 | 46.3 |
| supply power | power | 1.2 mW | 1.117 | not judged | not judged |
| mixer to load gain at 3 MHz | chain | -2.5 to 0.5 dB (typical), -4 to 2 dB | -0.59 | -0.50 | -1.28 |
| the same, mixer common mode 0.3 and 1.5 V | chain | -4 to 2 dB | -0.59 | -0.50 | -1.28 |
| start-up settling | startup | 20 us | 5.0 | 6.9 | 3.2 |
| ringing left after 10 us | stability | 1 % | 1.6e-6 | 8.2e-6 | 6.9e-7 |
| model centre against transistors | model | 3 % | not built | not built | not built |

IM3 and dynamic range miss their limits, and the model is not built. Each of them stands in `signoff/pending` with
its reason. The mismatch row is judged at the typical corner, where it is met. The same 20 samples run at the slow
and fast corners (`make bench BENCH=response CORNER=slow_cold`) leave 2 and 1 samples with a single passband maximum
and up to 2.3 dB of ripple over the band. The design review (`doc/design_review.rst`) explains why power,
IM3 and dynamic range do not close together in this architecture. The power and stability decks run at the default
code 8.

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
| `make plots` | fresh response runs at the three corners and the datasheet plot |

## Layout of the repository

| folder | content |
|---|---|
| `design/` | one SPICE subcircuit a block, and the top level `smidge.sp` |
| `benches/` | ngspice decks and the Python command benches |
| `smidge/` | the measurement package and the chain bench driver |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and the plot generator |
