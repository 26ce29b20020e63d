"""Crossing skew of a complementary pair on synthetic edges with a known answer."""

import numpy as np
import pytest

from alaquad import WaveformError, crossing_skew

T = 1 / 750e6
CYCLES = 24
PS = 1e-12


def pair(rf=0.0, fr=0.0, cycles=CYCLES):
    """Edges of P (rise at kT, fall at kT + T/2) and of N, whose fall is rf before P's rise and
    whose rise is fr before P's fall."""
    k = np.arange(cycles + 1)
    p_rise = k * T
    p_fall = k * T + T / 2
    n_fall = p_rise - rf
    n_rise = p_fall - fr
    return p_rise, p_fall, n_rise, n_fall


def test_known_skews_and_their_signs():
    # Catches: the two directions exchanged, or a sign swapped (P later must read positive).
    s = crossing_skew(*pair(rf=-2 * PS, fr=3 * PS))
    assert s["rise_fall"] == pytest.approx(-2 * PS, abs=1e-16)
    assert s["fall_rise"] == pytest.approx(3 * PS, abs=1e-16)
    assert s["cycles"] == CYCLES


def test_worst_in_both_orders():
    # Catches: a worst that always takes one direction, or drops the sign.
    assert crossing_skew(*pair(rf=-2 * PS, fr=3 * PS))["worst"] == pytest.approx(3 * PS, abs=1e-16)
    assert crossing_skew(*pair(rf=-5 * PS, fr=1 * PS))["worst"] == pytest.approx(-5 * PS, abs=1e-16)


def test_averages_over_the_cycles():
    # Catches: one cycle read in place of the mean (a factor of the cycle count).
    p_rise, p_fall, n_rise, n_fall = pair()
    n_fall = n_fall.copy()
    n_fall[::2] -= 2 * PS                 # every other cycle P rises 2 ps after N falls
    s = crossing_skew(p_rise, p_fall, n_rise, n_fall)
    assert s["rise_fall"] == pytest.approx(2 * PS * np.ceil(CYCLES / 2) / CYCLES, abs=1e-16)


def test_rejects_a_swapped_complement_missing_edges_and_too_few_cycles():
    # Catches: N's rising edges passed as its falling ones (no pairing), a lost edge, short runs.
    p_rise, p_fall, n_rise, n_fall = pair()
    with pytest.raises(WaveformError, match="not P's complement"):
        crossing_skew(p_rise, p_fall, n_fall, n_rise)
    with pytest.raises(WaveformError, match="not P's complement"):
        crossing_skew(p_rise, p_fall, n_rise, np.delete(n_fall, 5))
    with pytest.raises(WaveformError, match="falling edges of P"):
        crossing_skew(p_rise, np.delete(p_fall, 3), n_rise, n_fall)
    with pytest.raises(WaveformError, match="at least 21"):
        crossing_skew(*pair(cycles=10))
