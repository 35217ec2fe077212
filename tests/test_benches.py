"""Two-tone and noise bench tests on a synthetic filter."""

import math
from pathlib import Path

import pytest

from benches import noise, twotone
from smidge import bench, measure, spice

CASES = Path(__file__).parent / "cases"
CODE = 8

# the synthetic filter's values, as its block file sets them
INPUT_SHARE = 0.9
GM_SIEMENS = 100e-6
OUTPUT_OHMS = 20e3
OUTPUT_FARADS = 5.3e-12
SECTION_OHMS = 5e3
LOWER_GAIN = 2.0
LOWER_POLE_HZ = 1 / (2 * math.pi * 1e3 * 80e-12)
UPPER_GAIN = 1.5
UPPER_POLE_HZ = 1 / (2 * math.pi * 1e3 * 53e-12)
OUT_GAIN = 0.8
CUBIC = 3.0


def delivered_share(f):
    """Share of the transconductor's differential current that enters biquad_lo."""
    output = OUTPUT_OHMS / (1 + 2j * math.pi * f * OUTPUT_OHMS * OUTPUT_FARADS)
    return output / (output + SECTION_OHMS)


def node_gain(node, f):
    """Each recorded signal per differential amp entering biquad_lo."""
    lower = LOWER_GAIN * SECTION_OHMS / (1 + 1j * f / LOWER_POLE_HZ)
    upper = lower * UPPER_GAIN / (1 + 1j * f / UPPER_POLE_HZ)
    return {"sensed": 1.0, "lower": lower, "upper": upper, "load": upper * OUT_GAIN}[node]


def expected_drive():
    """Mixer amplitude of each tone for 5 uA peak into biquad_lo."""
    return [5e-6 / (INPUT_SHARE * GM_SIEMENS * abs(delivered_share(f))) for f in twotone.TONES_HZ]


@pytest.fixture
def synthetic(tmp_path):
    def corner(cubic=0.0):
        header = tmp_path / "header.sp"
        header.write_text(f"* synthetic corner\n.temp 27\n.param cubic={cubic:g}\n")
        return bench.Corner(header, CASES / "synthetic_blocks.sp", tmp_path / "runs", 27, 1.8,
                            top=CASES / "synthetic_top.sp")
    return corner


# drive calibration

def test_synthetic_filter_tells_the_tones_and_the_short_circuit_apart():
    low, high = (abs(delivered_share(f)) for f in twotone.TONES_HZ)
    assert abs(low / high - 1) > 0.01
    assert max(low, high) < 0.8


def test_drive_puts_5_ua_into_biquad_lo_at_each_tone(synthetic, progress):
    progress("AC run into biquad_lo")
    volts, delivered = twotone.drive_volts(synthetic(), CODE)
    expected = [INPUT_SHARE * GM_SIEMENS * abs(delivered_share(f)) for f in twotone.TONES_HZ]
    assert delivered == pytest.approx(expected, rel=1e-6)
    assert volts == pytest.approx(expected_drive(), rel=1e-6)


@pytest.mark.parametrize("node", ["sensed", "lower", "upper", "load"])
def test_two_tone_record_carries_5_ua_into_biquad_lo(synthetic, progress, node):
    corner = synthetic()
    progress("two-tone transient")
    time, signals = twotone.record(corner, CODE, expected_drive())
    amplitudes = measure.tone_amplitudes(time, signals[node], twotone.TONES_HZ,
                                         t_start=twotone.SETTLE_S)
    expected = [5e-6 * abs(node_gain(node, f)) for f in twotone.TONES_HZ]
    assert amplitudes == pytest.approx(expected, rel=2e-3)


