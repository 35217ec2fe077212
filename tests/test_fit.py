from pathlib import Path

import numpy as np
import pytest

from benches import fit

ROOT = Path(__file__).resolve().parent.parent


def sections_text():
    return "\n".join((ROOT / "design" / f"{cell}.sp").read_text() for cell in ("biquad_lo", "biquad_hi"))


def test_sides_are_read_from_each_section_in_order():
    text = sections_text()
    sides = fit.read_sides(text)
    assert sides.shape == (4,)
    assert np.all((sides > 1) & (sides < 40))

    # lo's C1 is the largest capacitor and hi's C2 the smallest
    assert sides.argmax() == 0 and sides.argmin() == 3


def test_sides_written_back_are_read_again_and_touch_nothing_else():
    text = sections_text()
    wanted = np.array([11.1111, 22.2222, 33.3333, 4.4444])
    changed = fit.with_sides(text, wanted)
    np.testing.assert_allclose(fit.read_sides(changed), wanted)
    kept = [line for line in text.splitlines() if "side=" not in line]
    assert [line for line in changed.splitlines() if "side=" not in line] == kept


def test_a_section_without_its_differentiator_fails():
    text = sections_text().replace("XD2 ", "XQ2 ", 1)
    with pytest.raises(ValueError, match="biquad_lo XD2"):
        fit.read_sides(text)
    with pytest.raises(ValueError, match="biquad_lo XD2"):
        fit.with_sides(text, np.ones(4))
