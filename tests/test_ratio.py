"""Ratio bench netlist edits."""

import re
from pathlib import Path

import pytest

from benches import ratio

ROOT = Path(__file__).resolve().parent.parent


def design_text():
    return "\n".join((ROOT / "design" / f"{cell}.sp").read_text() for cell in ("diff", "biquad_lo", "biquad_hi"))


def instance_lines(text, section, instance):
    block = re.search(rf"^\.subckt {section}_half\b.*?^\.ends\b", text, re.MULTILINE | re.DOTALL).group(0)
    return [line for line in block.splitlines() if line.startswith(instance + " ")]


def test_one_copy_of_one_section_is_scaled():
    text = design_text()
    moved = ratio.with_ratio(text, "biquad_hi", "XOB", 1.01)
    assert instance_lines(moved, "biquad_hi", "XOB") == ["XOB vl vss vgp y1 z bdpair_scaled n=6 k=1.01"]
    assert instance_lines(moved, "biquad_lo", "XOB") == instance_lines(text, "biquad_lo", "XOB")
    assert instance_lines(moved, "biquad_hi", "XOC") == instance_lines(text, "biquad_hi", "XOC")


def test_scaled_pair_multiplies_widths_and_areas_only():
    block = ratio.scaled_pair(design_text())
    assert block.startswith(".subckt bdpair_scaled vl vss vgp in out n=1 k=1")
    assert block.rstrip().endswith(".ends bdpair_scaled")
    assert "w={k*(n*0.5)}" in block and "w={k*(n*6.6)}" in block
    assert "ad={k*(n*0.145)}" in block and "as={k*(n*1.914)}" in block

    # lengths, finger counts and perimeters are left as they were
    assert "l=2" in block and "l=0.22" in block
    assert block.count("nf={n}") == 2 and "pd={n*1.58}" in block


def test_a_missing_copy_fails():
    text = design_text().replace("XOC ", "XQC ")
    with pytest.raises(ValueError, match="biquad_lo XOC"):
        ratio.with_ratio(text, "biquad_lo", "XOC", 0.99)


def test_a_netlist_without_the_pair_fails():
    text = re.sub(r"^\.subckt bdpair\b.*?^\.ends bdpair\b", "", design_text(), flags=re.MULTILINE | re.DOTALL)
    with pytest.raises(ValueError, match="no bdpair"):
        ratio.scaled_pair(text)
