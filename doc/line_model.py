"""Line model of both biquad sections."""

import argparse
import copy
import json
import math
import re
import shlex
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy import linalg, optimize

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "smidge.limits.toml"
sys.path.insert(0, str(ROOT))

from smidge import measure, reference, spice  # noqa: E402

BAND_HZ = (2.16e6, 4.16e6)
NOISE_TONE_HZ = 3e6
NOISE_TONE_AMPS = 10e-6
SETTLE_S = 5e-6
SECTIONS = {"lo": ("xdut.gp", "xdut.lp"), "hi": ("xdut.lp", "xdut.hp")}
TERMINALS = "dgsb"
CHARGES = {"g": ("cgg", "cgd", "cgs", "cgb"), "d": ("cdg", "cdd", "cds", "cdb"),
           "s": ("csg", "csd", "css", "csb"), "b": ("cbg", "cbd", "cbs", "cbb")}
OVERLAPS = (("g", "s", "cgso"), ("g", "d", "cgdo"), ("g", "b", "cgbo"),
            ("b", "d", "capbd"), ("b", "s", "capbs"))
FIT_DEGREE = 5
TERMS = [(i, total - i) for total in range(FIT_DEGREE + 1) for i in range(total + 1)]
SUPPLY_V = 1.8
MAX_NEWTON = 40
TWINS = (("xdut.gp", "xdut.gn"), ("xdut.lp", "xdut.ln"), ("xdut.hp", "xdut.hn"))


# Device stamps

def small_signal(op):
    """Conductance and capacitance matrices of one MOS over its d, g, s, b terminals."""
    conductance = np.zeros((4, 4))
    d, g, s, b = range(4)
    for column, name in ((g, "gm"), (d, "gds"), (b, "gmbs")):
        conductance[d, column] += op[name]
        conductance[d, s] -= op[name]
        conductance[s, column] -= op[name]
        conductance[s, s] += op[name]
    for first, second, name in ((b, d, "gbd"), (b, s, "gbs")):
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            conductance[row, column] += sign * op[name]
    capacitance = np.zeros((4, 4))
    for row, names in CHARGES.items():
        for column, name in zip("gdsb", names):
            capacitance[TERMINALS.index(row), TERMINALS.index(column)] = op[name]
    for first, second, name in OVERLAPS:
        i, j = TERMINALS.index(first), TERMINALS.index(second)
        capacitance[i, i] += op[name]
        capacitance[j, j] += op[name]
        capacitance[i, j] -= op[name]
        capacitance[j, i] -= op[name]

    # source and drain resistors outside the intrinsic device
    resistance = np.diag([op["rsh"] * op["nrd"], 0.0, op["rsh"] * op["nrs"], 0.0])
    left = np.linalg.inv(np.eye(4) + conductance @ resistance)
    right = np.linalg.inv(np.eye(4) + resistance @ conductance)
    return left @ conductance, left @ capacitance @ right


def taylor(sweep, column):
    """Second- and third-order coefficients of the drain current in the control and drain voltages.

    A fifth-order fit over the sweep keeps its higher terms out of the ones used.
    """
    control, drain, current = sweep[:, 1], sweep[:, 2], sweep[:, 3 + column]
    scale = np.max(np.abs(control))
    basis = np.column_stack([(control / scale) ** i * (drain / scale) ** j for i, j in TERMS])
    solution, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return {(i, j): solution[k] / scale ** (i + j) for k, (i, j) in enumerate(TERMS) if 2 <= i + j <= 3}


def bilinear(poly, x, y):
    """Second-order current of one device for control and drain phasors x and y."""
    return (poly[2, 0] * x[0] * y[0] + poly[1, 1] * (x[0] * y[1] + x[1] * y[0]) / 2
            + poly[0, 2] * x[1] * y[1])


def trilinear(poly, x, y, z):
    """Third-order current of one device, symmetric in its three phasors."""
    return (poly[3, 0] * x[0] * y[0] * z[0]
            + poly[2, 1] * (x[0] * y[0] * z[1] + x[0] * y[1] * z[0] + x[1] * y[0] * z[0]) / 3
            + poly[1, 2] * (x[0] * y[1] * z[1] + x[1] * y[0] * z[1] + x[1] * y[1] * z[0]) / 3
            + poly[0, 3] * x[1] * y[1] * z[1])


# The circuit

