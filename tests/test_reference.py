"""Reference response tests."""

import math

import numpy as np
import pytest
from scipy import signal

from smidge import reference


def test_centre_is_geometric_mean_of_edges():
    assert reference.CENTRE_HZ == pytest.approx(2.9976e6, rel=2e-5)
    assert reference.WIDTH_HZ == pytest.approx(2e6)


def test_bandpass_is_chebyshev_through_lp2bp():
    b, a = signal.cheby1(2, 1, 1, analog=True)
    expected_b, expected_a = signal.lp2bp(b, a, wo=2 * math.pi * 2.9976e6, bw=2 * math.pi * 2e6)
    actual_b, actual_a = reference.bandpass()
    assert len(actual_a) == 5
    np.testing.assert_allclose(actual_a, expected_a, rtol=1e-4)
    np.testing.assert_allclose(actual_b, expected_b, rtol=1e-4)


def test_sections_match_published_values():
    low, high = reference.sections()
    assert low["f0_hz"] == pytest.approx(2.2233e6, rel=1e-4)
    assert high["f0_hz"] == pytest.approx(4.0416e6, rel=1e-4)
    assert low["q"] == pytest.approx(2.8536, rel=1e-4)
    assert high["q"] == pytest.approx(2.8536, rel=1e-4)


def test_sections_rebuild_the_denominator():
    _, a = reference.bandpass()
    rebuilt = [1.0]
    for section in reference.sections():
        omega = 2 * math.pi * section["f0_hz"]
        rebuilt = np.polymul(rebuilt, [1, omega / section["q"], omega**2])
    np.testing.assert_allclose(rebuilt, a, rtol=1e-9)


def test_response_is_one_db_down_at_edges_and_centre():
    freq = [reference.EDGE_LOW_HZ, reference.CENTRE_HZ, reference.EDGE_HIGH_HZ]
    gain = 20 * np.log10(np.abs(reference.response(freq)))
    np.testing.assert_allclose(gain, -1.0, atol=1e-6)


def test_response_peaks_at_zero_db_near_3p79_mhz():
    freq = np.linspace(3.0e6, 4.2e6, 12001)
    gain = 20 * np.log10(np.abs(reference.response(freq)))
    assert gain.max() == pytest.approx(0.0, abs=1e-6)
    assert freq[np.argmax(gain)] == pytest.approx(3.79e6, rel=2e-3)


def test_response_keeps_the_shape_of_its_argument():
    assert isinstance(reference.response(3e6), complex)
    assert reference.response(np.ones((2, 3)) * 3e6).shape == (2, 3)
