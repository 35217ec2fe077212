"""Differentiator model parameters from block runs, and the model filter's netlist."""

import math

import numpy as np
from scipy import optimize

# signal nodes of one half of the chain, in the order the block run drives them
NODES = ("g", "lo.y1", "lo.x2", "lo.y2", "lo.z", "l", "hi.y1", "hi.x2", "hi.y2", "hi.z", "h")

# one half of a section: instance, X node, Y node and the nodes its Y copies feed
HALF = (("d1", "in", "y1", ("x2", "z", "out")),
        ("d2", "x2", "y2", ("z", "out")),
        ("zm", None, "z", ("in",)))

# section, the chain node at its input and at its output
SECTIONS = (("lo", "g", "l"), ("hi", "l", "h"))

COPIES = 3
LAW = ("share", "vn", "vp")
LAW_START = (0.7, 0.5, 0.15)
LAW_BOUNDS = ((0.0, 0.02, 0.02), (1.0, 5.0, 5.0))


def chain_node(section, local):
    """The chain node of a section's local node name, such as lo.y1 or l."""
    name, start, end = section
    return {"in": start, "out": end}.get(local, f"{name}.{local}")


def instances():
    """Every model instance of one half: name, X node, Y node and copy nodes, as chain nodes."""
    found = []
    for section in SECTIONS:
        for name, x, y, outputs in HALF:
            found.append((f"{section[0]}_{name}", x and chain_node(section, x), chain_node(section, y),
                          tuple(chain_node(section, output) for output in outputs)))
    return found


def conductance_capacitance(freq, admittance):
    """G and C of an admittance G + j 2 pi f C, least squares over the frequencies."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or admittance.shape[-1] != freq.size:
        raise ValueError(f"{admittance.shape[-1]} admittances against {freq.size} frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0) and np.all(np.isfinite(admittance))):
        raise ValueError("frequencies must be positive and admittances finite")
    omega = 2 * math.pi * freq
    conductance = admittance.real.mean(axis=-1)
    capacitance = (admittance.imag * omega).sum(axis=-1) / (omega**2).sum()
    return conductance, capacitance


def fit_law(volts, amps, span=0.3):
    """Slope and swing law of a pair's output current against its input's excursion.

    The law is share vn (exp(v / vn) - 1) - (1 - share) vp (exp(-v / vp) - 1)
    amps per siemens of slope: the gate-driven nfet and the well-driven pfet,
    each with its own slope voltage. Returns the slope, the three law
    parameters and the largest misfit within +/- span volts.
    """
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.ndim != 1:
        raise ValueError("volts and amps must be two equal vectors")
    inside = np.abs(volts) <= span
    if volts.min() > -span or volts.max() < span or np.count_nonzero(inside) < 10:
        raise ValueError(f"the sweep does not cover +/- {span} V with ten points")
    near = np.abs(volts) <= span / 10
    if np.count_nonzero(near) < 3:
        raise ValueError("the sweep has fewer than three points near the operating point")
    slope = float(np.polyfit(volts[near], amps[near], 1)[0])
    if not slope > 0:
        raise ValueError(f"the pair's slope is {slope:g} S, not positive")

    # slope and law together, since the local slope still holds some curvature
    def misfit(values):
        return (values[0] * swing(volts[inside], *values[1:]) - amps[inside]) / (slope * span)

    low, high = LAW_BOUNDS
    found = optimize.least_squares(misfit, (slope, *LAW_START), bounds=((0.5 * slope, *low), (2 * slope, *high)),
                                   x_scale=(slope, 1, 1, 1))
    if not found.success:
        raise ValueError(f"the swing law fit failed: {found.message}")
    worst = float(np.max(np.abs(found.fun))) * slope * span
    slope, *law = (float(value) for value in found.x)
    return slope, dict(zip(LAW, law)), worst


def swing(volts, share, vn, vp):
    """The model's swing law, as in the Verilog-A module."""
    return share * vn * np.expm1(volts / vn) - (1 - share) * vp * np.expm1(-volts / vp)


