"""Datasheet plots from fresh bench runs."""

import argparse
import csv
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy import integrate, interpolate
from scipy import signal as dsp

from benches import noise, twotone
from smidge import bench, measure, reference, spice

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow_cold", "fast_hot", "sf_cold", "fs_hot")
FIGURE_INCHES = (6.4, 4.0)
DPI = 100

# top-level blocks as the noise plot groups them, in stacking order
GROUPS = {"gm": "transconductor", "biquad_lo": "biquad_lo", "biquad_hi": "biquad_hi", "out": "out stage",
          "bias": "bias and rail", "rail": "bias and rail"}
GROUP_ORDER = ("biquad_lo", "biquad_hi", "out stage", "transconductor", "bias and rail", "mixer source")

# the owners' spectra must add up to the bench's total to this fraction
NOISE_SUM_TOLERANCE = 1e-3

# uniform step of the plotted spectrum, the two-tone bench's own maximum step
SPECTRUM_STEP_S = 2e-9
PADDING = 8

# the specification's window for the trimmed centre
CENTRE_TOLERANCE = 0.06


class PlotError(RuntimeError):
    """A bench run that can't be plotted."""


def bench_folder(runs, name, corner):
    folder = Path(runs) / "spec" / name / corner
    if not folder.is_dir():
        raise PlotError(f"no {name} run at {corner} under {runs}; run make plots")
    return folder


def figures(folder, names):
    """Figures that the bench printed in its command log; a failed bench has none."""
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    try:
        return spice.figures(log.read_text(), names)
    except spice.SimulationError as error:
        raise PlotError(f"{folder}: {error}") from None


def run_files(folder, name):
    """The files called name in the bench's numbered run folders, in run order."""
    found = [path for path in folder.glob(f"run*/{name}") if re.fullmatch(r"run\d+", path.parent.name)]
    if not found:
        raise PlotError(f"{folder}: no run wrote {name}")
    return sorted(found, key=lambda path: int(path.parent.name[3:]))


def only_run_file(folder, name):
    found = run_files(folder, name)
    if len(found) != 1:
        raise PlotError(f"{folder}: {len(found)} runs wrote {name}, expected one")
    return found[0]


def netlist_kind(runs):
    """Which blocks the runs simulated from their layout, as signoff lists its netlists."""
    netlists = sorted((Path(runs) / "netlists").glob("*.spice"))
    if not netlists:
        raise PlotError(f"{runs}: no netlists folder, so the runs can't be told apart")
    drawn = [path.stem for path in netlists if not path.name.endswith(".schematic.spice")]
    return f"{', '.join(drawn)} extracted" if drawn else "schematic"


def commit():
    """The commit of the design and benches, marked when they hold changes not yet committed."""
    watched = ["design", "benches", "smidge", "signoff", "layout", "Makefile"]
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *watched], cwd=ROOT,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"git can't name the commit: {error}") from None
    return head + (" with local changes" if changes else "")


def stamp(figure, text):
    figure.text(0.995, 0.005, text, ha="right", va="bottom", fontsize=6, color="0.4")


def save(figure, output, name):
    path = Path(output) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


# response at the five corners