class Circuit:
    """The positive half of both sections with the blocks around them."""

    def __init__(self, data):
        sweep = spice.read_wrdata(data["sweep"])
        self.nodes = list(data["nodes"])
        self.input = "xdut.gp"
        self.output = "xdut.hp"
        self.devices = []
        self.units = {}
        for device in data["devices"]:
            conductance, capacitance = small_signal(device["op"])
            pair = device["path"].rsplit(".", 1)[0]
            self.units[pair] = round(device["units"])
            noise = device["noise"]
            self.devices.append({
                "pair": pair, "model": device["model"], "nets": list(device["nets"]),
                "g": conductance, "c": capacitance, "read_units": device["units"],
                "poly": taylor(sweep, device["sweep_column"]),
                "noise": (np.array(noise["freq"]), np.array(noise["density"]) ** 2),
                "current": abs(device["op"]["id"]), "fingers": device.get("fingers", 1), "extra": 1.0})
        # a MIM written as unit instances (xc0 to xc3) is one capacitor here
        self.capacitors = {}
        for cap in data["capacitors"]:
            name = re.sub(r"\d$", "", cap["path"]) if cap.get("mim", cap["vector"].endswith(".c1[capacitance]")) \
                else cap["path"]
            entry = self.capacitors.setdefault(name, {"nets": list(cap["nets"]), "farads": 0.0})
            if entry["nets"] != list(cap["nets"]):
                raise ValueError(f"{cap['path']}: a unit of {name} on other nets")
            entry["farads"] += cap["farads"]
        self.boundary = {}
        for mode, path in zip(("dm", "cm"), data["boundary"]):
            table = spice.read_wrdata(path)
            self.boundary[mode] = {"freq": table[:, 0].real, "xdut.gp": table[:, 1], "xdut.hp": table[:, 2]}
            if mode == "dm":
                self.load = table[:, 3]

    def factor(self, device):
        """Weight of a device's own figures: a drawn device reads one finger of its pair."""
        return self.units[device["pair"]] / device["read_units"] * device["fingers"] * device["extra"]

    def core_amps(self):
        """Supply current of the core, both halves, from each pair's nfet."""
        return 2 * sum(self.factor(device) * device["current"] for device in self.devices
                       if "nfet" in device["model"])

    def index(self, net):
        return self.nodes.index(net) if net in self.nodes else None

    def twin(self, net):
        """The node whose negative-half twin net is, or None."""
        for positive, negative in TWINS:
            if net == negative:
                return self.index(positive)
        return self.index(net.replace(".xn.", ".xp.")) if ".xn." in net else None

    def matrices(self):
        """Node conductance and capacitance matrices, and the capacitance that crosses to the other half.

        The last is added in the differential mode, where the twin swings the other way, and taken
        away in the common mode.
        """
        size = len(self.nodes)
        conductance, capacitance, crossing = np.zeros((size, size)), np.zeros((size, size)), np.zeros((size, size))
        for device in self.devices:
            factor = self.factor(device)
            places = [self.index(net) for net in device["nets"]]
            for row, i in enumerate(places):
                for column, j in enumerate(places):
                    if i is not None and j is not None:
                        conductance[i, j] += factor * device["g"][row, column]
                        capacitance[i, j] += factor * device["c"][row, column]
        for cap in self.capacitors.values():
            places = [self.index(net) for net in cap["nets"]]
            for i in places:
                if i is not None:
                    capacitance[i, i] += cap["farads"]
            if None not in places:
                capacitance[places[0], places[1]] -= cap["farads"]
                capacitance[places[1], places[0]] -= cap["farads"]
                continue
            twins = [self.twin(net) for net in cap["nets"]]
            for own, other in ((places[0], twins[1]), (places[1], twins[0])):
                if own is not None and other is not None:
                    crossing[own, other] += cap["farads"]
        return conductance, capacitance, crossing

    def boundary_at(self, mode, net, freq):
        """Admittance of a block around the sections, or the load's volts per volt, at freq."""
        table = self.boundary[mode]
        values = self.load if net == "load" else table[net]
        log_freq = np.log(table["freq"])
        return (np.interp(np.log(freq), log_freq, values.real)
                + 1j * np.interp(np.log(freq), log_freq, values.imag))

    def admittance(self, freq, mode="dm", matrices=None):
        """Node admittance matrix at freq (a negative one gives the conjugate)."""
        conductance, capacitance, crossing = matrices or self.matrices()
        capacitance = capacitance + (crossing if mode == "dm" else -crossing)
        matrix = conductance + 2j * np.pi * abs(freq) * capacitance
        for net in ("xdut.gp", "xdut.hp"):
            matrix[self.index(net), self.index(net)] += self.boundary_at(mode, net, abs(freq))
        return matrix if freq >= 0 else matrix.conj()

    def response(self, freqs, matrices=None):
        """Node voltages per ampere into the input, one row a frequency."""
        matrices = matrices or self.matrices()
        drive = np.zeros(len(self.nodes))
        drive[self.index(self.input)] = 1.0
        return np.array([np.linalg.solve(self.admittance(freq, matrices=matrices), drive) for freq in freqs])

    def chain_load(self, freqs):
        """Differential load voltage per differential ampere into the input."""
        volts = self.response(freqs)[:, self.index(self.output)]
        return volts * self.boundary_at("dm", "load", np.asarray(freqs))

    def chain_gain(self, freqs):
        """Current into the output stage per ampere into the input."""
        volts = self.response(freqs)[:, self.index(self.output)]
        return volts * self.boundary_at("dm", self.output, np.asarray(freqs))

    # Sections

    def section_poles(self, section):
        """f0 and Q of the section's dominant pole pair, from its own nodes at 3 MHz."""
        matrix = self.admittance(3e6)
        nets = [net for net in self.nodes if net.startswith(f"xdut.x{section}.xp.")]
        if SECTIONS[section][0] in self.nodes:
            nets.append(SECTIONS[section][0])
        places = [self.index(net) for net in nets]
        block = matrix[np.ix_(places, places)]
        roots = linalg.eigvals(-block.real, block.imag / (2 * np.pi * 3e6))
        roots = roots[np.isfinite(roots) & (np.abs(roots) < 2 * np.pi * 10e6)]
        pair = roots[np.argmax(np.abs(roots.imag))]
        return abs(pair) / (2 * np.pi), abs(pair) / (-2 * pair.real)

    def hold_transfer(self, targets, iterations=MAX_NEWTON):
        """Refit C1 and C2 of each section so that its f0 and Q meet the targets."""
        for section, target in zip(SECTIONS, targets):
            names = [f"xdut.x{section}.xp.xd{stage}.xc" for stage in (1, 2)]
            start = np.log([self.capacitors[name]["farads"] for name in names])

            def error(logs):
                for name, log_farads in zip(names, logs):
                    self.capacitors[name]["farads"] = math.exp(log_farads)
                f0, q = self.section_poles(section)
                return [math.log(f0 / target["f0_hz"]), math.log(q / target["q"])]

            # the b copy takes up what C1 and C2 alone can't reach
            b_copy = f"xdut.x{section}.xp.xob"
            first_units = round(self.units[b_copy])
            for units in sorted(range(1, 3 * first_units + 1), key=lambda units: abs(units - first_units)):
                self.units[b_copy] = units
                solution, _, status, _ = optimize.fsolve(error, start, full_output=True, maxfev=iterations)
                left = error(solution)
                if status == 1 and max(abs(value) for value in left) < 1e-4:
                    break
            else:
                raise ValueError(f"biquad_{section}: f0 and Q not held, {left}")

    def section_shape(self, section, volts):
        """Output copy current of a section per ampere into the chain, from its Y1 and Y2 voltages."""
        return sum(self.units[pair(section, f"xow{stage}")] * volts[:, self.index(pair(section, f"y{stage}"))]
                   for stage in (1, 2))

    def hold_gains(self, peaks, sections=tuple(SECTIONS)):
        """Scale the output copies of the sections given, in whole units, to the peaks given.

        The Y2 copy keeps half the Y1 copy's units, which cancels D2's pole in the output.
        """
        for section in sections:
            factor = peaks[section] / np.abs(self.section_shape(section, self.response(SWEEP_HZ))).max()
            first, second = (pair(section, f"xow{stage}") for stage in (1, 2))
            self.units[first] = max(2, round(self.units[first] * factor))
            self.units[second] = max(1, round(self.units[first] / 2))

    # Noise

    def noise(self, freqs, outside_v2=0.0):
        """Rms noise at the load over the band, with each pair's power at the load."""
        matrices = self.matrices()
        out = self.index(self.output)
        power = {pair: np.zeros(len(freqs)) for pair in self.units}
        for k, freq in enumerate(freqs):
            impedance = np.linalg.inv(self.admittance(freq, matrices=matrices))
            gain = abs(self.boundary_at("dm", "load", freq)) ** 2
            for device in self.devices:
                drain = self.index(device["nets"][0])
                density = np.interp(freq, *device["noise"])

                # both halves, each adding its own power at the load
                power[device["pair"]][k] += 2 * gain * abs(impedance[out, drain]) ** 2 * density * self.factor(device)
        totals = {pair: float(np.trapezoid(values, freqs)) for pair, values in power.items()}
        return math.sqrt(sum(totals.values()) + outside_v2), totals

    def dynamic_range(self, outside_v2):
        rms, totals = self.noise(np.linspace(*BAND_HZ, 101), outside_v2)
        signal = NOISE_TONE_AMPS * abs(self.chain_load([NOISE_TONE_HZ])[0])
        return measure.dynamic_range_db(signal, rms), rms, totals

    # Distortion

    def im3(self, tones_hz, amps):
        """Third-order products at 2 f1 - f2 and 2 f2 - f1 at every node and the load, in dBc of the weaker tone."""
        matrices = self.matrices()
        cache = {}

        def first(freq):
            if freq not in cache:
                drive = np.zeros(len(self.nodes))
                drive[self.index(self.input)] = 1.0
                cache[freq] = np.linalg.solve(self.admittance(freq, matrices=matrices), drive)
            return cache[freq]

        def phasor(volts, device):
            control = device["nets"][1] if "nfet" in device["model"] else device["nets"][3]
            return volts[self.index(control)], volts[self.index(device["nets"][0])]

        def currents(term):
            drive = np.zeros(len(self.nodes), complex)
            for device in self.devices:
                drive[self.index(device["nets"][0])] -= self.factor(device) * term(device)
            return drive

        # even orders are common mode, so they see the blocks' common-mode admittance
        def second(fa, fb):
            va, vb = first(fa), first(fb)
            drive = currents(lambda device: bilinear(device["poly"], phasor(va, device), phasor(vb, device)))
            return np.linalg.solve(self.admittance(fa + fb, "cm", matrices), drive)

        def third(fa, fb, fc):
            va, vb, vc = first(fa), first(fb), first(fc)
            ab, ac, bc = second(fa, fb), second(fa, fc), second(fb, fc)

            def term(device):
                poly = device["poly"]
                pa, pb, pc = (phasor(v, device) for v in (va, vb, vc))
                return (trilinear(poly, pa, pb, pc) + 2 / 3 * (
                    bilinear(poly, pa, phasor(bc, device)) + bilinear(poly, pb, phasor(ac, device))
                    + bilinear(poly, pc, phasor(ab, device))))
            return np.linalg.solve(self.admittance(fa + fb + fc, matrices=matrices), currents(term))

        low, high = tones_hz
        products = [(2 * low - high, third(low, low, -high)), (2 * high - low, third(high, high, -low))]
        weaker = np.minimum(abs(first(low)), abs(first(high)))
        result = {net: [20 * math.log10(0.75 * amps ** 2 * abs(volts[index]) / weaker[index])
                        for _, volts in products] for index, net in enumerate(self.nodes)}
        out = self.index(self.output)
        weaker_load = min(abs(self.boundary_at("dm", "load", freq) * first(freq)[out]) for freq in tones_hz)
        result["load"] = [20 * math.log10(0.75 * amps ** 2 * abs(self.boundary_at("dm", "load", freq) * volts[out])
                                          / weaker_load) for freq, volts in products]
        return result


