"""Step and kick response of the filter."""

import math
import os

# keep the fits on one thread, beside the simulations that share the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from smidge import bench, spice

STEP_AMPS = 1e-6
KICK_AMPS = 2e-6
KICK_S = 1e-9
EDGE_S = 0.1e-9
MAX_STEP_S = 0.2e-9

# differential step, common-mode step, then one kick into each Z node
STEP_DIFFERENTIAL_S = 5e-6
STEP_COMMON_S = 25e-6
KICK_NODES = ("xdut.xlo.xp.z", "xdut.xlo.xn.z", "xdut.xhi.xp.z", "xdut.xhi.xn.z")
KICK_FIRST_S = 38e-6
KICK_SPACING_S = 3e-6
STOP_S = KICK_FIRST_S + len(KICK_NODES) * KICK_SPACING_S

# residual window and baseline, as the locked row has them
BASELINE_S = 1e-6
PEAK_WINDOW_S = 10e-6
LATE_S = 10e-6
LATE_WINDOW_S = 2e-6

# The ring is the sum of the modes, fitted to the record after each event, that oscillate above
# SPLIT_HZ, which sets aside the designed 2 to 4 MHz response and any pole that does not oscillate.
# Peaks under FLOOR of the ring's largest do not count.
SPLIT_HZ = 10e6
TOP_HZ = 500e6
FIT_S = 200e-9
FIT_STEP_S = 0.25e-9
MAX_MODES = 24
MODE_FLOOR = 1e-9
MISFIT = 1e-3
GRID_S = 0.1e-9
FLOOR = 0.05

# the load, each section's X1 and the Z nodes, by their nets in the top level
NODES = {"outp": "outp", "outn": "outn", "lop": "xdut.gp", "lon": "xdut.gn", "hip": "xdut.lp",
         "hin": "xdut.ln", "zlop": KICK_NODES[0], "zlon": KICK_NODES[1], "zhip": KICK_NODES[2],
         "zhin": KICK_NODES[3]}


