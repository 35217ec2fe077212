"""Out stage products in the two-tone bench, on a synthetic filter."""

import math
import re
from pathlib import Path

import pytest

from benches import twotone
from smidge import bench, spice

CASES = Path(__file__).parent / "cases"
CODE = 8

# The received products sit near -50 dBc and the stage's own near -70 dBc. Stronger
# received products would mix with the tones in the stage's cubic term and move its
# own products off the third-order formula.
GM_CUBIC = 0.7
OUT_CUBIC = 4.0
OUT_INPUT_OHMS = 1e3
OUT_GAIN = 5.0

# a current-input out stage: 1 kOhm to vss, and a cubic voltage gain of 5 from that node
CURRENT_INPUT_OUT = f"""* current-input output stage
.subckt out vdd vss vl inp inn outp outn iout
Rinp inp vss {OUT_INPUT_OHMS:g}
Rinn inn vss {OUT_INPUT_OHMS:g}
Bp outp vss V = {OUT_GAIN:g} * (v(inp) + {{outcubic}} * v(inp) ^ 3)
Bn outn vss V = {OUT_GAIN:g} * (v(inn) + {{outcubic}} * v(inn) ^ 3)
.ends out
"""


@pytest.fixture
def synthetic(tmp_path):
    def corner(out_cubic=None):
        header = tmp_path / "header.sp"
        header.write_text(f"* synthetic corner\n.temp 27\n.param cubic={GM_CUBIC:g}\n"
                          f".param outcubic={out_cubic or 0:g}\n")
        blocks = (CASES / "synthetic_blocks.sp").read_text()
        if out_cubic is not None:
            blocks = re.sub(r"\* output stage.*?\.ends out\n", CURRENT_INPUT_OUT, blocks, flags=re.S)
        netlist = tmp_path / "blocks.sp"
        netlist.write_text(blocks)
        return bench.Corner(header, netlist, tmp_path / "runs", 27, 1.8,
                            top=CASES / "synthetic_top.sp")
    return corner


def run_bench(corner, monkeypatch, capsys):
    monkeypatch.setattr(bench, "search", lambda corner: CODE)
    twotone.twotone(corner)
    return capsys.readouterr()


def expected_out_im3(low_ua, high_ua):
    """Products of the cubic out stage alone, in dBc of its weaker output tone."""
    # each side carries half the differential current into its own 1 kOhm
    a1, a2 = (amps * 1e-6 / 2 * OUT_INPUT_OHMS for amps in (low_ua, high_ua))
    tones = [a1 * (1 + OUT_CUBIC * (0.75 * a1**2 + 1.5 * a2**2)),
             a2 * (1 + OUT_CUBIC * (0.75 * a2**2 + 1.5 * a1**2))]
    products = [0.75 * OUT_CUBIC * a1**2 * a2, 0.75 * OUT_CUBIC * a1 * a2**2]
    return 20 * math.log10(max(products) / min(tones))


def test_out_stage_products_are_told_from_those_it_receives(synthetic, progress, monkeypatch, capsys):
    progress("two-tone bench with a cubic transconductor and a cubic out stage")
    output = run_bench(synthetic(OUT_CUBIC), monkeypatch, capsys).out
    figures = spice.figures(output, ["im3_dbc", "im3_gm_dbc", "out_input_low_ua",
                                     "out_input_high_ua", "im3_out_dbc"])
    expected = expected_out_im3(figures["out_input_low_ua"], figures["out_input_high_ua"])
    progress(f"out stage {figures['im3_out_dbc']:.2f} dBc, expected {expected:.2f} dBc, "
             f"filter {figures['im3_dbc']:.2f} dBc")
    assert figures["im3_out_dbc"] == pytest.approx(expected, abs=0.1)

    # the products that reach the out stage must be far above its own, or removing them proves nothing
    assert figures["im3_dbc"] > expected + 10


def test_linear_out_stage_reads_far_below_the_products_it_receives(
        synthetic, progress, monkeypatch, capsys):
    progress("two-tone bench with a linear current-input out stage")
    output = run_bench(synthetic(0.0), monkeypatch, capsys).out
    figures = spice.figures(output, ["im3_dbc", "im3_out_dbc"])
    assert figures["im3_out_dbc"] < figures["im3_dbc"] - 40


def test_voltage_input_out_stage_leaves_the_figure_out(synthetic, progress, monkeypatch, capsys):
    progress("two-tone bench with the voltage-input out stage")
    captured = run_bench(synthetic(), monkeypatch, capsys)
    spice.figures(captured.out, ["im3_dbc", "im3_gm_dbc"])
    with pytest.raises(spice.SimulationError, match="im3_out_dbc is missing"):
        spice.figures(captured.out, ["im3_out_dbc"])
    assert "im3_out_dbc not measured" in captured.err


def test_sensed_out_feeds_the_out_stage_of_the_design_through_ammeters():
    text = bench.sensed_top(bench.TOP.read_text())
    sensed = twotone.sensed_out(text).splitlines()
    stage = [line for line in sensed if line.split() and line.split()[-1] == "out"]
    assert stage == ["Xout vdd vss vl senseop senseon outp outn iout out"]
    assert "vsenseop hp senseop dc 0" in sensed
    assert "vsenseon hn senseon dc 0" in sensed
    assert len(sensed) == len(text.splitlines()) + 2


@pytest.mark.parametrize("old, new, message", [
    ("Xout vdd vss vl hp hn", "Xout vdd vss vl lp ln", "not fed from biquad_hi"),
    ("iout out\n", "iout\n+ out\n", "0 instance lines of out"),
    ("Cwhp hp vss", "Cwhp senseop vss", "already uses a net"),
])
def test_sensed_out_refuses_a_top_level_it_can_not_rewire(old, new, message):
    text = bench.TOP.read_text()
    assert old in text
    with pytest.raises(spice.SimulationError, match=message):
        twotone.sensed_out(text.replace(old, new))