# Ideas

def pair(section, name):
    return f"xdut.x{section}.xp.{name}"


def isolate_drain(circuit, name, models):
    """Hold the drains of a pair's devices still, as a cascode would."""
    for device in circuit.devices:
        if device["pair"] == name and any(model in device["model"] for model in models):
            device["poly"] = {key: 0.0 if key[1] else value for key, value in device["poly"].items()}
            device["g"] = device["g"].copy()
            device["g"][:, 0] = 0.0


def cascode_nfet(circuit):
    for section in SECTIONS:
        isolate_drain(circuit, pair(section, "xo12"), ["nfet"])


def cascode_both(circuit):
    for section in SECTIONS:
        isolate_drain(circuit, pair(section, "xo12"), ["nfet", "pfet"])


def wider_x2(circuit):
    for section in SECTIONS:
        circuit.units[pair(section, "xd2.xx")] = 6


def move_input(circuit, section, role):
    """Connect the section's input port to another node, so that its X1 becomes an inner node."""
    port = SECTIONS[section][0]
    inner, target = pair(section, "x1"), pair(section, role)
    rename = {port: inner, target: port}
    for device in circuit.devices:
        if device["pair"].startswith(pair(section, "")):
            device["nets"] = [rename.get(net, net) for net in device["nets"]]
    for path, cap in circuit.capacitors.items():
        if path.startswith(pair(section, "")):
            cap["nets"] = [rename.get(net, net) for net in cap["nets"]]
    circuit.nodes[circuit.nodes.index(target)] = inner


