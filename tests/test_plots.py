"""Datasheet plot script, on synthetic runs."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches import noise
from smidge import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def noise_run(folder, owners, total):
    """A noise bench folder with one run holding owner spectra and a total density."""
    run = folder / "spec" / "noise" / "typical" / "run01"
    run.mkdir(parents=True)
    freq = np.linspace(2.16e6, 4.16e6, 5)
    write_table(run / noise.OWNERS, ["frequency", *owners], [freq, *owners.values()])
    write_table(run / "noise.txt", ["frequency", "onoise_spectrum"], [freq, total])
    return run.parent


# two-tone spectrum

def test_spectrum_reads_each_tone_at_its_peak_amplitude():
    time = np.arange(0, 25e-6, 2e-9)
    values = 1.0 * np.cos(2 * np.pi * 2.8e6 * time) + 0.25 * np.cos(2 * np.pi * 3.2e6 * time + 1)
    freq, amplitude = plots.amplitude_spectrum(time, values, 5e-6)
    for tone, expected in ((2.8e6, 1.0), (3.2e6, 0.25)):
        near = np.abs(freq - tone) < 25e3
        assert amplitude[near].max() == pytest.approx(expected, rel=0.01)
    assert amplitude[np.abs(freq - 2.4e6) < 25e3].max() < 1e-4


# noise by block

def test_noise_groups_sum_owners_by_top_level_block(tmp_path):
    ones = np.ones(5)
    owners = {"xdut.xlo.xp.xd2.xy": 4 * ones, "xdut.xlo.xn.xd2.xy": 2 * ones, "xdut.xhi": 3 * ones,
              "xdut.xbias": 0.5 * ones, "xdut.xrail": 0.5 * ones, "source": 0 * ones}
    folder = noise_run(tmp_path, owners, np.sqrt(10 * ones))
    _, power, _, shares = plots.noise_by_group(folder)
    assert power["biquad_lo"] == pytest.approx(6 * ones)
    assert power["bias and rail"] == pytest.approx(ones)
    assert shares == pytest.approx({"biquad_lo": 60, "biquad_hi": 30, "bias and rail": 10, "mixer source": 0})


def test_noise_groups_must_add_up_to_the_total(tmp_path):
    folder = noise_run(tmp_path, {"xdut.xhi": np.ones(5)}, np.sqrt(2 * np.ones(5)))
    with pytest.raises(plots.PlotError, match="add up"):
        plots.noise_by_group(folder)


def test_noise_owner_outside_the_top_level_fails():
    blocks = plots.top_blocks()
    assert plots.group_of("xdut.xgm", blocks) == "transconductor"
    with pytest.raises(plots.PlotError, match="no block"):
        plots.group_of("xdut.xmixer.r1", blocks)


def test_noise_plot_fails_without_its_run(tmp_path):
    with pytest.raises(plots.PlotError, match="no noise run"):
        plots.plot_noise(tmp_path, tmp_path, "synthetic")


# centre against trim code

def test_trim_plot_draws_a_table_and_refuses_a_garbled_one(tmp_path, progress):
    progress("trim plot from a five-row table")
    plots.plot_trim(CASES / "trim_centres.csv", tmp_path, "synthetic")
    assert (tmp_path / "trim.png").stat().st_size > 0

    garbled = tmp_path / "garbled.csv"
    garbled.write_text("corner,code,centre_mhz\ntypical,eight,3.0\n")
    with pytest.raises(plots.PlotError, match="garbled.csv"):
        plots.plot_trim(garbled, tmp_path, "synthetic")
    with pytest.raises(plots.PlotError, match="no rows"):
        empty = tmp_path / "empty.csv"
        empty.write_text("corner,code,centre_mhz\n")
        plots.plot_trim(empty, tmp_path, "synthetic")
