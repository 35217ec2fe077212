"""Merit table script, on synthetic runs."""

import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("merit", ROOT / "doc" / "merit.py")
merit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merit)


def point(level_free, mw, im3=-30.0):
    """IM3, DR and power whose merit is level_free."""
    return {"im3": im3, "dr": level_free - 0.5 * abs(im3), "mw": mw}


def decade_line(per_decade, start=62.0):
    """Runs at 1, 2 and 3 times the core on a straight line of merit against the log of the factor."""
    return {factor: point(start + per_decade * math.log10(factor), float(factor)) for factor in (1, 2, 3)}


def write_run(folder, im3="-29.9185", dr="46.2357", mw="1.14142"):
    for corner in merit.CORNERS:
        for bench, text in (("twotone", f"trim_code = 8\nim3_dbc = {im3}\n"), ("noise", f"dr_db = {dr}\n"),
                            ("power", f"supply_ua = 634\nsupply_mw = {mw}\n"),
                            ("scale", "core times 2, noise: dr_db = 43.38\n" + "".join(
                                f"{name}_k{factor} = {value}\n" for factor in merit.SCALES
                                for name, value in (("supply_mw", 1.0 * factor), ("dr_db", 46 - 3 * factor),
                                                    ("im3_dbc", -30 - 8 * factor))))):
            path = folder / "spec" / bench / corner / "command.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)


def test_level_free_merit_is_both_limits_at_once():
    print("merit: 72 dB for both limits, 61.15 dB for the kept design", flush=True)
    assert merit.needed() == pytest.approx(72)
    assert merit.level_free(46.2, -29.9) == pytest.approx(61.15)

    # 6 dB more level at a fixed power: DR up 6, IM3 up 12, merit in place
    assert merit.level_free(52.2, -17.9) == pytest.approx(merit.level_free(46.2, -29.9))


def test_recorded_scaling_gives_about_eleven_db_a_decade():
    assert merit.recorded_slope() == pytest.approx(11.25)

    # the kept design at typical, 10.85 dB short
    assert merit.factor_for(61.15, merit.recorded_slope(), 72) == pytest.approx(10 ** (10.85 / 11.25))


def test_slopes_of_runs_on_a_straight_line():
    runs = decade_line(10.0)
    assert list(merit.step_slopes(runs).values()) == pytest.approx([10, 10])

    # 10 dB short at 10 dB a decade is ten times the core, on a power line of 1 mW a factor
    assert merit.factor_for(62, 10, 72) == pytest.approx(10)
    assert merit.power_at(runs, 10) == pytest.approx(10)


def test_price_is_carried_on_from_the_largest_run_at_the_last_step():
    runs = decade_line(10.0)
    runs[1] = point(58, 1.0)
    price = merit.prices({"typical": runs})["typical"]
    print(f"merit: steps {price['steps']}, {price['carried']:.2f} times", flush=True)
    assert price["steps"][(2, 3)] == pytest.approx(10)
    assert price["steps"][(1, 2)] > 10
    assert price["carried"] == pytest.approx(10)
    assert price["recorded"] == pytest.approx(10 ** (14 / 11.25))


def test_a_merit_that_falls_with_current_fails():
    with pytest.raises(SystemExit, match="never reaches"):
        merit.prices({"typical": decade_line(-1.0)})


def test_present_reads_each_corner_and_factor(tmp_path):
    write_run(tmp_path)
    found = merit.present(tmp_path)
    assert found["slow_cold"][1] == {"im3": -29.9185, "dr": 46.2357, "mw": 1.14142}
    assert found["typical"][3] == {"im3": -54.0, "dr": 37.0, "mw": 3.0}


@pytest.mark.parametrize("kind, message", [("missing", "missing"), ("garbled", "not a number"),
                                           ("twice", "found 2")])
def test_a_missing_or_garbled_figure_fails(tmp_path, kind, message):
    write_run(tmp_path, im3="-29.9x" if kind == "garbled" else "-29.9")
    log = tmp_path / "spec" / "twotone" / "typical" / "command.log"
    if kind == "missing":
        log.unlink()
    if kind == "twice":
        log.write_text(log.read_text() + "im3_dbc = -30\n")
    with pytest.raises(SystemExit, match=message):
        merit.present(tmp_path)


def test_recorded_rows_say_where_slow_cold_was_never_run(tmp_path):
    write_run(tmp_path)
    lines = merit.notes_block(merit.present(tmp_path), "biquad_hi", "stamp")
    row = next(line for line in lines if line.startswith("| line-try1"))
    assert row.split(" | ")[-4:] == ["not run"] * 3 + ["not run |"]
    row = next(line for line in lines if line.startswith("| attempt 2"))
    assert "| -19.80 | 50.60 | 1.097 | 60.50 | -20.50 | 50.50 | 0.873 | 60.75 |" in row
    assert "| kept, biquad_hi extracted, core times 3 | make merit | -54.00 | 37.00 | 3.000 | 64.00 |" in "\n".join(lines)


def test_blocks_are_written_between_their_markers_only(tmp_path):
    write_run(tmp_path)
    line = tmp_path / "line" / "spec" / "line" / "typical" / "line.json"
    line.parent.mkdir(parents=True)
    line.write_text(json.dumps({"extracted": ["biquad_hi"]}))
    for name, begin, end in (("notes.md", merit.NOTES_BEGIN, merit.NOTES_END),
                             ("sheet.md", merit.SHEET_BEGIN, merit.SHEET_END)):
        (tmp_path / name).write_text(f"before\n{begin}\nold\n{end}\nafter\n")
    merit.main([str(tmp_path), "--line", str(tmp_path / "line"), "--stamp", "stamp",
                "--notes", str(tmp_path / "notes.md"), "--datasheet", str(tmp_path / "sheet.md")])
    for name in ("notes.md", "sheet.md"):
        text = (tmp_path / name).read_text()
        assert text.startswith("before\n") and text.endswith("after\n") and "\nold\n" not in text
    assert "with biquad_hi extracted" in (tmp_path / "sheet.md").read_text()

    notes = tmp_path / "notes.md"
    notes.write_text("no markers\n")
    with pytest.raises(SystemExit, match="expected one block"):
        merit.replace(notes, merit.NOTES_BEGIN, merit.NOTES_END, ["x"])
