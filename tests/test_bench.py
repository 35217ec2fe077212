from pathlib import Path

import pytest

from smidge import bench, spice

CASES = Path(__file__).parent / "cases"


def fake_centres(monkeypatch, law):
    monkeypatch.setattr(bench, "centre_hz", lambda corner, code, temp, vdd: law(code))


@pytest.mark.parametrize("offset, expected", [(0.3, 8), (0.7, 9)])
def test_search_picks_the_nearest_code_on_either_side(monkeypatch, offset, expected):
    # 4 % a code, with the target between codes 8 and 9
    fake_centres(monkeypatch, lambda code: 3e6 * 1.04 ** (code - 8 - offset))
    assert bench.search(None) == expected


@pytest.mark.parametrize("scale, expected", [(0.5, 15), (2.0, 0)])
def test_search_stops_at_the_end_codes(monkeypatch, scale, expected):
    fake_centres(monkeypatch, lambda code: 3e6 * scale * 1.04 ** (code - 8))
    assert bench.search(None) == expected


def test_trim_levels_put_the_lsb_first():
    assert bench.trim_levels(5) == ["{vdd}", "0", "{vdd}", "0"]
    assert bench.trim_levels(8) == ["0", "0", "0", "{vdd}"]
    with pytest.raises(ValueError):
        bench.trim_levels(16)


def test_corner_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        bench.Corner.from_env()


def test_mixer_drive_is_split_between_the_sides():
    lines = bench.mixer(tones=[(2.8e6, 0.05), (3.2e6, 0.05)]).splitlines()
    assert len(lines) == 4
    assert all("sin(0 0.025 " in line for line in lines)


# sensed top level

LO = "Xlo vl vss vgp gp gn lp ln biquad_lo"


def test_corner_takes_the_design_top_unless_told(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    assert bench.Corner(header, header, tmp_path, 27, 1.8).top == bench.TOP
    assert bench.TOP == bench.ROOT / "design" / "smidge.sp"


def test_sensed_top_feeds_biquad_lo_of_the_design_through_ammeters():
    original = bench.TOP.read_text().splitlines()
    sensed = bench.sensed_top(bench.TOP.read_text()).splitlines()
    section = [line.split() for line in original if line.split()[-1:] == ["biquad_lo"]]
    transconductor = [line.split() for line in original if line.split()[-1:] == ["gm"]]
    assert len(section) == 1 and len(transconductor) == 1
    outputs = transconductor[0][5:7]
    assert section[0][4:6] == outputs

    # biquad_lo's inputs move to the ammeters, and nothing else changes
    rewired = section[0][:4] + ["sensep", "sensen"] + section[0][6:]
    assert " ".join(rewired) in sensed
    assert f"vsensep {outputs[0]} sensep dc 0" in sensed
    assert f"vsensen {outputs[1]} sensen dc 0" in sensed
    assert [line for line in sensed if "sense" not in line] == [
        line for line in original if line.split()[-1:] != ["biquad_lo"]]


@pytest.mark.parametrize("old, new, message", [
    (LO + "\n", "", "0 instance lines of biquad_lo"),
    (LO, LO + "\nXlo2 vl vss vgp gp gn lp ln biquad_lo", "2 instance lines of biquad_lo"),
    ("Xgm vdd vss inp inn gp gn igm gm", "", "0 instance lines of gm"),
    (LO, "Xlo vl vss vgp gn gp lp ln biquad_lo", "not the transconductor's outputs"),
    (LO, "Xlo vl vss vgp gp gn lp ln\n+ biquad_lo", "0 instance lines of biquad_lo"),
    (LO, LO + "\n+ m=1", "continues on the next line"),
    ("Xhi vl vss vgp lp ln hp hn", "Xhi vl vss vgp lp ln sensep hn", "already uses a net"),
], ids=["none", "two", "no_gm", "swapped", "split", "continued", "taken"])
def test_sensed_top_refuses_a_top_level_it_can_not_rewire(old, new, message):
    text = (CASES / "synthetic_top.sp").read_text()
    assert text.count(old) == 1
    with pytest.raises(spice.SimulationError, match=message):
        bench.sensed_top(text.replace(old, new))


def test_sensed_deck_inlines_the_rewired_top_level(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    corner = bench.Corner(header, header, tmp_path, 27, 1.8)
    plain = corner.deck("title", 8, 27, 1.8, "", "op")
    sensed = corner.deck("title", 8, 27, 1.8, "", "op", sensed=True)
    assert f".include {bench.TOP}" in plain and "vsensep" not in plain
    assert f".include {bench.TOP}" not in sensed and "vsensep gp sensep dc 0" in sensed


def test_injection_is_half_the_differential_current_on_each_side():
    lines = bench.injection(0.5).splitlines()
    assert lines == ["iip 0 xdut.gp dc 0 ac 0.5", "iin 0 xdut.gn dc 0 ac 0.5 180"]