def fit_outputs(circuit, section, largest=16):
    """Output copy units whose sum of Y1 and Y2 copies best keeps the refitted design's shape."""
    volts = circuit.response(SWEEP_HZ)
    y1, y2 = (volts[:, circuit.index(pair(section, node))] for node in ("y1", "y2"))
    best = None
    for ow1 in range(largest + 1):
        for ow2 in range(largest + 1):
            if ow1 + ow2 == 0:
                continue
            ratio = np.abs((ow1 * y1 + ow2 * y2) / circuit.built_shape[section])
            spread = float(np.max(np.abs(np.log(ratio / np.median(ratio)))))
            if best is None or spread < best[0] - 1e-9:
                best = (spread, ow1, ow2)
    circuit.units[pair(section, "xow1")], circuit.units[pair(section, "xow2")] = best[1:]


def input_at_z(circuit):
    for section in SECTIONS:
        move_input(circuit, section, "z")
    for section, ow1, ow2 in (("lo", 3, 2), ("hi", 2, 1)):
        circuit.units[pair(section, "xow1")], circuit.units[pair(section, "xow2")] = ow1, ow2


def input_at_z_held(circuit):
    """Input at Z, with biquad_lo's Y1 copy one unit smaller than line-try1's."""
    input_at_z(circuit)
    circuit.units[pair("lo", "xow1")], circuit.units[pair("lo", "xow2")] = 3, 2
    circuit.units[pair("hi", "xow1")], circuit.units[pair("hi", "xow2")] = 3, 2
    circuit.held_sections = ()


def input_at_z_lo(circuit):
    move_input(circuit, "lo", "z")
    circuit.units[pair("lo", "xow1")], circuit.units[pair("lo", "xow2")] = 3, 2


def input_at_x2(circuit):
    for section in SECTIONS:
        move_input(circuit, section, "x2")
        circuit.hold_transfer(reference.sections())
        fit_outputs(circuit, section)


def transconductor_dc(circuit):
    """Sink the transconductor's 16 uA in lo X1's nfet, in place of its nfet tails."""
    for device in circuit.devices:
        if device["pair"] == pair("lo", "xd1.xx") and "nfet" in device["model"]:
            device["extra"] = (3 + 8) / 3
    # the X1 nfet's new 32 uA comes from the transconductor, and its nfet tails' 32 uA goes
    circuit.saved_amps = 2 * 32e-6


def level_to_hi(circuit):
    for name, units in (("xow1", 12), ("xow2", 6)):
        circuit.units[pair("lo", name)] = units
    circuit.held_sections = ("hi",)


def scale_core(scale):
    """Each section as scale copies of itself, its pairs and every capacitor inside it, which keeps the transfer."""
    def change(circuit):
        for device in circuit.devices:
            device["extra"] *= scale
        for name, cap in circuit.capacitors.items():
            if name.startswith(tuple(f"xdut.x{section}." for section in SECTIONS)):
                cap["farads"] *= scale
        circuit.scale = scale
        circuit.held_sections = ()
    return change


def c_product_in_z(circuit):
    for section in SECTIONS:
        for name, units in (("xo12", 7), ("xzo", 15), ("xob", 3)):
            circuit.units[pair(section, name)] = units


