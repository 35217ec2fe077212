"""Line bench's matching of a drawn section, and the line model's stamps and shares."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches import line
from smidge import bench, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TOP_NETS = ["vdd", "0", "inp", "inn", "outp", "outn", "t0", "t1", "t2", "t3"]

spec = importlib.util.spec_from_file_location("line_model", ROOT / "doc" / "line_model.py")
line_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line_model)


def matched(tmp_path, edit=lambda text: text):
    """The synthetic extraction, edited, matched to its schematic."""
    print("line: matching the synthetic extraction of biquad_hi", flush=True)
    extracted = tmp_path / "extracted.sp"
    extracted.write_text(edit((CASES / "line_extracted.sp").read_text()))
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    corner = bench.Corner(header, extracted, tmp_path, 27, 1.8, top=CASES / "line_top.sp")
    text = extracted.read_text() + (CASES / "line_top.sp").read_text()
    devices, capacitors = [], []
    line.flatten(line.cells(text), "smidge", "xdut", TOP_NETS, {}, devices, capacitors)
    schematic_devices, schematic_capacitors = [], []
    library = line.cells(text + (CASES / "line_schematic.sp").read_text())
    line.flatten(library, "smidge", "xdut", TOP_NETS, {}, schematic_devices, schematic_capacitors)
    return line.regroup(corner, "xdut.xhi", devices, capacitors, schematic_devices,
                        [cap for cap in schematic_capacitors if cap["mim"]])


# matching a drawn section

def test_a_flat_block_is_told_from_a_schematic():
    text = (CASES / "line_top.sp").read_text()
    assert line.drawn(line.cells((CASES / "line_extracted.sp").read_text() + text), "biquad_hi")
    assert not line.drawn(line.cells((CASES / "line_schematic.sp").read_text() + text), "biquad_hi")


def test_each_device_keeps_an_upright_finger_and_counts_them_all(tmp_path):
    devices, _, owners = matched(tmp_path)
    found = {device["path"]: device for device in devices}
    assert sorted(found) == ["xdut.xhi.xp.xo.xmn", "xdut.xhi.xp.xo.xmp", "xdut.xhi.xp.xy.xmn", "xdut.xhi.xp.xy.xmp"]

    # X3 and X4 are drawn the other way round
    assert found["xdut.xhi.xp.xo.xmn"]["instance"] == "xdut.xhi.x2"
    assert found["xdut.xhi.xp.xo.xmp"]["instance"] == "xdut.xhi.x5"
    assert found["xdut.xhi.xp.xo.xmn"]["fingers"] == 2
    assert found["xdut.xhi.xp.xo.xmn"]["nets"] == ["xdut.hp", "xdut.xhi.xp.y", "0", "0"]
    assert found["xdut.xhi.xp.xo.xmn"]["sizes"]["w"] == 0.5
    assert len(owners) == 12
    assert owners["xdut.xhi.x3"] == "xdut.xhi.xp.xo"
    assert owners["xdut.xhi.x9"] == "xdut.xhi.xn.xo"


def test_mim_units_and_parasitics_take_schematic_names(tmp_path):
    _, capacitors, _ = matched(tmp_path)
    found = {cap["path"]: cap for cap in capacitors}
    assert found["xdut.xhi.xp.xc1"]["vector"] == "@c.xdut.xhi.x14.c1[capacitance]"
    assert found["xdut.xhi.xp.xc1"]["nets"] == ["xdut.xhi.xp.y", "xdut.lp"]
    assert found["xdut.xhi.c1"]["nets"] == ["xdut.xhi.xn.y", "xdut.xhi.xp.y"]
    assert not found["xdut.xhi.c1"]["mim"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X9 vss xn_y outn", "* X9"), "1 extracted fingers, 2 in the schematic"),
    (lambda text: text.replace("X0 xp_y xp_y vss", "X0 vss xp_y xp_y"), "other way round"),
    (lambda text: text.replace("C0 xp_y vss", "C0 xp_stray vss"), "xp_stray has no schematic name"),
    (lambda text: text.replace("C1 xn_y", "X17 xp_y inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nC1 xn_y"),
     "matches no schematic unit"),
    (lambda text: text.replace("X5 outp vgp vl xp_y", "X5 outp vgp vl outp"), "matches no schematic device"),
])
def test_a_drawing_that_differs_from_its_schematic_fails(tmp_path, edit, message):
    with pytest.raises(spice.SimulationError, match=message):
        matched(tmp_path, edit)


# the model's stamps and shares

def bare_circuit(nodes, capacitors):
    circuit = line_model.Circuit.__new__(line_model.Circuit)
    circuit.nodes, circuit.devices, circuit.units = nodes, [], {}
    circuit.capacitors = capacitors
    return circuit


def test_a_capacitor_to_the_other_half_doubles_in_the_differential_mode():
    circuit = bare_circuit(["xdut.xhi.xp.x2", "xdut.lp"], {
        "twin": {"nets": ["xdut.xhi.xn.x2", "xdut.xhi.xp.x2"], "farads": 1e-15},
        "across": {"nets": ["xdut.ln", "xdut.xhi.xp.x2"], "farads": 2e-15},
        "ground": {"nets": ["xdut.xhi.xp.x2", "0"], "farads": 4e-15}})
    _, capacitance, crossing = circuit.matrices()
    assert capacitance[0, 0] == pytest.approx(7e-15)
    assert capacitance[1, 1] == 0
    assert crossing[0, 0] == pytest.approx(1e-15)
    assert crossing[0, 1] == pytest.approx(2e-15)
    assert crossing[1, 0] == 0

    # the twin swings the other way in the differential mode and with the node in the common mode
    assert (capacitance + crossing)[0, 0] == pytest.approx(8e-15)
    assert (capacitance - crossing)[0, 0] == pytest.approx(6e-15)


def test_bench_shares_give_each_finger_back_to_its_pair():
    log = "\n".join([
        "onoise_total.m.xdut.xlo.xp.xo12.xmn.msky130_fd_pr__nfet_01v8_lvt = 3e-6",
        "onoise_total.m.xdut.xhi.x6.msky130_fd_pr__nfet_01v8_lvt = 1e-6",
        "onoise_total.m.xdut.xhi.x6.msky130_fd_pr__nfet_01v8_lvt.id = 9e-7",
        "onoise_total.m.xdut.xhi.x7.msky130_fd_pr__pfet_01v8 = 2e-6",
        "onoise_total.m.xdut.xhi.x8.msky130_fd_pr__nfet_01v8_lvt = 4e-6"])
    owners = {"xdut.xhi.x6": "xdut.xhi.xp.xo12", "xdut.xhi.x7": "xdut.xhi.xp.xo12",
              "xdut.xhi.x8": "xdut.xhi.xn.xz"}
    power = line_model.bench_shares(log, owners)
    assert power["xdut.xhi.xp.xo12"] == pytest.approx(5e-12)
    assert power["xdut.xhi.xn.xz"] == pytest.approx(16e-12)
    assert power["xdut.xlo.xp.xo12"] == pytest.approx(9e-12)
    assert "xdut.xhi" not in power

    # a finger without an owner leaves the block's sum short
    del owners["xdut.xhi.x8"]
    with pytest.raises(SystemExit, match="xdut.xhi"):
        line_model.bench_shares(log, owners)


def test_level_free_merit_ignores_the_level():
    assert line_model.level_free(46.2, -29.9) == pytest.approx(61.15)

    # 6 dB more level at a fixed power: DR up 6, IM3 up 12
    assert line_model.level_free(52.2, -17.9) == pytest.approx(line_model.level_free(46.2, -29.9))
    assert np.isclose(line_model.level_free(46.2, 29.9), 61.15)
