"""Scale bench's netlist of both sections scaled by k, on synthetic sections."""

import re
from pathlib import Path

import pytest

from benches import scale
from smidge import spice

CASES = Path(__file__).parent / "cases"


def block(text, name):
    spans = scale.subcircuits(text, name)
    return [text[start:end] for start, end in spans]


def lines(text, name):
    return [line for body in block(text, name) for line in body.splitlines()]


@pytest.fixture
def sections():
    return (CASES / "scale_sections.sp").read_text()


def test_schematic_half_takes_three_times_the_units(sections):
    print("scale: synthetic biquad_lo half at three times", flush=True)
    half = "\n".join(lines(scale.scaled_netlist(sections, 3), "biquad_lo_half"))
    assert "XD1 vl vss vgp in y1 diff nx=9 ny=9 side=16" in half
    assert "XO12 vl vss vgp y1 out bdpair n=39" in half
    assert re.findall(r"^XCX10\S* in vss", half, re.M) == ["XCX10 in vss", "XCX10_1 in vss", "XCX10_2 in vss"]
    farads = float(re.search(r"^Cwell_y1 y1 vss (\S+)", half, re.M).group(1))
    assert farads == pytest.approx(88.5e-15)


def test_every_copy_of_the_differentiator_repeats_its_mim_units(sections):
    copies = block(scale.scaled_netlist(sections, 2), "diff")
    assert len(copies) == 2
    for body in copies:
        assert re.findall(r"^XC\S+", body, re.M) == ["XC0", "XC0_1", "XC1", "XC1_1"]
        assert "XX vl vss vgp x x bdpair n={nx}" in body


def test_drawn_section_repeats_devices_and_multiplies_capacitors(sections):
    print("scale: synthetic drawn biquad_hi at two times", flush=True)
    drawn = lines(scale.scaled_netlist(sections, 2), "biquad_hi")
    assert [line.split()[0] for line in drawn if line.startswith("X")] == ["X0", "X0_1", "X1", "X1_1"]
    assert "X0_1 xp_x2 xp_y1 vss vss sky130_fd_pr__nfet_01v8_lvt" in "\n".join(drawn)
    farads = float(next(line for line in drawn if line.startswith("Cw14")).split()[3])
    assert farads == pytest.approx(2 * 9.55311e-14)


def test_blocks_outside_the_sections_are_left_alone(sections):
    scaled = scale.scaled_netlist(sections, 3)
    assert block(scaled, "out") == block(sections, "out")
    assert block(scaled, "bdpair") == block(sections, "bdpair")
    assert block(scaled, "biquad_lo") == block(sections, "biquad_lo")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt biquad_hi ", ".subckt biquad_top "), "0 subcircuits of biquad_hi"),
    (lambda text: text.replace("XO12 vl vss vgp y1 out bdpair n=13", "XO12 vl vss vgp y1 out bdpair"),
     "units of XO12 not all given"),
    (lambda text: text.replace("Cw14 inp", "Rw14 inp"), "can not be scaled"),
    (lambda text: text.replace("XO12 vl vss vgp y1 out bdpair n=13", "XO12 vl vss vgp y1 out other n=13"),
     "can not be scaled"),
    (lambda text: text.replace("Cwell_y1 y1 vss 29.5f", "Cwell_y1 y1 vss\n+ 29.5f"), "continued line"),
])
def test_a_section_that_can_not_be_scaled_fails(sections, edit, message):
    with pytest.raises(spice.SimulationError, match=message):
        scale.scaled_netlist(edit(sections), 2)
