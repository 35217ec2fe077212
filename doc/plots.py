"""Datasheet plots from the response bench's runs."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from smidge import measure, reference, spice

CORNERS = ("typical", "slow_cold", "fast_hot")


def last_response(folder, corner):
    """The measurement run of a response bench, which is its last AC run."""
    runs = sorted((Path(folder) / "spec" / "response" / corner).glob("run*/h.txt"))
    if not runs:
        raise SystemExit(f"no response run under {folder} for {corner}; run make plots")
    table = spice.read_wrdata(runs[-1], ["h"])
    return table[:, 0].real, measure.db(table[:, 1])


def main(build="build/signoff", output="doc"):
    print("plotting the chain response at each corner", flush=True)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        freq, gain = last_response(f"{build}/smidge.sim.response.{corner}", corner)
        axis.semilogx(freq / 1e6, gain, label=corner.replace("_", " "))
    freq = np.logspace(5.5, 7.5, 400)
    axis.semilogx(freq / 1e6, measure.db(reference.response(freq)), "k--", label="reference")
    axis.set_xlim(0.5, 30)
    axis.set_ylim(-50, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("mixer to load gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(Path(output) / "response.png", dpi=100)
    print(f"wrote {output}/response.png", flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
