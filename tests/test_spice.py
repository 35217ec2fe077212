"""ngspice run and output tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from smidge import spice
from smidge.spice import SimulationError

CASES = Path(__file__).parent / "cases"

DIVIDER = """resistor divider
vin in 0 dc 1.8
r1 in out 2k
r2 out 0 1k
.control
op
let ratio = v(out) / v(in)
echo "vout = $&v(out)"
echo "ratio = $&ratio"
.endc
.end
"""


# real runs

def test_run_divider_prints_its_figures(tmp_path):
    log = spice.run(DIVIDER, tmp_path, name="divider")
    assert spice.figures(log, ["vout", "ratio"]) == pytest.approx({"vout": 0.6, "ratio": 1 / 3})
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]


def test_run_deck_with_error_raises_quoting_the_line(tmp_path):
    deck = DIVIDER.replace('echo "ratio', 'print v(nowhere)\necho "ratio')
    with pytest.raises(SimulationError, match=r"nowhere"):
        spice.run(deck, tmp_path)


def test_run_with_failed_measure_raises(tmp_path):
    deck = DIVIDER.replace("op\n", "op\ntran 1u 10u\nmeas tran late when v(out)=5\n")
    with pytest.raises(SimulationError, match=r"meas.*late.*failed"):
        spice.run(deck, tmp_path)


def test_run_past_time_out_raises(tmp_path):
    deck = DIVIDER.replace("op\n", "tran 1p 1\n")
    with pytest.raises(SimulationError, match="time-out"):
        spice.run(deck, tmp_path, timeout=0.5)


def test_run_without_ngspice_on_path_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        spice.run(DIVIDER, tmp_path)


def test_run_with_non_zero_exit_raises(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Circuit: fake'\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(SimulationError, match="exited with 3"):
        spice.run(DIVIDER, tmp_path)


def test_committed_wrdata_cases_match_a_fresh_run(tmp_path):
    spice.run((CASES / "wrdata_forms.sp").read_text(), tmp_path)
    for name in ["ac_pairs", "ac_single", "tran_pairs", "tran_single", "noise"]:
        fresh = spice.read_wrdata(tmp_path / f"wrdata_{name}.txt")
        committed = spice.read_wrdata(CASES / f"wrdata_{name}.txt")
        np.testing.assert_allclose(fresh, committed, rtol=1e-6, atol=1e-15, err_msg=name)


# logs

@pytest.mark.parametrize("case, quoted", [
    ("log_modelname.txt", r"could not find a valid modelname \(after: m\.xm\.msky130_fd_pr__nfet"),
    ("log_singular.txt", r"singular matrix:\s+check node l1#branch"),
    ("log_timestep.txt", r"Timestep too small.*x1\.x"),
    ("log_meas_failed.txt", r"\.meas tran tnever .* failed!"),
])
def test_faulty_logs_raise_quoting_the_fault(case, quoted):
    with pytest.raises(SimulationError, match=quoted):
        spice.check_log((CASES / case).read_text())


def test_clean_log_passes_and_figure_names_with_error_are_kept():
    log = (CASES / "log_clean.txt").read_text()
    spice.check_log(log)
    values = spice.figures(log, ["vmax", "tdelay", "vmax_v", "f0_error_pct", "gain_db"])
    assert values == pytest.approx({
        "vmax": 0.9816759, "tdelay": 6.931367e-07, "vmax_v": 0.981676,
        "f0_error_pct": -1.83241, "gain_db": -1.05})


def test_plain_error_line_raises():
    with pytest.raises(SimulationError, match="line 2: Error: unknown subckt"):
        spice.check_log("Circuit: case\nError: unknown subckt: x1 a b diffpair\n")


# figures

def test_missing_and_unparsable_figures_raise():
    log = "tnever = \ngain_db = nan\nband = 3.1 MHz\nf0_mhz = 2.99\n"
    with pytest.raises(SimulationError, match="dr_db is missing"):
        spice.figures(log, ["f0_mhz", "dr_db"])
    for name in ["tnever", "gain_db"]:
        with pytest.raises(SimulationError, match=f"{name} = .* is not a number"):
            spice.figures(log, [name])
    assert spice.figures(log, ["band", "F0_MHZ"]) == {"band": 3.1, "F0_MHZ": 2.99}


def test_figure_printed_twice_takes_the_last_value():
    assert spice.figures("code = 7\ncode = 8\n", ["code"]) == {"code": 8.0}


# wrdata files

def test_ac_pairs_and_single_scale_read_alike_as_complex():
    pairs = spice.read_wrdata(CASES / "wrdata_ac_pairs.txt", columns=["v(out)", "v(in)"])
    single = spice.read_wrdata(CASES / "wrdata_ac_single.txt", columns=2)
    np.testing.assert_array_equal(pairs, single)
    assert pairs.shape == (5, 3)

    # compare with the RC corner at 159 kHz
    freq = pairs[:, 0].real
    expected = 1 / (1 + 2j * math.pi * freq * 1e3 * 1e-9)
    np.testing.assert_allclose(pairs[:, 1], expected, rtol=1e-6)
    np.testing.assert_allclose(pairs[:, 2], 1.0)


def test_tran_pairs_and_single_scale_read_alike_as_real():
    pairs = spice.read_wrdata(CASES / "wrdata_tran_pairs.txt", columns=["v(out)", "v(in)"])
    single = spice.read_wrdata(CASES / "wrdata_tran_single.txt", columns=["V(OUT)", "v(in)"])
    np.testing.assert_array_equal(pairs, single)
    assert pairs.dtype == float
    np.testing.assert_allclose(pairs[1:, 1], 1 - np.exp(-pairs[1:, 0] / 1e-6), rtol=2e-2)


@pytest.mark.parametrize("case, message", [
    ("wrdata_missing.txt", "missing"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_text.txt", "is not a number|entries under"),
    ("wrdata_nan.txt", "line 4: NaN"),
    ("wrdata_short_row.txt", "line 4: 2 entries under a header of 3"),
    ("wrdata_garbled.txt", "'7.7686x840e-01' is not a number"),
    ("wrdata_no_header.txt", "set wr_vecnames"),
])
def test_bad_wrdata_files_raise(case, message):
    with pytest.raises(SimulationError, match=message):
        spice.read_wrdata(CASES / case)


def test_wrdata_with_other_vectors_than_asked_raises():
    with pytest.raises(SimulationError, match="2 vectors .* expected 3"):
        spice.read_wrdata(CASES / "wrdata_tran_single.txt", columns=3)
    with pytest.raises(SimulationError, match=r"expected \['v\(outp\)'"):
        spice.read_wrdata(CASES / "wrdata_tran_single.txt", columns=["v(outp)", "v(in)"])


def test_wrdata_with_a_scale_that_disagrees_raises(tmp_path):
    path = tmp_path / "scale.txt"
    path.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1e-9 1 2e-9 2\n")
    with pytest.raises(SimulationError, match="repeats the scale"):
        spice.read_wrdata(path)


# noise totals

def test_noise_shares_of_a_captured_log():
    power, unread = spice.noise_shares((CASES / "log_noise_shares.txt").read_text())

    # MOS owners by bdpair, resistors and bias devices by block, mixer and input lines left out
    assert unread == ["xdut.xbias"]
    assert sorted(power) == [
        "xdut.xbias", "xdut.xgm", "xdut.xhi.xn.xd2.xy", "xdut.xhi.xp.xd2.xy", "xdut.xhi.xp.xoc",
        "xdut.xlo.xn.xd2.xy", "xdut.xlo.xp.xd2.xy", "xdut.xout", "xdut.xrail"]

    # the sum of squares of one bdpair's two MOS totals, and of the transconductor's devices
    pair = 6.9083338746e-05**2 + 6.4667060560e-05**2
    assert power["xdut.xhi.xp.xd2.xy"] == pytest.approx(pair, rel=1e-9)
    transconductor = [8.1911633835e-06, 8.1911633835e-06, 1.3805876944e-05,
                      2.7713032808e-06, 8.8938474064e-08, 1.7070390388e-05, 2.8296639640e-06,
                      1.4710300700e-05, 2.4384449825e-06]
    assert power["xdut.xgm"] == pytest.approx(sum(value**2 for value in transconductor), rel=1e-9)

    # shares of the total
    total = sum(power.values())
    assert total == pytest.approx(3.6541589e-08, rel=1e-7)
    shares = {owner: 100 * value / total for owner, value in power.items()}
    assert shares == pytest.approx({
        "xdut.xbias": 0.0, "xdut.xgm": 2.3377, "xdut.xhi.xn.xd2.xy": 24.5045,
        "xdut.xhi.xp.xd2.xy": 24.5045, "xdut.xhi.xp.xoc": 9.9737, "xdut.xlo.xn.xd2.xy": 16.8316,
        "xdut.xlo.xp.xd2.xy": 16.8316, "xdut.xout": 5.0164, "xdut.xrail": 0.0}, abs=1e-4)


# noise spectra

def test_noise_spectra_by_owner_of_a_captured_file():
    # 17 vectors at 3 of the 201 frequencies of a typical noise run with biquad_hi extracted
    freq, power, total = spice.noise_spectra(CASES / "wrdata_noise_devices.txt")
    np.testing.assert_allclose(freq, [2.16e6, 3.16e6, 4.16e6])

    # device totals by bdpair or block, generators and the input-referred line left out
    assert sorted(power) == ["source", "xdut.xgm", "xdut.xhi", "xdut.xlo.xp.xd2.xy"]
    assert power["xdut.xlo.xp.xd2.xy"][1] == pytest.approx(
        4.2955353686e-08**2 + 4.0122027183e-08**2, rel=1e-9)
    assert power["xdut.xhi"][1] == pytest.approx(5.9897006656e-09**2, rel=1e-9)
    assert power["xdut.xgm"][1] == pytest.approx(
        1.1680923145e-08**2 + 1.9362818623e-09**2, rel=1e-9)
    assert power["source"][1] == pytest.approx(3.9062560497e-09**2, rel=1e-9)
    assert total[1] == pytest.approx(2.1069144371e-07, rel=1e-9)


def test_noise_spectra_of_a_file_without_devices_or_total():
    with pytest.raises(SimulationError, match="no device noise"):
        spice.noise_spectra(CASES / "wrdata_noise.txt")
    with pytest.raises(SimulationError, match="no onoise_spectrum"):
        spice.noise_spectra(CASES / "wrdata_tran_single.txt")
    with pytest.raises(SimulationError, match="missing"):
        spice.noise_spectra(CASES / "wrdata_absent.txt")


def test_noise_shares_of_a_garbled_or_empty_log():
    log = (CASES / "log_noise_shares.txt").read_text()
    garbled = log.replace("= 1.3805876944e-05", "= 1.3805x76944e-05")
    assert garbled != log
    with pytest.raises(SimulationError, match="xptail_p.* is not a number"):
        spice.noise_shares(garbled)
    assert spice.noise_shares("Circuit: filter noise\n") == ({}, [])