def ring_part(time, values, start, split_hz=SPLIT_HZ, span=FIT_S, step=FIT_STEP_S, each=False):
    """Uniform time grid over span from start and the part of values that rings above split_hz.

    The record is fitted as a sum of damped exponentials (matrix pencil on a
    grid of step, at most MAX_MODES of them). The oscillating modes from
    split_hz to TOP_HZ, or a quarter of the sampling rate when that is lower,
    are the ring. Unlike a filter, this leaves the ring's peaks exact however
    fast it decays, and takes nothing from the event's onset. With each set,
    every oscillating mode comes back as a ring of its own, a list of waveforms
    on the grid. A fit that misses the record by more than MISFIT of its swing
    raises ValueError.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = start + span
    if not (time[0] <= start and stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record "
                         f"{time[0]:g} to {time[-1]:g} s")
    grid = start + step * np.arange(int(round(span / step)) + 1)
    uniform = np.interp(grid, time, values)
    swing = np.ptp(uniform)
    if swing <= 0:
        raise ValueError(f"the record is flat from {start:g} s")

    # modes from the shift invariance of the Hankel matrix
    count = grid.size
    hankel = np.lib.stride_tricks.sliding_window_view(uniform, count // 2 + 1)
    _, singular, right = np.linalg.svd(hankel, full_matrices=False)
    order = min(MAX_MODES, int(np.sum(singular > MODE_FLOOR * singular[0])))
    basis = right[:order].T
    poles = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    powers = poles[np.newaxis, :] ** np.arange(count)[:, np.newaxis]
    amplitudes = np.linalg.lstsq(powers, uniform.astype(complex), rcond=None)[0]
    misfit = np.max(np.abs((powers @ amplitudes).real - uniform)) / swing
    if misfit > MISFIT:
        raise ValueError(f"{order} modes miss the record from {start:g} s by {misfit:.2g} of its swing")

    # keep the oscillating modes above the split
    frequency = np.abs(np.angle(poles)) / (2 * math.pi * step)
    ringing = (frequency > split_hz) & (frequency < min(TOP_HZ, 0.25 / step))
    fine = start + GRID_S * np.arange(int(round(span / GRID_S)) + 1)
    if each:
        upper = np.flatnonzero(ringing & (np.angle(poles) > 0))
        return fine, [np.interp(fine, grid, 2 * (powers[:, index] * amplitudes[index]).real)
                      for index in upper]
    ring = (powers[:, ringing] @ amplitudes[ringing]).real
    return fine, np.interp(fine, grid, ring)


def lobe_peaks(time, values):
    """Time and signed extreme of each lobe between zero crossings, in time order.

    A lobe whose extreme lies on the first or last sample is cut by the window,
    so its extreme is no peak and it is left out.
    """
    values = np.asarray(values, dtype=float)
    nonzero = np.flatnonzero(values)
    if nonzero.size == 0:
        return np.array([]), np.array([])
    edges = np.flatnonzero(np.diff(np.sign(values[nonzero]))) + 1
    lobes = np.split(nonzero, edges)
    picked = np.array([lobe[np.argmax(np.abs(values[lobe]))] for lobe in lobes])
    picked = picked[(picked > 0) & (picked < values.size - 1)]
    return np.asarray(time)[picked], values[picked]


def damping(time, values, t0, settled, floor=FLOOR, each=False, **fit):
    """Largest ratio of a ring peak to the peak before it, and whether it is only a bound.

    The stimulus starts at t0 and ends at settled, and the peaks are those of
    the ring that ring_part finds from settled, with fit passed on to it. With
    each set, every mode is a ring of its own, and a mode counts when its
    largest peak reaches floor times the largest of all.
    """
    grid, found = ring_part(time, values, settled, each=each, **fit)
    rings = found if each else [found]
    sizes = [np.max(np.abs(ring)) if ring.size else 0.0 for ring in rings]
    if not rings or max(sizes) <= 0:
        raise ValueError(f"no ring in the record after {t0:g} s")
    figures = [peak_ratio(grid, ring, floor) for ring, size in zip(rings, sizes)
               if size >= floor * max(sizes)]
    worst = max(figures, key=lambda figure: figure[0])
    return worst


def peak_ratio(grid, ring, floor=FLOOR):
    """Largest ratio of a peak of ring to the one before it, and whether it is only a bound.

    The ring starts at its largest peak and only peaks above floor times that
    one count. With fewer than two of them the figure is the largest later
    excursion over the first peak, which bounds any ratio the record could
    hold. A ring without any peak, or whose largest peak comes in the second
    half of its window (a growing response), raises ValueError.
    """
    times, peaks = lobe_peaks(grid, ring)
    peaks = np.abs(peaks)
    if peaks.size == 0 or peaks.max() <= 0:
        raise ValueError(f"no ring from {grid[0]:g} s")
    first = int(np.argmax(peaks))
    if times[first] > (grid[0] + grid[-1]) / 2:
        raise ValueError(f"the response grows: its largest peak comes at {times[first]:g} s, "
                         f"late in the window {grid[0]:g} to {grid[-1]:g} s")
    peaks = peaks[first:]
    counted = peaks >= floor * peaks[0]
    ratios = [peaks[index + 1] / peaks[index] for index in range(peaks.size - 1)
              if counted[index] and counted[index + 1]]
    if ratios:
        return max(ratios), False
    if peaks.size < 2:
        raise ValueError(f"a single lobe from {grid[0]:g} s, so the record bounds nothing")
    return peaks[1:].max() / peaks[0], True


def residual_pct(time, values, t0):
    """Ringing left 10 us after a step at t0, in % of the step response's first peak."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before = (time >= t0 - BASELINE_S) & (time <= t0)
    after = (time >= t0) & (time <= t0 + PEAK_WINDOW_S)
    late = (time >= t0 + LATE_S) & (time <= t0 + LATE_S + LATE_WINDOW_S)
    if min(before.sum(), after.sum(), late.sum()) < 4:
        raise ValueError(f"the record around {t0:g} s is too sparse")
    base = np.trapezoid(values[before], time[before]) / (time[before][-1] - time[before][0])
    peak = np.max(np.abs(values[after] - base))
    if peak <= 0:
        raise ValueError(f"no step response after {t0:g} s")
    return 100 * np.ptp(values[late]) / peak