def fit(freq, matrix, go_ratio):
    """Parameters of every instance of one half from its chain's admittance matrix.

    matrix[drive, sensed, frequency] is the current into each held node per
    volt on the driven node, with every other node held. Each copy's
    transconductance and well to drain capacitance come from driving its Y
    node, its drain to well capacitance from driving its output, and its
    output conductance is go_ratio times its transconductance.
    What is left on a node, the pairs and the rest of its capacitance, goes to
    the instance that owns it as X or Y. Returns the parameters by instance and
    the largest admittance at 3 MHz that no instance carries, relative to the
    smaller self admittance of its two nodes.
    """
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.shape[:2] != (len(NODES), len(NODES)):
        raise ValueError(f"admittance matrix of shape {matrix.shape}, expected {len(NODES)} nodes")
    if not (math.isfinite(go_ratio) and 0 <= go_ratio < 1):
        raise ValueError(f"output to transconductance ratio {go_ratio} is not a pair's")
    conductance, capacitance = conductance_capacitance(freq, matrix)
    index = {node: number for number, node in enumerate(NODES)}
    self_g = {node: conductance[index[node], index[node]] for node in NODES}
    self_c = {node: capacitance[index[node], index[node]] for node in NODES}
    carried = set()
    found = {}

    # copies and MIMs first, each taken off the self terms it adds to
    for name, x, y, outputs in instances():
        values = {"gx": 0.0, "cx": 0.0, "gy": 0.0, "cy": 0.0, "c": 0.0}
        for number in range(1, COPIES + 1):
            values.update({f"gm{number}": 0.0, f"go{number}": 0.0, f"cf{number}": 0.0, f"cr{number}": 0.0})
        if x is not None:
            mim = -(capacitance[index[x], index[y]] + capacitance[index[y], index[x]]) / 2
            values["c"] = mim
            self_c[x] -= mim
            self_c[y] -= mim
            carried |= {(x, y), (y, x)}
        for number, output in enumerate(outputs, start=1):
            gm = conductance[index[y], index[output]]
            forward = -capacitance[index[y], index[output]]
            reverse = -capacitance[index[output], index[y]]
            values.update({f"gm{number}": gm, f"go{number}": go_ratio * gm, f"cf{number}": forward,
                           f"cr{number}": reverse})
            self_g[output] -= go_ratio * gm
            self_c[output] -= forward
            self_c[y] -= reverse
            carried |= {(y, output), (output, y)}
        found[name] = values

    # the rest of each owned node
    for name, x, y, _ in instances():
        for port, node in (("x", x), ("y", y)):
            if node is None:
                continue
            found[name][f"g{port}"] = self_g[node]
            found[name][f"c{port}"] = self_c[node]
            if not self_g[node] > 0:
                raise ValueError(f"{name}: {port.upper()} node {node} is left with {self_g[node]:g} S")

    # the largest coupling that the model leaves out
    at = 2j * math.pi * 3e6
    left = 0.0
    for drive, first in enumerate(NODES):
        for sensed, second in enumerate(NODES):
            if drive == sensed or (first, second) in carried or "h" in (first, second):
                continue
            entry = abs(conductance[drive, sensed] + at * capacitance[drive, sensed])
            own = min(abs(conductance[k, k] + at * capacitance[k, k]) for k in (drive, sensed))
            left = max(left, entry / own)
    return found, left


def netlist(parameters, law, model_name="bddiff"):
    """Both halves of the model filter: current in at g, out of h into 0 V sources.

    Inputs are iinp and iinn into the g nodes, outputs the sources voutp and
    voutn that hold the h nodes, as the out stage's low input impedance does.
    """
    lines = []
    for name, values in parameters.items():
        settings = " ".join(f"{key}={value:.8g}" for key, value in {**values, **law}.items())
        lines.append(f".model {name} {model_name} {settings}")
    for side in ("p", "n"):
        def net(node):
            return "0" if node is None else f"{side}_{node.replace('.', '_')}"
        for name, x, y, outputs in instances():
            ports = [net(x), net(y)] + [net(output) for output in outputs]
            ports += ["0"] * (COPIES - len(outputs))
            lines.append(f"n{name}_{side} {' '.join(ports)} {name}")
        lines.append(f"vout{side} {net('h')} 0 dc 0")
    return "\n".join(lines) + "\n"
