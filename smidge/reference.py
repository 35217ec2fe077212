"""Reference bandpass."""

import math

import numpy as np
from scipy import signal

EDGE_LOW_HZ = 2.16e6
EDGE_HIGH_HZ = 4.16e6
CENTRE_HZ = math.sqrt(EDGE_LOW_HZ * EDGE_HIGH_HZ)
WIDTH_HZ = EDGE_HIGH_HZ - EDGE_LOW_HZ
RIPPLE_DB = 1.0
PROTOTYPE_ORDER = 2


def bandpass(centre_hz=CENTRE_HZ, width_hz=WIDTH_HZ, ripple_db=RIPPLE_DB):
    """Numerator and denominator of the reference in rad/s."""
    b, a = signal.cheby1(PROTOTYPE_ORDER, ripple_db, 1.0, analog=True)
    return signal.lp2bp(b, a, wo=2 * math.pi * centre_hz, bw=2 * math.pi * width_hz)


def response(freq_hz, centre_hz=CENTRE_HZ, width_hz=WIDTH_HZ, ripple_db=RIPPLE_DB):
    """Complex response of the reference at freq_hz."""
    b, a = bandpass(centre_hz, width_hz, ripple_db)
    omega = 2 * math.pi * np.asarray(freq_hz, dtype=float)
    _, h = signal.freqs(b, a, worN=np.atleast_1d(omega))
    return h.reshape(omega.shape) if omega.ndim else complex(h[0])


def sections(centre_hz=CENTRE_HZ, width_hz=WIDTH_HZ):
    """The two second-order sections, lower first, as dicts with f0_hz and q."""
    _, a = bandpass(centre_hz, width_hz)

    # pair each upper-half-plane pole with its conjugate
    poles = [p for p in np.roots(a) if p.imag > 0]
    if len(poles) != 2:
        raise ValueError(f"expected two complex pole pairs, got poles {np.roots(a)}")
    result = []
    for pole in poles:
        omega0 = abs(pole)
        result.append({
            "f0_hz": float(omega0 / (2 * math.pi)),
            "q": float(omega0 / (-2 * pole.real)),
        })
    return sorted(result, key=lambda section: section["f0_hz"])
