import pytest

from smidge import bench, spice


def fake_centres(monkeypatch, law):
    monkeypatch.setattr(bench, "centre_hz", lambda corner, code, temp, vdd: law(code))


@pytest.mark.parametrize("offset, expected", [(0.3, 8), (0.7, 9)])
def test_search_picks_the_nearest_code_on_either_side(monkeypatch, offset, expected):
    # 4 % a code, with the target between codes 8 and 9
    fake_centres(monkeypatch, lambda code: 3e6 * 1.04 ** (code - 8 - offset))
    assert bench.search(None) == expected


@pytest.mark.parametrize("scale, expected", [(0.5, 15), (2.0, 0)])
def test_search_stops_at_the_end_codes(monkeypatch, scale, expected):
    fake_centres(monkeypatch, lambda code: 3e6 * scale * 1.04 ** (code - 8))
    assert bench.search(None) == expected


def test_trim_levels_put_the_lsb_first():
    assert bench.trim_levels(5) == ["{vdd}", "0", "{vdd}", "0"]
    assert bench.trim_levels(8) == ["0", "0", "0", "{vdd}"]
    with pytest.raises(ValueError):
        bench.trim_levels(16)


def test_corner_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        bench.Corner.from_env()


def test_mixer_drive_is_split_between_the_sides():
    lines = bench.mixer(tones=[(2.8e6, 0.05), (3.2e6, 0.05)]).splitlines()
    assert len(lines) == 4
    assert all("sin(0 0.025 " in line for line in lines)