def plot_response(runs, output, label):
    print("plotting the chain response at each corner", flush=True)
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    for corner in CORNERS:
        folder = bench_folder(runs, "response", corner)
        code = int(figures(folder, ["trim_code"])["trim_code"])

        # the last AC run is the one at the corner's own supply and temperature
        table = spice.read_wrdata(run_files(folder, "h.txt")[-1], ["h"])
        axis.semilogx(table[:, 0].real / 1e6, measure.db(table[:, 1]), linewidth=1.2,
                      label=f"{corner.replace('_', ' ')}, code {code}")
        print(f"  {corner}: code {code}", flush=True)

    freq = np.logspace(5.5, 8, 500)
    axis.semilogx(freq / 1e6, measure.db(reference.response(freq)), "k--", linewidth=1, label="reference")
    axis.set_xlim(0.5, 100)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("mixer to load gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    stamp(figure, f"response bench, five corners, {label}")
    save(figure, output, "response.png")


# output noise by block

def top_blocks():
    """Block of each instance of the filter's top level, by instance name."""
    blocks = {}
    for line in bench.TOP.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            blocks[words[0].lower()] = words[-1].lower()
    return blocks


def group_of(owner, blocks):
    if owner == spice.SOURCE:
        return "mixer source"
    parts = owner.split(".")
    if len(parts) < 2 or parts[0] != "xdut" or parts[1] not in blocks:
        raise PlotError(f"noise owner {owner} lies in no block of the top level")
    block = blocks[parts[1]]
    if block not in GROUPS:
        raise PlotError(f"noise owner {owner} lies in block {block}, which the plot does not group")
    return GROUPS[block]


def noise_by_group(folder):
    """Frequency, power density by group, total density and the band's shares in percent."""
    owners_path = only_run_file(folder, noise.OWNERS)
    owners, table = spice.read_named_wrdata(owners_path)
    total = spice.read_wrdata(owners_path.parent / "noise.txt", ["onoise_spectrum"])
    freq = table[:, 0]
    if not np.allclose(total[:, 0], freq, rtol=1e-9):
        raise PlotError(f"{owners_path.parent}: the owners' and the total's frequencies differ")

    # sum the owners into groups
    blocks = top_blocks()
    power = defaultdict(lambda: np.zeros(len(freq)))
    for column, owner in enumerate(owners, start=1):
        power[group_of(owner, blocks)] += table[:, column]

    # check the groups against the bench's own total
    summed = sum(power.values())
    misfit = np.max(np.abs(summed / total[:, 1] ** 2 - 1))
    if misfit > NOISE_SUM_TOLERANCE:
        raise PlotError(f"{owners_path.parent}: the owners add up to the total only within {misfit:.2%}")

    band = integrate.trapezoid(summed, freq)
    shares = {group: 100 * integrate.trapezoid(values, freq) / band for group, values in power.items()}
    return freq, dict(power), total[:, 1], shares


def plot_noise(runs, output, label):
    print("plotting the output noise by block at typical", flush=True)
    folder = bench_folder(runs, "noise", "typical")
    found = figures(folder, ["dr_db", "noise_uv", "signal_mv"])
    freq, power, total, shares = noise_by_group(folder)
    order = [group for group in GROUP_ORDER if group in power]
    missing = set(power) - set(order)
    if missing:
        raise PlotError(f"noise groups {sorted(missing)} have no place in the plot")

    figure, (spectra, bars) = plt.subplots(1, 2, figsize=FIGURE_INCHES, width_ratios=(1.8, 1))
    spectra.plot(freq / 1e6, total * 1e9, "k", linewidth=1.6, label="total")
    for group in order:
        spectra.plot(freq / 1e6, np.sqrt(power[group]) * 1e9, linewidth=1, label=group)
    spectra.set_yscale("log")
    spectra.set_ylim(1, 1000)
    spectra.set_xlim(freq[0] / 1e6, freq[-1] / 1e6)
    spectra.set_xlabel("frequency (MHz)")
    spectra.set_ylabel("output noise (nV/\u221aHz)")
    spectra.grid(True, which="both", alpha=0.3)
    spectra.legend(fontsize=7, loc="lower right")

    # each group's share of the band's noise power
    positions = np.arange(len(order))
    values = [shares[group] for group in order]
    bars.barh(positions, values, color=[f"C{index}" for index in range(len(order))])
    bars.set_yticks(positions, order, fontsize=8)
    bars.invert_yaxis()
    bars.set_xlim(0, 60)
    bars.set_xlabel("share of band noise (%)")
    for position, value in zip(positions, values):
        bars.text(value + 1, position, f"{value:.1f}", va="center", fontsize=7)
    bars.set_title(f"{found['noise_uv']:.0f} uV rms, DR {found['dr_db']:.1f} dB", fontsize=8)
    figure.tight_layout()
    stamp(figure, f"noise bench, typical, {label}")
    save(figure, output, "noise.png")
    for group in order:
        print(f"  {group}: {shares[group]:.2f} % of the band noise", flush=True)


# two-tone spectrum

def amplitude_spectrum(time, values, start):
    """Frequency and peak amplitude of each bin of a Blackman-Harris spectrum from start to the end."""
    grid = np.arange(start, time[-1], SPECTRUM_STEP_S)
    uniform = dsp.detrend(interpolate.CubicSpline(time, values)(grid), type="linear")
    weights = dsp.get_window("blackmanharris", grid.size)

    # pad with zeros to draw each lobe smoothly between the record's own bins
    length = PADDING * grid.size
    spectrum = np.fft.rfft(uniform * weights, n=length)
    return np.fft.rfftfreq(length, SPECTRUM_STEP_S), 2 * np.abs(spectrum) / weights.sum()


def plot_twotone(runs, output, label):
    print("plotting the two-tone spectrum at the load at typical", flush=True)
    folder = bench_folder(runs, "twotone", "typical")
    found = figures(folder, ["im3_dbc", "trim_code"])
    record = spice.read_wrdata(only_run_file(folder, "tran.txt"), list(twotone.RECORDED))
    time, load = record[:, 0], record[:, 1 + twotone.RECORDED.index("load")]

    # levels against the weaker tone, as the bench quotes IM3
    low, high = twotone.TONES_HZ
    tones = measure.tone_amplitudes(time, load, twotone.TONES_HZ, t_start=twotone.SETTLE_S)
    products = measure.im3_products(time, load, low, high, t_start=twotone.SETTLE_S)
    if abs(max(products) - found["im3_dbc"]) > 0.05:
        raise PlotError(f"{folder}: the record gives {max(products):.2f} dBc, the bench {found['im3_dbc']:.2f}")
    freq, amplitude = amplitude_spectrum(time, load, twotone.SETTLE_S)
    weaker = min(tones)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / weaker)

    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    shown = (freq > 1e6) & (freq < 5e6)
    axis.plot(freq[shown] / 1e6, level[shown], color="0.3", linewidth=0.8)
    axis.plot([low / 1e6, high / 1e6], 20 * np.log10(tones / weaker), "o", color="C0",
              label=f"tones, {tones[0] * 1e3:.1f} and {tones[1] * 1e3:.1f} mV peak")
    axis.plot([(2 * low - high) / 1e6, (2 * high - low) / 1e6], products, "v", color="C3",
              label="third-order products")
    for f, value in zip((2 * low - high, 2 * high - low), products):
        axis.annotate(f"{value:.1f} dBc", (f / 1e6, value), xytext=(0, 8), textcoords="offset points",
                      ha="center", fontsize=8, color="C3")
    axis.set_xlim(1, 5)
    axis.set_ylim(-130, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("load voltage (dB to the weaker tone)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    stamp(figure, f"twotone bench, typical, code {int(found['trim_code'])}, "
                  f"{twotone.RECORD_S * 1e6:g} us record, {label}")
    save(figure, output, "twotone.png")
    print(f"  products {products[0]:.2f} and {products[1]:.2f} dBc", flush=True)


# centre against trim code

def plot_trim(table, output, label):
    """Centre against trim code at each corner, from a CSV with columns corner, code and centre_mhz."""
    print(f"plotting the centre against the trim code from {table}", flush=True)
    centres = defaultdict(dict)
    try:
        with open(table, newline="") as handle:
            for row in csv.DictReader(line for line in handle if not line.startswith("#")):
                centres[row["corner"]][int(row["code"])] = float(row["centre_mhz"])
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise PlotError(f"{table}: can't read corner, code and centre_mhz: {error}") from None
    if not centres:
        raise PlotError(f"{table}: no rows")

    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    target = bench.TARGET_HZ / 1e6
    axis.axhspan(target * (1 - CENTRE_TOLERANCE), target * (1 + CENTRE_TOLERANCE), color="0.9",
                 label="centre limits")
    axis.axhline(target, color="k", linewidth=0.8)
    for corner, by_code in centres.items():
        codes = sorted(by_code)
        axis.plot(codes, [by_code[code] for code in codes], "o-", markersize=3, linewidth=1,
                  label=corner.replace("_", " "))
    axis.set_xlim(-0.5, bench.CODES - 0.5)
    axis.set_xticks(range(bench.CODES))
    axis.set_xlabel("trim code")
    axis.set_ylabel("centre frequency (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    stamp(figure, label)
    save(figure, output, "trim.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from fresh bench runs.")
    parser.add_argument("--response", default="build/plots/response",
                        help="runs of the response bench at the five corners")
    parser.add_argument("--typical", default="build/plots/typical",
                        help="runs of the noise and twotone benches at typical")
    parser.add_argument("--trim", help="CSV of corner, code and centre_mhz, for the trim plot")
    parser.add_argument("--trim-label", default="model trim sweep", help="the trim plot's source")
    parser.add_argument("--output", default="doc")
    args = parser.parse_args(argv)

    try:
        made = commit()
        plot_response(args.response, args.output, f"{netlist_kind(args.response)}, commit {made}")
        typical = f"{netlist_kind(args.typical)}, commit {made}"
        plot_noise(args.typical, args.output, typical)
        plot_twotone(args.typical, args.output, typical)
        if args.trim:
            plot_trim(args.trim, args.output, f"{args.trim_label}, commit {made}")
    except (PlotError, spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
