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

## Status

The datasheet (`doc/datasheet.md`) gives the pins, the trim procedure, every row of the specification at every
corner with the run that made it, the curves and the changes from the 65 nm design. biquad_hi is drawn
(`layout/biquad_hi.tcl`) and every filter bench simulates its capacitance-only extraction. The other blocks are
schematics with estimated wire and well loads. A Verilog-A model of the differentiator (`model/bddiff.va`), fitted
at each corner from block runs, carries the trim sweep and the long two-tone record. IM3 and dynamic range miss
their limits and stand in `signoff/pending` with their best figures, and the failure notes (`doc/failures.md`) record
the attempts at each and the price of meeting both. The sixth-order version and the complex low-IF pair that the
specification names are not built yet, and stand in `signoff/pending` too.

## Setting up and testing

You need ngspice, OpenVAF, Magic, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off.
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
| `make fit` | the MIM sides of both sections fitted at typical and code 8 to a 0.75 dB Chebyshev, 0.25 dB flatter than the reference, which keeps the mismatch spread at slow_cold under the ripple limit |
| `make mismatch` | 200 mismatch samples of the response at typical and at slow_cold, with the five largest ripples of each |
| `make merit` | IM3, dynamic range and power at typical and slow_cold with the core of both sections as built and scaled by 2 and 3, and the line bench at typical: the merit table and price in `doc/failures.md`, the price in `doc/datasheet.md` and `doc/line_model.txt` (`MERIT=FOLDER` moves the runs) |
| `make crossings` | each block's shortest bench and the filter's main benches at the slow-hot, fast-cold low-supply and passives-against-transistors crossings (`benches/crossings.toml`) |
| `make plots` | fresh runs of the response at the five corners and of the noise and two tones at typical, and the datasheet plots, the trim plot from `doc/model_trim.csv` (`PLOTS=FOLDER` moves the runs) |
| `make model` | compiles the differentiator model into `build/model/bddiff.osdi` (the model benches compile their own copy) |
| `make model-trim` | the model's centre at all 16 codes at the five corners, beside the transistors', recorded in `doc/model_runs.md` and `doc/model_trim.csv` |
| `make model-twotone` | the model's 200 us two-tone record at the five corners, against the transistors' 25 us one, recorded in `doc/model_runs.md` |

## Layout of the repository

| folder | content |
|---|---|
| `design/` | one SPICE subcircuit a block, and the top level `smidge.sp` |
| `model/` | the Verilog-A model of the differentiator half |
| `layout/` | the Magic script that draws biquad_hi |
| `benches/` | ngspice decks, the Python command benches and the MIM fit |
| `smidge/` | the measurement package and the chain bench driver |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, the plot generator, the record of the model's long runs and its generator (`model_runs.md`, `model_runs.py`), the linear and third-order model of both sections (`line_model.py`, whose results file names the runs it read) and the recorded design attempts as patches (`attempts/`) |
