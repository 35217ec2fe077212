"""Model fit and the Verilog-A module on synthetic answers."""

import math

import numpy as np
import pytest

from benches import model as model_bench
from smidge import model, spice

FREQ = np.linspace(0.25e6, 8e6, 9)
LAW = {"share": 0.7, "vn": 0.55, "vp": 0.13}
GO_RATIO = 0.05


def known_parameters():
    """Unequal parameters for every instance, in siemens and farads."""
    found = {}
    for number, (name, x, _, outputs) in enumerate(model.instances()):
        values = {"gx": 0.0, "cx": 0.0, "c": 0.0, "gy": (80 + number) * 1e-6, "cy": (300 + 7 * number) * 1e-15}
        if x is not None:
            values.update(gx=(90 + 2 * number) * 1e-6, cx=(500 + 11 * number) * 1e-15,
                          c=(2000 - 150 * number) * 1e-15)
        for copy in range(1, model.COPIES + 1):
            gm = (100 + 31 * copy + 5 * number) * 1e-6 if copy <= len(outputs) else 0.0
            used = copy <= len(outputs)
            values.update({f"gm{copy}": gm, f"go{copy}": GO_RATIO * gm,
                           f"cf{copy}": (40 + copy) * 1e-15 if used else 0.0,
                           f"cr{copy}": (25 + 2 * copy) * 1e-15 if used else 0.0})
        found[name] = values
    return found


def assemble(parameters):
    """The admittance matrix [drive, sensed, frequency] that the instances make, built by nodal stamps."""
    index = {node: number for number, node in enumerate(model.NODES)}
    size = len(model.NODES)
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def stamp(matrix, drive, sensed, value):
        if drive is not None and sensed is not None:
            matrix[index[drive], index[sensed]] += value

    def cap(first, second, value):
        for a, b, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            stamp(capacitance, a, b, sign * value)

    for name, x, y, outputs in model.instances():
        values = parameters[name]
        stamp(conductance, x, x, values["gx"])
        stamp(capacitance, x, x, values["cx"])
        stamp(conductance, y, y, values["gy"])
        stamp(capacitance, y, y, values["cy"])
        if x is not None:
            cap(x, y, values["c"])
        for copy, output in enumerate(outputs, start=1):
            stamp(conductance, y, output, values[f"gm{copy}"])
            stamp(conductance, output, output, values[f"go{copy}"])
            stamp(capacitance, output, output, values[f"cf{copy}"])
            stamp(capacitance, y, output, -values[f"cf{copy}"])
            stamp(capacitance, y, y, values[f"cr{copy}"])
            stamp(capacitance, output, y, -values[f"cr{copy}"])
    omega = 2 * math.pi * FREQ
    return conductance[:, :, None] + 1j * omega[None, None, :] * capacitance[:, :, None]


def test_conductance_and_capacitance_are_read_off_an_admittance():
    admittance = 80e-6 + 2j * math.pi * FREQ * 2.2e-12
    conductance, capacitance = model.conductance_capacitance(FREQ, admittance)
    assert conductance == pytest.approx(80e-6, rel=1e-9)
    assert capacitance == pytest.approx(2.2e-12, rel=1e-9)


@pytest.mark.parametrize("freq, admittance", [
    (FREQ[:5], np.ones(9)),
    (FREQ, np.array([1.0] * 8 + [np.nan])),
    (-FREQ, np.ones(9)),
])
def test_a_garbled_admittance_fails(freq, admittance):
    with pytest.raises(ValueError):
        model.conductance_capacitance(freq, admittance)


def test_the_swing_law_is_found_again_from_a_sweep():
    volts = np.arange(-0.35, 0.3501, 0.005)
    amps = 25e-6 * model.swing(volts, **LAW)
    slope, law, misfit = model.fit_law(volts, amps)
    assert slope == pytest.approx(25e-6, rel=0.01)
    for key, value in LAW.items():
        assert law[key] == pytest.approx(value, rel=0.02)
    assert misfit < 1e-9


def test_the_swing_law_has_unit_slope_and_bends_each_way():
    volts = np.array([-1e-6, 1e-6, -0.3, 0.3])
    low, high, down, up = model.swing(volts, **LAW)
    assert (high - low) / 2e-6 == pytest.approx(1, rel=1e-6)

    # the well-driven pfet's short slope voltage makes the negative side the stronger
    assert -down > up > 0.3


def test_a_swapped_sweep_or_a_short_one_fails():
    volts = np.arange(-0.35, 0.3501, 0.005)
    with pytest.raises(ValueError, match="not positive"):
        model.fit_law(volts, -25e-6 * model.swing(volts, **LAW))
    short = np.arange(-0.1, 0.1001, 0.005)
    with pytest.raises(ValueError, match="does not cover"):
        model.fit_law(short, 25e-6 * model.swing(short, **LAW))


