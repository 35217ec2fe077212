"""Every copy ratio of both sections is referenced to a diode of 3 units or more."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SMALLEST_REFERENCE = 3


def half(section):
    text = (ROOT / "design" / f"{section}.sp").read_text()
    block = re.search(rf"^\.subckt {section}_half\b.*?^\.ends\b", text, re.MULTILINE | re.DOTALL)
    assert block, f"{section}: no half subcircuit"
    return block.group(0).splitlines()


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def pairs(lines):
    """Diodes as {node: units} and copies as [(name, node, units)] of one section's half."""
    diodes, copies, same = {}, [], {}

    # a resistor into a gate and well carries no DC current, so its far end is the diode's node
    for line in lines:
        words = line.split()
        if "sky130_fd_pr__res_high_po" in words:
            same[words[2]] = words[1]

    for line in lines:
        words = [same.get(word, word) for word in line.split()]
        if not words or words[0][0] not in "xX":
            continue
        values = parameters(words)
        if "bdpair" in words:
            # ports vl vss vgp in out
            node, out, units = words[4], words[5], int(values["n"])
            if node == out:
                diodes[node] = diodes.get(node, 0) + units
            else:
                copies.append((words[0], node, units))
        elif "diff" in words:
            # ports vl vss vgp x y, each its own diode pair
            for node, key in ((words[4], "nx"), (words[5], "ny")):
                diodes[node] = diodes.get(node, 0) + int(values[key])
    return diodes, copies


@pytest.mark.parametrize("section", ["biquad_lo", "biquad_hi"])
def test_every_copy_has_a_large_enough_reference(section, progress):
    diodes, copies = pairs(half(section))
    assert {name for name, _, _ in copies} == {"XO12", "XOB", "XOW1", "XOC", "XOW2", "XZO"}
    for name, node, units in copies:
        reference = diodes.get(node, 0)
        progress(f"{section} {name}: {units} units against a {reference}-unit diode at {node}")
        assert reference >= SMALLEST_REFERENCE, f"{section} {name} is referenced to {reference} units at {node}"


def test_a_small_reference_is_caught():
    lines = [line.replace("bdpair n=4", "bdpair n=2") if line.startswith("XZ ") else line
             for line in half("biquad_lo")]
    diodes, copies = pairs(lines)
    assert diodes["z"] == 2
    assert ("XZO", "z", 8) in copies
