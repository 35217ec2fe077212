"""Ring separation and damping figure on synthetic records."""

import math

import numpy as np
import pytest

from benches import rail_step, stability

STEP_S = 0.2e-9
START_S = 1e-6


def record(ring_ratio=None, ring_hz=50e6, designed=1.0, ring_amplitude=0.2):
    """A 3 MHz ring of 0.6 a half-cycle from START_S, with a damped ring of ring_ratio above it."""
    time = np.arange(0, START_S + 3e-6, STEP_S)
    after = np.clip(time - START_S, 0, None)
    live = time >= START_S

    # the designed response, 0.6 from one half-cycle peak to the next
    slow_hz = 3e6
    slow_decay = -math.log(0.6) * 2 * slow_hz
    values = designed * live * (1 - np.exp(-slow_decay * after) * np.cos(2 * math.pi * slow_hz * after))
    if ring_ratio is not None:
        decay = -math.log(ring_ratio) * 2 * ring_hz
        values = values + ring_amplitude * live * np.exp(-decay * after) * np.sin(2 * math.pi * ring_hz * after)
    return time, values


def test_fifty_megahertz_ring_of_known_ratio(progress):
    for ratio in (0.2, 0.35, 0.5):
        time, values = record(ratio)
        found, bound = stability.damping(time, values, START_S, START_S)
        progress(f"ring of {ratio} on a 3 MHz ring reads {found:.4f}")
        assert not bound
        assert found == pytest.approx(ratio, abs=0.03)


def test_faster_ring_reads_the_same(progress):
    time, values = record(0.3, ring_hz=120e6, ring_amplitude=0.05)
    found, bound = stability.damping(time, values, START_S, START_S)
    progress(f"120 MHz ring of 0.3 reads {found:.4f}")
    assert not bound
    assert found == pytest.approx(0.3, abs=0.03)


def test_ring_below_the_floor_gives_a_bound(progress):
    time, values = record(0.02)
    found, bound = stability.damping(time, values, START_S, START_S)
    progress(f"ring of 0.02 reads {found:.4f}, bound {bound}")
    assert bound
    assert found == pytest.approx(0.02, abs=0.005)


def test_designed_part_is_set_aside():
    time, values = record(0.3)
    _, ring = stability.ring_part(time, values, START_S)
    _, alone = stability.ring_part(*record(0.3, designed=0.0), START_S)
    assert np.max(np.abs(ring - alone)) < 1e-3 * np.max(np.abs(alone))


def test_record_without_ring_fails(progress):
    time, values = record()
    with pytest.raises(ValueError, match="no ring"):
        stability.damping(time, values, START_S, START_S)
    progress("3 MHz ring alone raises rather than reading zero")

    # a single fast pole does not ring either
    values = values + 1e-3 * (time >= START_S) * np.exp(-np.clip(time - START_S, 0, None) / 5e-9)
    with pytest.raises(ValueError, match="no ring"):
        stability.damping(time, values, START_S, START_S)


def test_growing_ring_fails():
    time = np.arange(0, 4e-6, STEP_S)
    after = np.clip(time - START_S, 0, None)
    values = 1e-3 * (time >= START_S) * np.exp(after / 300e-9) * np.sin(2 * math.pi * 50e6 * after)
    with pytest.raises(ValueError, match="grows"):
        stability.damping(time, values, START_S, START_S)


def test_flat_record_fails():
    time = np.arange(0, 4e-6, STEP_S)
    with pytest.raises(ValueError):
        stability.damping(time, np.full(time.size, 0.7), START_S, START_S)


def test_window_outside_record_fails():
    time, values = record(0.3)
    late = time[-1] - stability.FIT_S / 2
    with pytest.raises(ValueError, match="outside"):
        stability.damping(time, values, late, late)


def test_residual_of_a_settled_step():
    time = np.arange(0, 20e-6, 1e-9)
    after = np.clip(time - START_S, 0, None)
    values = (time >= START_S) * (1 - np.exp(-after / 300e-9) * np.cos(2 * math.pi * 3e6 * after))
    assert stability.residual_pct(time, values, START_S) < 1e-6


def test_residual_of_a_lasting_ring():
    time = np.arange(0, 20e-6, 1e-9)
    after = np.clip(time - START_S, 0, None)
    values = (time >= START_S) * (1 + 0.1 * np.sin(2 * math.pi * 3e6 * after))
    assert stability.residual_pct(time, values, START_S) == pytest.approx(100 * 0.2 / 1.1, rel=1e-3)


def test_rail_figures_on_a_ringing_rail(progress):
    time = np.arange(0, 182e-6, 2e-9)
    values = np.full(time.size, 1.0)
    for _, start, settled in rail_step.EVENTS:
        after = time - settled
        live = after >= 0
        decay = -math.log(0.25) * 2 * 2e6
        values = values + live * 5e-3 * np.exp(-decay * np.clip(after, 0, None)) * np.sin(
            2 * math.pi * 2e6 * np.clip(after, 0, None))
    found = rail_step.figures(time, {rail: values for rail in rail_step.RAILS})
    worst = max(value for name, value in found.items() if name.startswith("damping"))
    progress(f"rail ring of 0.25 reads {worst:.4f}")
    assert worst == pytest.approx(0.25, abs=0.01)
    assert max(value for name, value in found.items() if name.startswith("residual")) < 1e-3
