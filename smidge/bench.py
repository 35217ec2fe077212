"""Chain benches on the filter top level."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from smidge import measure, spice

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "design" / "smidge.sp"

SEARCH_TEMP = 27
SEARCH_VDD = 1.8
TARGET_HZ = 3.0e6
DEFAULT_CODE = 8
CODES = 16
MIXER_OHMS = 1000
MIXER_COMMON = 0.9
AC_SWEEP = "ac dec 100 200k 50Meg"
# the response bench's own sweep, past the stopband window
STOPBAND_SWEEP = "ac dec 100 200k 200Meg"

# ammeters between the transconductor and biquad_lo in the sensed top level
SENSE_NETS = ("sensep", "sensen")
SENSED = "i(v.xdut.vsensep) - i(v.xdut.vsensen)"


class Corner:
    """One corner and sample, as the sign-off run sets it in the environment."""

    def __init__(self, header, netlist, folder, temp, vdd, name="corner", mixer_common=MIXER_COMMON,
                 top=TOP):
        self.header = Path(header).read_text()
        self.netlist = Path(netlist).resolve()
        self.top = Path(top).resolve()
        self.folder = Path(folder)
        self.temp = float(temp)
        self.vdd = float(vdd)
        self.name = name
        self.mixer_common = float(mixer_common)
        self.runs = 0
        if not re.search(r"^\.temp\s", self.header, re.M):
            raise spice.SimulationError(f"{header}: no .temp line in the header")

    @classmethod
    def from_env(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise spice.SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        env = os.environ
        # a row may set the mixer's common mode, which the chain must not depend on
        return cls(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                   env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"], env.get("SIGNOFF_CORNER", "corner"),
                   env.get("SIGNOFF_MIXER_CM", MIXER_COMMON))

    def models(self, temp, vdd):
        """The header with its temperature and supply replaced."""
        text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", self.header, flags=re.M)
        text = re.sub(r"^\.param\s+vdd\s*=.*$", "", text, flags=re.M)
        return text + f"\n.param vdd={vdd:g}\n"

    def wrap(self, title, temp, vdd, body, control):
        """A deck of body and control lines at the corner's models, temperature and supply."""
        return control_deck(title, self.models(temp, vdd), body, control)

    def deck(self, title, code, temp, vdd, stimulus, control, sensed=False):
        top = sensed_top(self.top.read_text(), self.top) if sensed else f".include {self.top}"
        body = "\n".join([f".include {self.netlist}", top, fixture(code, self.mixer_common), stimulus])
        return self.wrap(title, temp, vdd, body, control)

    def net(self, path):
        """The simulator's name of a net given by its schematic path, such as xdut.xhi.xp.z.

        A drawn block comes back from extraction flat, with the path below it
        joined by underscores (xdut.xhi.xp_z), so the name depends on whether
        the block's subcircuit still holds the next instance.
        """
        parts = path.lower().split(".")
        if len(parts) < 4:
            return path
        blocks = {words[0].lower(): words[-1].lower()
                  for words in (line.split() for line in self.top.read_text().splitlines())
                  if words and words[0][0] in "xX"}
        block = blocks.get(parts[1])
        if block is None:
            raise spice.SimulationError(f"{self.top}: no instance {parts[1]} for {path}")
        text = self.netlist.read_text()
        found = re.search(rf"^\.subckt {re.escape(block)}\b.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not found:
            raise spice.SimulationError(f"{self.netlist}: no subcircuit {block} for {path}")
        if re.search(rf"^{re.escape(parts[2])}\s", found.group(0), re.MULTILINE | re.IGNORECASE):
            return path
        return ".".join(parts[:2] + ["_".join(parts[2:])])

    def run_deck(self, deck):
        """Run a deck in the next numbered folder and return the folder and the log."""
        self.runs += 1
        folder = self.folder / f"run{self.runs:02d}"
        return folder, spice.run(deck, folder)

    def run(self, title, code, temp, vdd, stimulus, control, sensed=False):
        return self.run_deck(self.deck(title, code, temp, vdd, stimulus, control, sensed))


def control_deck(title, head, body, control):
    """A deck that runs its control lines on one thread and writes named, full-precision vectors."""
    return "\n".join([
        title,
        head,
        body,
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "option numdgt=10",
        control,
        ".endc",
        ".end",
        ""])


def _instances(lines, block):
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == block:
            found.append(index)
    return found


def sense_link(text, driver, outputs, sink, inputs, nets, label, source="top level"):
    """The top level with sink's inputs fed from driver's outputs through 0 V sources named v + net.

    outputs and inputs are (first word, number of words) of each instance line
    and slices of it, the ports of each end of the link. Anything but one
    instance of each on a single line, with the sink fed from the driver,
    raises SimulationError, so that a changed top level is never sensed in the
    wrong place. label names the driver in that message.
    """
    lines = text.splitlines()
    found = {}
    for block in (driver, sink):
        indices = _instances(lines, block)
        if len(indices) != 1:
            raise spice.SimulationError(
                f"{source}: {len(indices)} instance lines of {block}, expected exactly one")
        index = indices[0]
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise spice.SimulationError(f"{source}: the {block} instance continues on the next line")
        found[block] = index

    # compare the driver's outputs with the sink's inputs
    (driver_words, driver_ports), (sink_words, sink_ports) = outputs, inputs
    driven = lines[found[driver]].split()
    fed = lines[found[sink]].split()
    if len(driven) != driver_words or len(fed) != sink_words:
        raise spice.SimulationError(f"{source}: {driver} or {sink} has an unexpected number of ports")
    driven_nets = [net.lower() for net in driven[driver_ports]]
    fed_nets = [net.lower() for net in fed[sink_ports]]
    if fed_nets != driven_nets:
        raise spice.SimulationError(
            f"{source}: {sink} is not fed from {driver}: its inputs {fed_nets} are not the "
            f"{label}'s outputs {driven_nets}")
    taken = set(re.findall(r"\S+", text.lower()))
    if taken & set(nets):
        raise spice.SimulationError(f"{source}: already uses a net named {' or '.join(nets)}")

    # rewire the sink's inputs through the ammeters
    fed[sink_ports] = nets
    lines[found[sink]] = " ".join(fed)
    ammeters = [f"v{sense} {net} {sense} dc 0" for net, sense in zip(driven_nets, nets)]
    lines[found[sink] + 1:found[sink] + 1] = ammeters
    return "\n".join(lines) + "\n"


def sensed_top(text, source="top level"):
    """The top level with biquad_lo's inputs fed from the transconductor's outputs through 0 V sources.

    The current entering biquad_lo is then SENSED.
    """
    # gm ports vdd vss inp inn outp outn ibias, biquad_lo ports vl vss vgp inp inn outp outn
    return sense_link(text, "gm", (9, slice(5, 7)), "biquad_lo", (9, slice(4, 6)), SENSE_NETS,
                      "transconductor", source)


def trim_levels(code):
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    return ["{vdd}" if code >> bit & 1 else "0" for bit in range(4)]


def fixture(code, mixer_common=MIXER_COMMON):
    """The filter, its supply, its trim pins and the mixer's source impedance."""
    levels = trim_levels(code)
    return "\n".join([
        "XDUT vdd 0 inp inn outp outn t0 t1 t2 t3 smidge",
        "vdd vdd 0 {vdd}",
        *(f"vt{bit} t{bit} 0 {level}" for bit, level in enumerate(levels)),
        f"vcm cm 0 {mixer_common:g}",
        f"rmp mp inp {MIXER_OHMS}",
        f"rmn mn inn {MIXER_OHMS}"])


def mixer(ac=0.5, tones=()):
    """Mixer sources: each side carries half the differential drive."""
    lines = []
    for side, start, end in (("p", "mp", "cm"), ("n", "cm", "mn")):
        if not tones:
            lines.append(f"vm{side} {start} {end} dc 0 ac {ac}")
            continue
        nodes = [start] + [f"m{side}{index}" for index in range(len(tones) - 1)] + [end]
        for index, (freq, amplitude) in enumerate(tones):
            lines.append(f"vm{side}{index} {nodes[index]} {nodes[index + 1]} "
                         f"dc 0 sin(0 {amplitude / 2:.6g} {freq:.6g})")
    return "\n".join(lines)


def injection(ac=0.5):
    """Test current into the transconductor's output nodes, ac on each side in antiphase.

    The differential current is 2 ac, so the default is 1 A differential.
    """
    return (f"iip 0 xdut.gp dc 0 ac {ac}\n"
            f"iin 0 xdut.gn dc 0 ac {ac} 180")


def ac_response(corner, code, temp, vdd, drive="mixer", sweep=AC_SWEEP):
    """Frequency and differential load voltage per differential volt of mixer drive.

    With drive="current" it is per differential amp injected at the
    transconductor's output nodes instead.
    """
    stimulus = mixer() + "\n" + injection(0) if drive == "mixer" else mixer(0) + "\n" + injection()
    folder, _ = corner.run(f"Filter AC ({drive})", code, temp, vdd, stimulus,
                           f"op\n{sweep}\nlet h = v(outp) - v(outn)\nwrdata h.txt h")
    table = spice.read_wrdata(folder / "h.txt", ["h"])
    return table[:, 0].real, table[:, 1]


def centre_hz(corner, code, temp, vdd):
    freq, h = ac_response(corner, code, temp, vdd)
    return measure.centre(freq, measure.db(h))


def search(corner):
    """Trim code whose centre at 27 C and 1.8 V lies nearest 3 MHz; the centre rises with the code."""
    found = {}

    def at(code):
        if code not in found:
            found[code] = centre_hz(corner, code, SEARCH_TEMP, SEARCH_VDD)
            print(f"trim search: code {code} gives {found[code] / 1e6:.4f} MHz", flush=True)
        return found[code]

    # bisect for the first code at or above the target
    low, high = -1, CODES
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) >= TARGET_HZ:
            high = middle
        else:
            low = middle
    candidates = [code for code in (low, high) if 0 <= code < CODES]
    best = min(candidates, key=lambda code: abs(math.log(at(code) / TARGET_HZ)))
    print(f"trim search: code {best} chosen", flush=True)
    return best


def report(**figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {value}")
        print(f"{name} = {value:.6g}", flush=True)


def main(measure_corner):
    """Run a bench function on the corner from the environment; exit 1 on any failure."""
    try:
        corner = Corner.from_env()
        measure_corner(corner)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
