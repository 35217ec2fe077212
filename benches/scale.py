"""IM3, dynamic range and power with the core of both sections scaled."""

import contextlib
import io
import re

from benches import line, noise, power, twotone
from smidge import bench, spice

SECTIONS = ("biquad_lo", "biquad_hi")
SCALES = (2, 3)
FIGURES = {"power": ("supply_mw", "trim_code"), "noise": ("dr_db", "signal_mv"), "twotone": ("im3_dbc",)}


def subcircuits(text, name):
    """Spans of every subcircuit of that name, from its .subckt line to the end of its .ends line.

    signoff writes a cell's dependencies into its netlist again, so the differentiator cell can
    come twice.
    """
    return [found.span() for found in
            re.finditer(rf"^\.subckt {re.escape(name)}\b.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)]


def repeated(words, scale):
    """An instance line as scale parallel copies, each named apart."""
    return [" ".join([words[0] if copy == 0 else f"{words[0]}_{copy}"] + words[1:]) for copy in range(scale)]


def scaled_block(body, scale, units):
    """A subcircuit's lines with every device, MIM and capacitor scale times over.

    Kit devices and MIM units are repeated, capacitors multiplied, and the instances of the
    project's pairs and differentiators take scale times the units named in units.
    """
    continued = re.search(r"^\s*\+.*", body, re.M)
    if continued:
        raise spice.SimulationError(f"continued line in a section: {continued.group(0)}")
    lines = []
    for raw in body.splitlines():
        words = raw.split()
        if not words or words[0].startswith(("*", ".")):
            lines.append(raw)
            continue
        kind = words[0][0].lower()
        plain = [word for word in words[1:] if "=" not in word]
        if kind == "c" and len(plain) >= 3:
            farads = line.value(plain[2], {}) * scale
            lines.append(" ".join(words[:3] + [f"{farads:.6g}"] + words[4:]))
        elif kind == "x" and plain[-1].lower().startswith("sky130_fd_pr__"):
            lines += repeated(words, scale)
        elif kind == "x" and plain[-1].lower() in units:
            names = units[plain[-1].lower()]
            found = [word for word in words if word.split("=")[0].lower() in names]
            if len(found) != len(names):
                raise spice.SimulationError(f"units of {words[0]} not all given: {raw}")
            lines.append(" ".join(
                f"{word.split('=')[0]}={int(word.split('=')[1]) * scale}" if word in found else word
                for word in words))
        else:
            raise spice.SimulationError(f"element that can not be scaled in a section: {raw}")
    return "\n".join(lines) + "\n"


def scaled_netlist(text, scale):
    """The netlist with each biquad section as scale copies of itself, its loads and MIMs included.

    A schematic section's half takes scale times the units of each pair and differentiator,
    repeats its shunt MIM units and multiplies its estimated loads, and the differentiator cell
    repeats its MIM units. A drawn section repeats every extracted device and MIM unit and
    multiplies every extracted capacitor. The rest of the chain is left as it is.
    """
    for section in SECTIONS:
        spans = subcircuits(text, f"{section}_half") or subcircuits(text, section)
        if len(spans) != 1:
            raise spice.SimulationError(f"{len(spans)} subcircuits of {section}, expected exactly one")
        start, end = spans[0]
        text = text[:start] + scaled_block(text[start:end], scale, {"bdpair": ("n",), "diff": ("nx", "ny")}) \
            + text[end:]

    # the differentiator cell's MIM units, from the last copy so that earlier spans hold
    for start, end in reversed(subcircuits(text, "diff")):
        body = "\n".join(
            "\n".join(repeated(raw.split(), scale)) if re.match(r"XC\d\s", raw, re.I) else raw
            for raw in text[start:end].splitlines())
        text = text[:start] + body + "\n" + text[end:]
    return text


def scale(corner):
    base = corner.netlist
    found = {}
    for factor in SCALES:
        netlist = corner.folder / f"netlist_k{factor}.spice"
        netlist.write_text(scaled_netlist(base.read_text(), factor))
        corner.netlist = netlist

        # run each bench on the scaled netlist, its figures kept apart from this bench's own
        for name, function in (("power", power.power), ("noise", noise.noise), ("twotone", twotone.twotone)):
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                function(corner)
            for text in output.getvalue().splitlines():
                print(f"core times {factor}, {name}: {text}", flush=True)
            figures = spice.figures(output.getvalue(), FIGURES[name])
            found.update({f"{figure}_k{factor}": value for figure, value in figures.items()})
    corner.netlist = base
    bench.report(**found)


if __name__ == "__main__":
    bench.main(scale)
