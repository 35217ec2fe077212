"""Differentiator model fitted from block runs, and its filter's centre against the transistors."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from smidge import bench, measure, model, spice

SOURCE = bench.ROOT / "model" / "bddiff.va"
FIT_SWEEP = "ac lin 9 0.25e6 8e6"
LAW_SPAN_V = 0.3
LAW_SWEEP_V = 0.35
LAW_STEP_V = 0.005
SIDES = ("p", "n")
TIE_FARADS = 1.0


def compile_model(folder):
    """The module compiled from source into folder; returns the .osdi path."""
    executable = shutil.which("openvaf")
    if executable is None:
        raise spice.SimulationError("openvaf is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "bddiff.osdi"
    done = subprocess.run([executable, str(SOURCE), "-o", str(target)], stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not target.is_file():
        tail = " | ".join(done.stdout.decode(errors="replace").strip().splitlines()[-3:])
        raise spice.SimulationError(f"openvaf failed on {SOURCE}: {tail}")
    return target


def chain_nets(corner, side):
    """Simulator names of one half's chain nodes, in model.NODES order."""
    paths = []
    for node in model.NODES:
        if "." in node:
            section, local = node.split(".")
            paths.append(f"xdut.x{section}.x{side}.{local}")
        else:
            paths.append(f"xdut.{node}{side}")
    return [corner.net(path) for path in paths]


def quiescent_volts(corner, code, temp, vdd):
    """DC voltages of the chain's nodes, taken at lo's Y1 node, and of VL and VGP."""
    nets = [chain_nets(corner, "p")[model.NODES.index("lo.y1")], "xdut.vl", "xdut.vgp"]
    _, log = corner.run("Chain operating point", code, temp, vdd,
                        bench.mixer(0) + "\n" + bench.injection(0),
                        "op\n" + "\n".join(f"print v({net})" for net in nets))
    volts = spice.figures(log, [f"v({net})" for net in nets])
    return [volts[f"v({net})"] for net in nets]


def antiphase(source, command, output):
    """Control lines that drive source on the p half and its twin in antiphase, and write command."""
    return [f"alter @{source}p[acmag] = 1", f"alter @{source}n[acmag] = 1",
            f"alter @{source}n[acphase] = 180", FIT_SWEEP, f"wrdata {output} {command}",
            f"alter @{source}p[acmag] = 0", f"alter @{source}n[acmag] = 0"]


def chain_admittances(corner, code, temp, vdd):
    """Admittance matrix of the chain's half, [drive, sensed, frequency], and its frequencies.

    Each chain node of both halves is tied for AC through a source and a 1 F
    capacitor, which leave its operating point alone, and each node is driven
    in turn, in antiphase on the two halves so that the rails carry no signal.
    """
    lines = [bench.mixer(0), bench.injection(0)]
    for side in SIDES:
        for number, net in enumerate(chain_nets(corner, side)):
            lines += [f"vh{number}{side} {net} tie{number}{side} dc 0 ac 0",
                      f"ch{number}{side} tie{number}{side} 0 {TIE_FARADS:g}"]
    control = []
    sensed = " ".join(f"i(vh{number}p)-i(vh{number}n)" for number in range(len(model.NODES)))
    for number in range(len(model.NODES)):
        control += antiphase(f"vh{number}", sensed, f"drive{number}.txt")
    folder, _ = corner.run("Chain admittances", code, temp, vdd, "\n".join(lines), "\n".join(control))

    # current into each tied node from its source, per half
    columns = len(model.NODES)
    matrix = []
    for number in range(columns):
        table = spice.read_wrdata(folder / f"drive{number}.txt", columns)
        matrix.append(-table[:, 1:].T / 2)
    return table[:, 0].real, np.array(matrix)


