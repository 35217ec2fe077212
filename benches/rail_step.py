"""Rail step residual and damping."""

import os
import sys
from pathlib import Path

from benches import stability

import numpy as np  # noqa: E402
from smidge import bench, spice  # noqa: E402

RAILS = ("vl", "vgp", "xunit")

# the rails that the damping figure judges; the core unit's X level is printed beside them
JUDGED = ("vl", "vgp")

# name, start and end of each edge in the deck
EVENTS = (("load_up", 30e-6, 30.1e-6), ("load_back", 60e-6, 60.1e-6), ("load_down", 90e-6, 90.1e-6),
          ("load_return", 120e-6, 120.1e-6), ("supply", 150e-6, 151e-6))

# windows after each edge, as the locked stability row has them
LATE_S = 10e-6
LATE_END_S = 20e-6
FINAL_S = (25e-6, 29e-6)

# Take every oscillating mode from 250 kHz up as a ring of its own. The VL follower, the VGP
# servo and the coupling of VL into VGP ring at once at different rates, and the peaks of their
# sum (a 6 mV dip, a 0.4 mV bounce, then the servo's 5 mV dip) say nothing of any one loop.
RING_FIT = {"split_hz": 250e3, "span": 4e-6, "step": 5e-9, "each": True}


def window(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise ValueError(f"fewer than 4 points from {start:g} to {stop:g} s")
    return values[inside]


def figures(time, signals):
    """Residual in % and damping of each rail after each event, by name."""
    found = {}
    for index, (event, start, settled) in enumerate(EVENTS, start=1):
        for rail in RAILS:
            values = signals[rail]
            final = window(time, values, start + FINAL_S[0], start + FINAL_S[1]).mean()

            # the largest departure in the first 10 us against the largest after it
            peak = np.max(np.abs(window(time, values, start, start + LATE_S) - final))
            left = np.max(np.abs(window(time, values, start + LATE_S, start + LATE_END_S) - final))
            if peak <= 0:
                raise ValueError(f"{rail} does not move after the {event} step")
            found[f"residual_pct_{rail}{index}"] = 100 * left / peak

            # the rails have no designed ring to set aside
            ratio, bound = stability.damping(time, values, start, settled, **RING_FIT)
            print(f"rail_step: {event} on {rail}: {ratio:.4f} "
                  f"({'bound, fewer than two peaks' if bound else 'largest ratio'})", flush=True)
            found[f"damping_{rail}{index}"] = ratio
    return found


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise OSError("not run by signoff: SIGNOFF_DIR unset")
        folder = Path(os.environ["SIGNOFF_DIR"])
        table = spice.read_wrdata(folder / "rails.txt", list(RAILS))
        time = table[:, 0]
        found = figures(time, {rail: table[:, index + 1] for index, rail in enumerate(RAILS)})
        bench.report(**found)
        residual = max(value for name, value in found.items() if name.startswith("residual_pct_"))
        judged = [value for name, value in found.items()
                  if name.startswith("damping_") and name[len("damping_"):-1] in JUDGED]
        bench.report(residual_pct=residual, damping=max(judged))
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