SWEEP_HZ = np.linspace(1e6, 8e6, 141)
IDEAS = [
    ("as built, refitted", None),
    ("nfet cascode on the copies into X2", cascode_nfet),
    ("copies into X2 isolated from X2", cascode_both),
    ("X2 pair of 6 units", wider_x2),
    ("input at Z of both sections", input_at_z),
    ("input at Z of both sections, lo Y1 copy at 3 units", input_at_z_held),
    ("input at Z of biquad_lo", input_at_z_lo),
    ("input at X2 of both sections", input_at_x2),
    ("transconductor DC in lo X1", transconductor_dc),
    ("twice the level into biquad_hi", level_to_hi),
    ("half the copy into X2, twice the Z gain", c_product_in_z),
    ("core times 1.5", scale_core(1.5)),
    ("core times 2", scale_core(2)),
    ("core times 3", scale_core(3)),
    ("core times 10", scale_core(10)),
    ("core times 20", scale_core(20)),
]
REASONS = {
    "as built, refitted": "the reference for the rows below, the design that the line bench read with C1 and C2 "
    "refitted to the reference's f0 and Q.",
    "nfet cascode on the copies into X2": "takes the X2 swing off the nfets of the 13-unit copy, while the pfet, "
    "which loses its margin at the X2 peaks, still sees it.",
    "copies into X2 isolated from X2": "a bound for any cascode on that copy, with both devices' drains held still. "
    "The pfet's loss of margin at the peaks is a strong nonlinearity that shows in the excess over third order, "
    "which is carried here as the design's own, so a transistor run is the only judge of it. A pfet cascode has "
    "no room under VL.",
    "X2 pair of 6 units": "halves the X2 impedance, but D2 needs a larger C2 to hold its transfer.",
    "input at Z of both sections": "the Z mirror's gain of 2 now acts on the input, so the loops carry twice the "
    "signal against the same sources and the output copies are about halved. It moves the point along a line of "
    "level, which DR + 0.23 abs(IM3) rewards.",
    "input at Z of both sections, lo Y1 copy at 3 units": "the same with biquad_lo's Y1 copy at 3 units and every "
    "copy left as set, which lowers the chain gain. line-try1 and line-try2 ran these two on transistors on the "
    "first cut.",
    "input at Z of biquad_lo": "raises the level in biquad_lo alone, while much of the noise still comes from "
    "biquad_hi.",
    "input at X2 of both sections": "the output must then be taken mostly from the Y2 copies to keep a bandpass "
    "numerator (the best whole units up to 16 before the gain is held), and their noise costs most of the DR.",
    "transconductor DC in lo X1": "the 16 uA in lo X1's nfet lowers X1's impedance, so C1 grows and the b copy "
    "with it to hold Q. The transconductor's loss of its nfet pair, which carries half its signal, is not in the "
    "model.",
    "twice the level into biquad_hi": "moves level from biquad_lo into biquad_hi, whose product at 3.6 MHz leads.",
    "half the copy into X2, twice the Z gain": "X2 swings half as far, but the Z mirror carries twice the feedback "
    "and its noise.",
    "core times 1.5": "each section as that many copies of itself, and the same for the rows below, with the "
    "wires between the blocks and the blocks around the sections left as they are. Their IM3 is the third-order "
    "product alone, because the excess over third order shrinks with the swing. The scale bench runs this on the "
    "transistors at 2 and 3 times.",
}


def both_limits():
    """DR + 0.5 abs(IM3) that the locked IM3 and DR rows need together."""
    specs = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    return level_free(specs["dynamic_range"]["min"], specs["im3"]["max"])


def level_free(dr, im3):
    """DR + 0.5 abs(IM3), which a change of signal level at a fixed power leaves in place."""
    return dr + 0.5 * abs(im3)


def bench_shares(log, owners):
    """The noise bench's output power by pair, with each finger of a drawn block given back to its pair.

    spice.noise_shares groups a device by the path above it, which is the whole block once the block
    is extracted flat, so those totals are read again here one finger at a time.
    """
    power, _ = spice.noise_shares(log)
    regrouped = defaultdict(float)
    for name, value in re.findall(r"^onoise_total\.m\.(\S+)\.msky130_fd_pr__\w+\s*=\s*(\S+)$", log, re.M):
        if name in owners:
            regrouped[owners[name]] += float(value) ** 2
    for block in sorted({".".join(name.split(".")[:2]) for name in owners}):
        found = sum(value for pair, value in regrouped.items() if pair.startswith(block + "."))
        whole = power.pop(block, 0.0)
        if not math.isclose(found, whole, rel_tol=1e-6):
            raise SystemExit(f"{block}: its fingers' noise sums to {found:.4g} V2, the block's to {whole:.4g} V2")
    return {**power, **regrouped}