def expected_im3(node, volts):
    """IM3 of a cubic transconductor, carried to the node, in dBc of the weaker tone."""
    a1, a2 = (INPUT_SHARE * volt for volt in volts)
    f1, f2 = twotone.TONES_HZ
    lines = {
        f1: a1 + CUBIC * (0.75 * a1**3 + 1.5 * a1 * a2**2),
        f2: a2 + CUBIC * (0.75 * a2**3 + 1.5 * a2 * a1**2),
        2 * f1 - f2: 0.75 * CUBIC * a1**2 * a2,
        2 * f2 - f1: 0.75 * CUBIC * a1 * a2**2}
    at = {f: GM_SIEMENS * value * abs(delivered_share(f) * node_gain(node, f))
          for f, value in lines.items()}
    return 20 * math.log10(max(at[2 * f1 - f2], at[2 * f2 - f1]) / min(at[f1], at[f2]))


def test_twotone_bench_reads_the_products_of_a_cubic_transconductor(
        synthetic, progress, monkeypatch, capsys):
    monkeypatch.setattr(bench, "search", lambda corner: CODE)
    progress("two-tone bench with a cubic term")
    twotone.twotone(synthetic(CUBIC))
    names = ["drive_low_mv", "drive_high_mv", "sensed_low_ua", "im3_gm_dbc", "im3_lower_node_dbc",
             "im3_upper_node_dbc", "im3_dbc"]
    figures = spice.figures(capsys.readouterr().out, names)

    volts = expected_drive()
    assert [figures["drive_low_mv"], figures["drive_high_mv"]] == pytest.approx(
        [volt * 1e3 for volt in volts], rel=1e-5)
    a1, a2 = (INPUT_SHARE * volt for volt in volts)
    expansion = 1 + CUBIC * (0.75 * a1**2 + 1.5 * a2**2)
    assert figures["sensed_low_ua"] == pytest.approx(5 * expansion, rel=2e-3)
    for name, node in [("im3_gm_dbc", "sensed"), ("im3_lower_node_dbc", "lower"),
                       ("im3_upper_node_dbc", "upper"), ("im3_dbc", "load")]:
        assert figures[name] == pytest.approx(expected_im3(node, volts), abs=0.05), name

    # the nodes must differ by more than the tolerance, or a swapped name would pass
    values = sorted(expected_im3(node, volts) for node in ("sensed", "lower", "upper"))
    assert min(b - a for a, b in zip(values, values[1:])) > 0.2


def test_twotone_fails_on_a_top_level_without_biquad_lo(synthetic, tmp_path):
    corner = synthetic()
    corner.top = tmp_path / "top.sp"
    text = (CASES / "synthetic_top.sp").read_text()
    corner.top.write_text(text.replace("biquad_lo\n", "biquad_hi\n", 1))
    with pytest.raises(spice.SimulationError, match="0 instance lines of biquad_lo"):
        twotone.drive_volts(corner, CODE)


# noise signal

def test_noise_signal_is_a_10_ua_differential_tone_at_the_transconductor_output(
        synthetic, progress):
    progress("AC run per injected amp")
    signal = noise.signal_peak(synthetic(), CODE)
    expected = 10e-6 * abs(delivered_share(3e6) * node_gain("load", 3e6))
    assert signal == pytest.approx(expected, rel=1e-3)


# noise spectra kept by owner

def test_noise_bench_keeps_the_owner_spectra_and_drops_the_device_file(tmp_path):
    (tmp_path / noise.DEVICES).write_text((CASES / "wrdata_noise_devices.txt").read_text())
    noise.keep_owner_spectra(tmp_path)
    assert not (tmp_path / noise.DEVICES).exists()
    owners, table = spice.read_named_wrdata(tmp_path / noise.OWNERS)
    assert owners == ["source", "xdut.xgm", "xdut.xhi", "xdut.xlo.xp.xd2.xy"]
    assert table[1, 0] == pytest.approx(3.16e6)
    assert table[1, 4] == pytest.approx(4.2955353686e-08**2 + 4.0122027183e-08**2, rel=1e-8)


def test_noise_bench_fails_without_its_device_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        noise.keep_owner_spectra(tmp_path)