def test_every_instance_is_found_again_from_its_admittance_matrix():
    wanted = known_parameters()
    found, left = model.fit(FREQ, assemble(wanted), GO_RATIO)
    assert set(found) == set(wanted)
    for name, values in wanted.items():
        for key, value in values.items():
            assert found[name][key] == pytest.approx(value, rel=1e-6, abs=1e-18), f"{name} {key}"
    assert left < 1e-9


def test_a_doubled_copy_is_fitted_doubled_and_its_node_keeps_its_load():
    wanted = known_parameters()
    wanted["lo_d1"]["gm1"] *= 2
    wanted["lo_d1"]["go1"] *= 2
    found, _ = model.fit(FREQ, assemble(wanted), GO_RATIO)
    assert found["lo_d1"]["gm1"] == pytest.approx(wanted["lo_d1"]["gm1"], rel=1e-6)
    assert found["lo_d2"]["gx"] == pytest.approx(wanted["lo_d2"]["gx"], rel=1e-6)


def test_a_coupling_the_model_leaves_out_is_reported():
    matrix = assemble(known_parameters())
    index = {node: number for number, node in enumerate(model.NODES)}
    matrix[index["lo.y1"], index["hi.y2"]] += 8e-6
    _, left = model.fit(FREQ, matrix, GO_RATIO)
    assert 0.01 < left < 0.2


@pytest.mark.parametrize("matrix, ratio", [
    (np.ones((10, 11, 9)), GO_RATIO),
    (None, 1.5),
    (None, float("nan")),
])
def test_a_wrong_matrix_or_ratio_fails(matrix, ratio):
    matrix = assemble(known_parameters()) if matrix is None else matrix
    with pytest.raises(ValueError):
        model.fit(FREQ, matrix, ratio)


def test_a_node_left_without_a_load_fails():
    wanted = known_parameters()
    wanted["hi_zm"]["gy"] = 0.0
    with pytest.raises(ValueError, match="hi_zm"):
        model.fit(FREQ, assemble(wanted), GO_RATIO)


def test_the_netlist_holds_both_halves_with_three_copy_ports_each():
    text = model.netlist(known_parameters(), LAW)
    instances = [line.split() for line in text.splitlines() if line.startswith("n")]
    assert len(instances) == 2 * len(model.instances())
    assert all(len(words) == 7 for words in instances)
    assert {words[-1] for words in instances} == {name for name, *_ in model.instances()}
    assert "voutp p_h 0" in text and "voutn n_h 0" in text
    assert text.count("share=0.7 ") == len(model.instances())


def differentiator_deck(osdi):
    """One module as a differentiator: AC current into X, Y's copy into a 0 V source."""
    return "\n".join([
        "Differentiator module",
        ".model one bddiff gx=80u cx=0.5p gy=100u cy=0.3p c=2p gm1=200u go1=10u "
        "share=0.7 vn=0.55 vp=0.13",
        "n1 x y o 0 0 one",
        "iin 0 x dc 0 ac 1",
        "iy 0 y dc 0",
        "vo o 0 dc 0",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_vecnames",
        "ac lin 5 1e6 5e6",
        "wrdata out.txt i(vo)",
        "dc iy -30u 30u 10u",
        "wrdata dc.txt i(vo) v(y)",
        ".endc",
        ".end",
        ""])


def test_the_module_differentiates_as_its_equations_say(tmp_path, progress):
    progress("compiling the module with openvaf")
    osdi = model_bench.compile_model(tmp_path)
    progress("running one differentiator in ngspice")
    spice.run(differentiator_deck(osdi), tmp_path)

    # X: gx + s (cx + c) against c to Y; Y: gy + s (cy + c)
    table = spice.read_wrdata(tmp_path / "out.txt", 1)
    s = 2j * math.pi * table[:, 0].real
    x_load, y_load, mim = 80e-6 + s * 2.5e-12, 100e-6 + s * 2.3e-12, s * 2e-12
    y_volts = mim / (x_load * y_load - mim**2)
    np.testing.assert_allclose(-table[:, 1], 200e-6 * y_volts, rtol=1e-4)

    # large currents into Y: the node follows the swing law and the copy mirrors the current exactly
    table = spice.read_wrdata(tmp_path / "dc.txt", 2)
    amps, copy, volts = table[:, 0].real, table[:, 1].real, table[:, 2].real
    np.testing.assert_allclose(-copy, 2 * amps, rtol=1e-6, atol=1e-12)
    np.testing.assert_allclose(100e-6 * model.swing(volts, **LAW), amps, rtol=1e-6, atol=1e-12)
    assert volts[0] < -0.1 and volts[-1] > 0.1