def figure(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise SystemExit(f"no {name} in the bench output")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("line", type=Path, help="out folder of the line bench")
    parser.add_argument("--noise", type=Path, required=True, help="out folder of the noise bench")
    parser.add_argument("--twotone", type=Path, required=True, help="out folder of the twotone bench")
    parser.add_argument("--power", type=Path, required=True, help="out folder of the power bench")
    parser.add_argument("--response", type=Path, help="out folder of the response bench of the design as built")
    parser.add_argument("--trial", nargs=6, action="append", metavar=("IDEA", "BRANCH", "TWOTONE", "NOISE", "POWER", "RESPONSE"),
                        help="an idea built on a branch, with the out folders of its bench runs")
    parser.add_argument("--write", type=Path, help="results file to write")
    parser.add_argument("--corner", default="typical", help="the corner of the runs to read")
    parser.add_argument("--scale", type=Path, help="out folder of the scale bench")
    parser.add_argument("--stamp", default="", help="date and commit of the runs, for the results file")
    arguments = parser.parse_args()
    report = []

    def say(line=""):
        print(line, flush=True)
        report.append(line)

    def folder(root, bench):
        found = root / "spec" / bench / arguments.corner
        if not found.is_dir():
            raise SystemExit(f"no {bench} run at {arguments.corner} in {root}")
        return found

    data = json.loads((folder(arguments.line, "line") / "line.json").read_text())
    circuit = Circuit(data)
    print(f"read {len(circuit.devices)} devices at {data['corner']}, code {data['code']}", flush=True)

    # check the AC response
    table = spice.read_wrdata(data["ac"])
    freqs = table[:, 0].real
    volts = circuit.response(freqs) * 0.5
    band = (freqs >= BAND_HZ[0]) & (freqs <= BAND_HZ[1])
    say("## The model")
    say()
    say("The model is the nodal network of one half of both sections, built from each device's conductances and "
        "capacitances at the filter's operating point (with its source and drain resistors), the MIMs, and the "
        "transconductor's and output stage's own admittances from an AC run of those blocks. Noise is each "
        "device's drain current noise from a run of the device alone at its own bias. Distortion is a "
        "third-order Volterra calculation from each device's drain current as a polynomial of its gate or well "
        "voltage and its drain voltage, fitted to a DC sweep of the device alone, with the even orders solved "
        "in the common mode.")
    say()
    say("## AC against the transistors")
    say()
    say(f"Current injected at X1 of biquad_lo, ngspice AC at {data['corner']}, code {data['code']}.")
    say()
    say("| node | largest error, 2.16 to 4.16 MHz | largest error, 1 to 8 MHz |")
    say("|---|---|---|")
    for index, net in enumerate(circuit.nodes):
        error = np.abs(volts[:, index] / table[:, 2 + index] - 1)
        say(f"| {net.replace('xdut.', '')} | {100 * error[band].max():.3f} % | {100 * error.max():.3f} % |")
    load = np.abs(circuit.chain_load(freqs) / table[:, 1] - 1)
    say(f"| load | {100 * load[band].max():.3f} % | {100 * load.max():.3f} % |")
    say()
    for section in SECTIONS:
        f0, q = circuit.section_poles(section)
        say(f"biquad_{section} as built: f0 {f0 / 1e6:.4f} MHz, Q {q:.3f}.")

    # check the noise
    noise_folder = folder(arguments.noise, "noise")
    noise_log = next(path for path in sorted(noise_folder.glob("run*/run.log")) if "onoise_total" in path.read_text())
    bench_power = bench_shares(noise_log.read_text(), data.get("owners", {}))
    bench_total = sum(bench_power.values())
    outside = sum(value for owner, value in bench_power.items() if not owner.startswith(("xdut.xlo", "xdut.xhi")))
    dr, rms, totals = circuit.dynamic_range(outside)
    bench_text = (noise_folder / "command.log").read_text()
    dr_built = figure(bench_text, "dr_db")
    say()
    say("## Noise against the noise bench")
    say()
    say(f"The model gives {rms * 1e6:.1f} uV rms and {dr:.2f} dB, the noise bench {figure(bench_text, 'noise_uv'):.1f} uV "
        f"and {figure(bench_text, 'dr_db'):.2f} dB. The blocks outside the sections give "
        f"{100 * outside / bench_total:.1f} % of the power and are taken from the bench.")
    say()
    say("| pair | model share | bench share |")
    say("|---|---|---|")
    model_total = sum(totals.values()) + outside
    for name in sorted(totals, key=lambda name: -totals[name]):
        bench_pair = bench_power.get(name, 0) + bench_power.get(name.replace(".xp.", ".xn."), 0)
        say(f"| {name.replace('xdut.', '').replace('.xp', '')} | {100 * totals[name] / model_total:.2f} % | "
            f"{100 * bench_pair / bench_total:.2f} % |")

    # check the products
    tones, amps = data["tones_hz"], data["tone_amps"] / 2
    say()
    say("## Third-order products against the transistors")
    offsets = None
    for scale, path in sorted(data["tran"].items(), key=lambda item: -float(item[0])):
        record = spice.read_wrdata(path)
        products = circuit.im3(tones, amps * float(scale))
        say()
        say(f"Two tones of {float(scale) * data['tone_amps'] * 1e6:g} uA peak injected at X1 of biquad_lo "
            "(line bench transient), products at 2.4 and 3.6 MHz in dBc:")
        say()
        say("| node | transistors, 2.4 | model, 2.4 | transistors, 3.6 | model, 3.6 |")
        say("|---|---|---|---|---|")
        for column, net in enumerate(["load"] + circuit.nodes):
            measured = measure.im3_products(record[:, 0], record[:, 1 + column], *tones, t_start=SETTLE_S)
            say(f"| {net.replace('xdut.', '')} | {measured[0]:.2f} | {products[net][0]:.2f} | "
                f"{measured[1]:.2f} | {products[net][1]:.2f} |")
            if net == "load" and offsets is None:
                offsets = [measured[k] - products[net][k] for k in range(2)]
    twotone_text = (folder(arguments.twotone, "twotone") / "command.log").read_text()
    im3_built = figure(twotone_text, "im3_dbc")
    say()
    say(f"The twotone bench, driven through the transconductor, gives {figure(twotone_text, 'im3_dbc'):.2f} dBc at "
        f"the load, {figure(twotone_text, 'im3_lower_node_dbc'):.2f} at biquad_lo's output and "
        f"{figure(twotone_text, 'im3_upper_node_dbc'):.2f} at biquad_hi's. At 5 uA the ideas below carry the "
        f"design's own excess over the third-order model at the load, {offsets[0]:+.2f} dB at 2.4 MHz and "
        f"{offsets[1]:+.2f} dB at 3.6 MHz.")

    # judge the ideas
    power_text = (folder(arguments.power, "power") / "command.log").read_text()
    built_mw = figure(power_text, "supply_mw")
    targets = reference.sections()
    built_amps = circuit.core_amps()
    baseline = copy.deepcopy(circuit)
    baseline.hold_transfer(targets)
    volts = baseline.response(SWEEP_HZ)
    built_shape = {section: baseline.section_shape(section, volts) for section in SECTIONS}
    built_peaks = {section: np.abs(shape).max() for section, shape in built_shape.items()}
    say()
    say("## Ideas")
    say()
    say("Each idea is applied to the model, and C1 and C2 of both sections are refitted to the reference's f0 and Q. "
        "IM3 is the third-order model at 5 uA tones with the offsets above. Power is the power bench's "
        f"{built_mw:.3f} mW moved by the change in core current. The change is that of DR + 0.5 abs(IM3), which "
        "a change of level alone leaves in place.")
    say()
    say("| idea | power | DR | IM3 | DR + 0.23 abs(IM3) | DR + 0.5 abs(IM3) | change | chain peak | units changed |")
    say("|---|---|---|---|---|---|---|---|---|")
    built_merit = None
    capacitors = []
    predictions = {}
    for name, change in IDEAS:
        print(f"judging: {name}", file=sys.stderr, flush=True)
        candidate = copy.deepcopy(circuit)
        candidate.built_shape = built_shape
        if change:
            change(candidate)
        candidate.hold_transfer(targets)
        if change:
            candidate.hold_gains(built_peaks, getattr(candidate, "held_sections", tuple(SECTIONS)))
        dr, _, _ = candidate.dynamic_range(outside)
        products = candidate.im3(tones, amps)["load"]
        if hasattr(candidate, "scale"):
            im3 = max(products)
        else:
            im3 = max(value + offset for value, offset in zip(products, offsets))
        mw = built_mw + SUPPLY_V * (candidate.core_amps() - built_amps - getattr(candidate, "saved_amps", 0)) * 1e3
        peak = 20 * math.log10(np.abs(candidate.chain_gain(SWEEP_HZ)).max())
        merit = level_free(dr, im3)
        built_merit = merit if built_merit is None else built_merit
        moved = [f"{key.split('.')[1][1:]} {'.'.join(key.split('.')[3:])} {circuit.units[key]:g} to {units:g}"
                 for key, units in candidate.units.items() if units != circuit.units[key]]
        if hasattr(candidate, "scale"):
            moved = [f"every pair and MIM times {candidate.scale:g}"]
        capacitors.append((name, [candidate.capacitors[f"xdut.x{section}.xp.xd{stage}.xc"]["farads"]
                                  for section in SECTIONS for stage in (1, 2)]))
        say(f"| {name} | {mw:.3f} mW | {dr:.2f} dB | {im3:.2f} dBc | {dr + 0.23 * abs(im3):.2f} dB | {merit:.2f} dB | "
            f"{merit - built_merit:+.2f} dB | {peak:+.2f} dB | {', '.join(moved) or 'none'} |")
        predictions[name] = (mw, dr, im3, merit, getattr(candidate, "scale", None))
    say()
    say("The refitted MIMs of each idea, in pF:")
    say()
    say("| idea | lo C1 | lo C2 | hi C1 | hi C2 |")
    say("|---|---|---|---|---|")
    for name, values in capacitors:
        say(f"| {name} | " + " | ".join(f"{value * 1e12:.3f}" for value in values) + " |")

    # the slope of the scaling rows, a decade of core current
    scaled = sorted((scale, dr, im3, merit, mw) for mw, dr, im3, merit, scale in predictions.values() if scale)
    decades = np.log10([row[0] for row in scaled])
    slopes = [np.polyfit(decades, [row[column] for row in scaled], 1)[0] for column in (1, 2)]
    needed = both_limits()
    merits = [row[3] for row in scaled]
    say()
    say(f"From {scaled[0][0]:g} to {scaled[-1][0]:g} times the core, DR moves by {slopes[0]:+.1f} dB and IM3 by "
        f"{slopes[1]:+.1f} dB a decade of core current in the model, so DR + 0.5 abs(IM3) gains "
        f"{slopes[0] - 0.5 * slopes[1]:.1f} dB a decade.")
    if merits[0] <= needed <= merits[-1]:
        factor = 10 ** float(np.interp(needed, merits, decades))
        mw = float(np.interp(needed, merits, [row[4] for row in scaled]))
        say(f"It reaches the {needed:.0f} dB that both limits need at about {factor:.1f} times the core current and "
            f"{mw:.1f} mW.")
    if arguments.scale:
        scale_text = (folder(arguments.scale, "scale") / "command.log").read_text()
        say()
        say("The scale bench on the transistors, against the same rows:")
        say()
        say("| core | transistors DR | model DR | transistors IM3 | model IM3 | transistors DR + 0.5 abs(IM3) "
            "| model DR + 0.5 abs(IM3) |")
        say("|---|---|---|---|---|---|---|")
        for scale, dr, im3, merit, _ in scaled:
            if not re.search(rf"^dr_db_k{scale:g}\s*=", scale_text, re.M):
                continue
            bench_dr, bench_im3 = figure(scale_text, f"dr_db_k{scale:g}"), figure(scale_text, f"im3_dbc_k{scale:g}")
            say(f"| times {scale:g} | {bench_dr:.2f} dB | {dr:.2f} dB | {bench_im3:.2f} dBc | {im3:.2f} dBc | "
                f"{level_free(bench_dr, bench_im3):.2f} dB | {merit:.2f} dB |")
    say()
    say("DR + 0.23 abs(IM3) rewards the signal level in the loops. A level L dB higher at a fixed power moves DR by L "
        "and IM3 by 2L, so it raises that figure by 0.54 dB a dB, while DR + 0.5 abs(IM3) stays in place. Every row "
        "must still be read with its chain peak, because the level also moves the chain gain.")
    say()
    for name, _ in IDEAS:
        if name in REASONS:
            say(f"- {name}: {REASONS[name]}")

    if arguments.trial:
        say()
        say("## Trials on transistors")
        say()
        say("| trial | power | DR | IM3 | DR + 0.23 abs(IM3) | DR + 0.5 abs(IM3) | change | centre | ripple | band ripple "
            "| gain at 3 MHz |")
        say("|---|---|---|---|---|---|---|---|---|---|---|")
        built = level_free(dr_built, im3_built)
        response = (folder(arguments.response, "response") / "command.log").read_text()
        code = figure(response, "trim_code")
        centre = float(re.search(rf"code {code:.0f} gives (\S+) MHz", response).group(1))
        say(f"| as built, transistors | {built_mw:.3f} mW | {dr_built:.2f} dB | {im3_built:.2f} dBc | "
            f"{dr_built + 0.23 * abs(im3_built):.2f} dB | {built:.2f} dB | | {centre:.4f} MHz | "
            f"{figure(response, 'ripple_db'):.2f} dB | {figure(response, 'band_ripple_db'):.2f} dB "
            f"| {figure(response, 'gain_db'):+.2f} dB |")
    for idea, branch, *folders in arguments.trial or []:
        texts = [(folder(Path(root), bench) / log).read_text() for root, bench, log in
                 zip(folders, ("twotone", "noise", "power", "response"), ("command.log", "command.log", "command.log",
                                                                        "command.log"))]
        im3, dr, mw = figure(texts[0], "im3_dbc"), figure(texts[1], "dr_db"), figure(texts[2], "supply_mw")
        code = figure(texts[3], "trim_code")
        centre = float(re.search(rf"code {code:.0f} gives (\S+) MHz", texts[3]).group(1))
        model = predictions[idea]
        say(f"| {branch}, model | {model[0]:.3f} mW | {model[1]:.2f} dB | {model[2]:.2f} dBc | "
            f"{model[1] + 0.23 * abs(model[2]):.2f} dB | {model[3]:.2f} dB | {model[3] - built_merit:+.2f} dB | | | | |")
        say(f"| {branch}, transistors | {mw:.3f} mW | {dr:.2f} dB | {im3:.2f} dBc | {dr + 0.23 * abs(im3):.2f} dB | "
            f"{level_free(dr, im3):.2f} dB | {level_free(dr, im3) - built:+.2f} dB | {centre:.4f} MHz | "
            f"{figure(texts[3], 'ripple_db'):.2f} dB | {figure(texts[3], 'band_ripple_db'):.2f} dB | "
            f"{figure(texts[3], 'gain_db'):+.2f} dB |")
    if arguments.trial:
        say()
        say("Each trial's runs are its twotone, noise, power and response benches at typical "
            f"({'; '.join(', '.join(trial[2:]) for trial in arguments.trial)}). The model's change is against "
            f"its refitted design as built, the transistors' against the design as built ({arguments.response} for "
            "its response). The model carries the design's excess over third order, which grows with the swing, so "
            "its IM3 is optimistic for an idea that raises the swing.")

    if arguments.write:
        run = shlex.join(word for index, word in enumerate(sys.argv)
                         if word != "--write" and sys.argv[index - 1] != "--write")
        drawn = data.get("extracted", [])
        views = (f"with {', '.join(drawn)} extracted and every other block a schematic" if drawn
                 else "on the schematic (each with --schematic)")
        arguments.write.write_text(
            f"Written by `python3 {run}`, from `signoff sim signoff/smidge.toml BENCH --corner {data['corner']} "
            f"-j 2 --out FOLDER` runs {views}{', ' + arguments.stamp if arguments.stamp else ''}.\n\n" + "\n".join(report) + "\n")

if __name__ == "__main__":
    main()