def pair(corner, temp, vdd, quiescent, rails):
    """Slope and output conductance of one bdpair unit, and its output current against its input.

    Two units sit on VL and VGP held at the filter's own operating point, with
    input and output at the chain's quiescent voltage.
    """
    vl, vgp = rails
    lines = [f"vvl vl 0 dc {vl:.10g}", f"vvgp vgp 0 dc {vgp:.10g}"]
    for side in SIDES:
        lines += [f"xunit{side} vl 0 vgp uin{side} uout{side} bdpair n=1",
                  f"vuin{side} uin{side} 0 dc {quiescent:.10g} ac 0",
                  f"vuout{side} uout{side} 0 dc {quiescent:.10g} ac 0"]
    control = antiphase("vuin", "i(vuoutp)-i(vuoutn)", "gm.txt")
    control += antiphase("vuout", "i(vuoutp)-i(vuoutn)", "go.txt")
    control += [f"dc vuinp {quiescent - LAW_SWEEP_V:.6f} {quiescent + LAW_SWEEP_V:.6f} {LAW_STEP_V:g}",
                "wrdata swing.txt i(vuoutp)"]
    body = f".include {corner.netlist}\n" + "\n".join(lines)
    folder, _ = corner.run_deck(corner.wrap("Pair slope and swing", temp, vdd, body, "\n".join(control)))
    gm = spice.read_wrdata(folder / "gm.txt", 1)
    go = spice.read_wrdata(folder / "go.txt", 1)
    (slope, output), _ = model.conductance_capacitance(gm[:, 0].real, -np.vstack([gm[:, 1], go[:, 1]]) / 2)
    sweep = spice.read_wrdata(folder / "swing.txt", 1)
    return slope, output, sweep[:, 0].real - quiescent, -sweep[:, 1].real


def fitted(corner, code, temp, vdd):
    """Instance parameters and swing law of the model at one code, with notes printed."""
    quiescent, *rails = quiescent_volts(corner, code, temp, vdd)
    freq, matrix = chain_admittances(corner, code, temp, vdd)
    unit_gm, unit_go, volts, amps = pair(corner, temp, vdd, quiescent, rails)
    slope, law, misfit = model.fit_law(volts, amps, LAW_SPAN_V)
    parameters, left = model.fit(freq, matrix, unit_go / unit_gm)
    print(f"model fit: code {code}, unit gm {unit_gm * 1e6:.3f} uS (dc slope {slope * 1e6:.3f}), "
          f"go {unit_go * 1e6:.4f} uS, share {law['share']:.3f}, vn {law['vn']:.4f} V, "
          f"vp {law['vp']:.4f} V, law misfit {misfit * 1e9:.1f} nA within {LAW_SPAN_V} V", flush=True)
    print(f"model fit: largest coupling left out is {100 * left:.2f} % of its node's own admittance",
          flush=True)
    for name, values in parameters.items():
        print(f"model fit: {name} " + " ".join(
            f"{key}={value * (1e15 if key.startswith('c') else 1e6):.2f}" for key, value in values.items()
            if value), flush=True)
    return parameters, law, unit_gm


def model_deck(title, osdi, parameters, law, temp, stimulus, control):
    return bench.control_deck(title, f".temp {temp:g}", model.netlist(parameters, law) + stimulus,
                              f"pre_osdi {osdi}\n{control}")


def model_response(corner, osdi, parameters, law, temp):
    """Frequency and differential output current per differential amp into the model filter."""
    stimulus = "iinp 0 p_g dc 0 ac 0.5\niinn 0 n_g dc 0 ac 0.5 180"
    control = f"op\n{bench.AC_SWEEP}\nlet h = i(voutp) - i(voutn)\nwrdata h.txt h"
    folder, _ = corner.run_deck(model_deck("Model filter AC", osdi, parameters, law, temp, stimulus, control))
    table = spice.read_wrdata(folder / "h.txt", ["h"])
    return table[:, 0].real, table[:, 1]


def centre_against_transistors(corner):
    osdi = compile_model(corner.folder)
    code = bench.search(corner)

    # both filters at the corner's supply and temperature, at the same code
    transistors = bench.centre_hz(corner, code, corner.temp, corner.vdd)
    parameters, law, unit_gm = fitted(corner, code, corner.temp, corner.vdd)
    freq, h = model_response(corner, osdi, parameters, law, corner.temp)
    centre = measure.centre(freq, measure.db(h))

    # each section's copy into X2 in units, which sets its pole product
    bench.report(f0_error_pct=100 * abs(centre / transistors - 1), f0_mhz=centre / 1e6,
                 transistor_f0_mhz=transistors / 1e6, trim_code=code,
                 lo_x2_copy_units=parameters["lo_d1"]["gm1"] / unit_gm,
                 hi_x2_copy_units=parameters["hi_d1"]["gm1"] / unit_gm)


if __name__ == "__main__":
    bench.main(centre_against_transistors)