def kick_time(index):
    return KICK_FIRST_S + index * KICK_SPACING_S


def stimulus(corner):
    steps = (
        f"iip 0 xdut.gp pwl(0 0 {STEP_DIFFERENTIAL_S:g} 0 {STEP_DIFFERENTIAL_S + EDGE_S:g} {STEP_AMPS:g}"
        f" {STEP_COMMON_S:g} {STEP_AMPS:g} {STEP_COMMON_S + EDGE_S:g} {2 * STEP_AMPS:g})\n"
        f"iin 0 xdut.gn pwl(0 0 {STEP_DIFFERENTIAL_S:g} 0 {STEP_DIFFERENTIAL_S + EDGE_S:g} {-STEP_AMPS:g}"
        f" {STEP_COMMON_S:g} {-STEP_AMPS:g} {STEP_COMMON_S + EDGE_S:g} 0)")
    kicks = [f"ik{index} 0 {corner.net(node)} pulse(0 {KICK_AMPS:g} {kick_time(index):g} {EDGE_S:g} "
             f"{EDGE_S:g} {KICK_S - EDGE_S:g} 1)" for index, node in enumerate(KICK_NODES)]
    return "\n".join([bench.mixer(0), steps, *kicks])


def record(corner, code):
    """Time and each of NODES from one transient at the given code."""
    control = "\n".join([
        "option numdgt=15",
        f"tran {MAX_STEP_S:g} {STOP_S:g} 0 {MAX_STEP_S:g}",
        *(f"let {name} = v({corner.net(net)})" for name, net in NODES.items()),
        "wrdata tran.txt " + " ".join(NODES)])
    folder, _ = corner.run("Filter steps and kicks", code, corner.temp, corner.vdd, stimulus(corner),
                           control)
    table = spice.read_wrdata(folder / "tran.txt", list(NODES))
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(NODES)}


def events(signals):
    """Name, start, end of stimulus and the signals watched, for every step and kick.

    A step is watched at biquad_lo's X1, where it enters, and a kick at its own
    Z node and at its half's X1. Further on, at biquad_hi's X1 and at the load,
    both sections' rings and the out stage's arrive together, and the peaks of
    their sum say nothing of any one loop.
    """
    steps = [("differential", STEP_DIFFERENTIAL_S, signals["lop"] - signals["lon"]),
             ("common", STEP_COMMON_S, (signals["lop"] + signals["lon"]) / 2)]
    found = [(name, start, start + EDGE_S, {"x1": watched}) for name, start, watched in steps]
    for index, half in enumerate(("lop", "lon", "hip", "hin")):
        watched = {"z": signals["z" + half], "x1": signals[half]}
        end = kick_time(index) + KICK_S + EDGE_S
        found.append((f"kick_{half[:2]}_{half[2]}", kick_time(index), end, watched))
    return found


def stability(corner):
    code = bench.search(corner)
    time, signals = record(corner, code)

    # residual at the load, as the locked row has it
    load = {"differential": signals["outp"] - signals["outn"],
            "common": (signals["outp"] + signals["outn"]) / 2}
    left = {name: residual_pct(time, load[name], start)
            for name, start in (("differential", STEP_DIFFERENTIAL_S), ("common", STEP_COMMON_S))}
    bench.report(differential_pct=left["differential"], common_pct=left["common"])

    # damping of each event at each node it is watched at
    worst = {}
    for name, start, settled, watched in events(signals):
        found = []
        for node, values in watched.items():
            ratio, bound = damping(time, values, start, settled)
            kind = "bound, fewer than two peaks" if bound else "largest ratio"
            print(f"stability: {name} at {node}: {ratio:.4f} ({kind})", flush=True)
            found.append(ratio)
        worst[name] = max(found)
        bench.report(**{f"damping_{name}": worst[name]})
    bench.report(residual_pct=max(left.values()), damping=max(worst.values()), trim_code=code)


if __name__ == "__main__":
    bench.main(stability)
