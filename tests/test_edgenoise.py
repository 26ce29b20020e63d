"""Edge jitter of switching stages (alaquad.edgenoise): the window formulas against a random
current integrated in the time domain and against the delay of a shifted current, the sampled
spectrum, the walk back along a chain of edges, and inputs that must fail.

Known answers are tight enough that a factor of 2 (one- against two-sided spectra, tau against
2 tau) or a swapped edge fails.
"""

import math

import numpy as np
import pytest

from alaquad import WaveformError
from alaquad.edgenoise import (capacitance, edge_before, fold, linear_node_jitter, mid_level, slew_at,
                               switching_jitter, walk_back)

KT4 = 4 * 1.380649e-23 * 300.0


def test_white_window_against_a_time_domain_integral():
    """White current (one-sided S) integrated on C over tau = (swing / 2) / slew: the node moves by
    sigma_v, the crossing by sigma_v / slew. Fixed seed."""
    s, c, slew, swing = 2e-23, 10e-15, 2e10, 1.8
    tau = swing / 2 / slew                                  # 45 ps
    dt = tau / 200
    rng = np.random.default_rng(3)
    i = rng.normal(0.0, math.sqrt(s / (2 * dt)), size=(20000, 200))
    sigma_t = (i.sum(axis=1) * dt / c).std() / slew
    sig, _ = switching_jitter(np.array([1e6]), s, 0.0, c, slew, swing, 750e6)
    assert sig == pytest.approx(sigma_t, rel=0.03, abs=0)
    assert sig == pytest.approx(math.sqrt(s * swing / (4 * c ** 2 * slew ** 3)), rel=1e-12, abs=0)


def test_white_part_is_flat_and_holds_the_edge_variance():
    f = np.linspace(1e3, 25e6, 20001)
    sig, s_t = switching_jitter(f, 1e-23, np.zeros(f.size), 5e-15, 1e10, 1.8, 50e6)
    assert np.allclose(s_t, s_t[0])
    assert s_t[0] * 25e6 == pytest.approx(sig ** 2, rel=1e-9, abs=0)          # the whole variance up to f_edge / 2


def test_flicker_is_the_delay_of_a_shifted_current():
    """A slow current offset dI moves the crossing by tau dI / I (I = C slew): S_t = S_i tau^2 / I^2."""
    c, slew, swing, di = 8e-15, 2.5e10, 1.8, 1e-7
    i0 = c * slew
    delay = [c * swing / 2 / (i0 + d) for d in (-di, di)]
    dt = abs(delay[1] - delay[0]) / 2
    _, s_t = switching_jitter(np.array([1e4]), 0.0, np.array([di ** 2]), c, slew, swing, 50e6)
    assert math.sqrt(s_t[0]) == pytest.approx(dt, rel=1e-3, abs=0)


def test_switching_jitter_bad_inputs_fail():
    f = np.array([1e4, 1e6])
    with pytest.raises(WaveformError):
        switching_jitter(f, 1e-23, 0.0, 0.0, 1e10, 1.8, 50e6)             # no capacitance
    with pytest.raises(WaveformError):
        switching_jitter(f, -1e-23, 0.0, 1e-15, 1e10, 1.8, 50e6)
    with pytest.raises(WaveformError):
        switching_jitter(np.array([1e4, 30e6]), 1e-23, 0.0, 1e-15, 1e10, 1.8, 50e6)   # above f_edge / 2
    with pytest.raises(WaveformError):
        switching_jitter(f, float("nan"), 0.0, 1e-15, 1e10, 1.8, 50e6)


def test_linear_node_is_its_noise_voltage_over_the_slew():
    r, slew = 100e3, 2e9
    s_t = linear_node_jitter(np.array([KT4 * r]), slew)
    assert s_t[0] == pytest.approx(KT4 * r / slew ** 2, rel=1e-12, abs=0)
    with pytest.raises(WaveformError):
        linear_node_jitter(np.array([-1e-15]), slew)
    with pytest.raises(WaveformError):
        linear_node_jitter(np.array([1e-15]), 0.0)


def test_fold_keeps_the_variance_of_a_wide_white_noise():
    """White W up to B = 10.5 f_edge, sampled once an edge: flat at W 2 B / f_edge below f_edge / 2."""
    fe, w, bw = 50e6, 3e-30, 525e6
    grid = np.linspace(1e3, bw, 200001)
    f = np.array([1e4, 1e6, 2e7])
    s = fold(f, grid, np.full(grid.size, w), fe)
    assert s == pytest.approx(np.full(3, w * 2 * bw / fe), rel=1e-3, abs=0)
    narrow = fold(f, np.logspace(3, 9, 601), np.where(np.logspace(3, 9, 601) < 1e6, w, 1e-300), fe)
    assert narrow[0] == pytest.approx(w, rel=1e-6, abs=0)                       # no alias below the band
    with pytest.raises(WaveformError):
        fold(f, np.logspace(3, 7, 41), np.full(41, w), fe)               # grid stops below f_edge
    with pytest.raises(WaveformError):
        fold(np.array([3e7]), grid, np.full(grid.size, w), fe)            # above f_edge / 2


def test_capacitance_from_two_frequencies():
    f = np.logspace(3, 9.5, 66)
    c, g = 12e-15, 40e-6
    y = np.abs(g + 1j * 2 * np.pi * f * c)
    cc, gg = capacitance(f, y, 2e8, 2e9)
    assert cc == pytest.approx(c, rel=1e-3, abs=0)
    assert gg == pytest.approx(g, rel=1e-2, abs=0)
    with pytest.raises(WaveformError):
        capacitance(f, np.full(f.size, 1e-5), 2e8, 2e9)                  # a resistor: no C
    with pytest.raises(WaveformError):
        capacitance(f, y, 2e8, 1e10)                                     # outside the grid


def ramp_wave(t, t_x, slew, lo=0.0, hi=1.8, rise=True):
    """A node that crosses mid-swing at t_x with |dv/dt| = slew, flat outside the ramp."""
    mid = 0.5 * (lo + hi)
    v = mid + (t - t_x) * slew * (1 if rise else -1)
    return np.clip(v, lo, hi)


def test_slew_of_both_directions():
    t = np.arange(0, 2e-9, 2e-12)
    for rise in (True, False):
        v = ramp_wave(t, 1.0e-9, 2.5e10, rise=rise)
        x = edge_before(t, v, 0.9, "rise" if rise else "fall", 2e-9)
        assert x == pytest.approx(1.0e-9, abs=1e-14)
        assert slew_at(t, v, x, 0.9, 0.18) == pytest.approx(2.5e10, rel=1e-6, abs=0)


def test_walk_back_finds_each_stage_before_the_next():
    t = np.arange(0, 4e-9, 1e-12)
    # two pulses: b rises then falls, c (an inverter after b) falls then rises
    waves = {"b": np.minimum(ramp_wave(t, 1.05e-9, 2e10), ramp_wave(t, 3.05e-9, 2e10, rise=False)),
             "c": np.maximum(ramp_wave(t, 1.1e-9, 4e10, rise=False), ramp_wave(t, 3.1e-9, 4e10))}
    rec = walk_back(t, {"b": waves["b"], "c": waves["c"]}, [("b", "rise"), ("c", "fall")], 4e-9)
    assert [r["t"] for r in rec] == pytest.approx([1.05e-9, 1.1e-9], abs=1e-14)
    assert [r["slew"] for r in rec] == pytest.approx([2e10, 4e10], rel=1e-6, abs=0)
    rec = walk_back(t, {"b": waves["b"], "c": waves["c"]}, [("b", "fall"), ("c", "rise")], 4e-9)
    assert [r["t"] for r in rec] == pytest.approx([3.05e-9, 3.1e-9], abs=1e-14)
    with pytest.raises(WaveformError):                                   # no rise of b before 1.1 ns
        walk_back(t, {"b": waves["b"], "c": waves["c"]}, [("b", "rise"), ("c", "fall")], 1.08e-9)
    with pytest.raises(WaveformError):
        walk_back(t, {"b": waves["b"]}, [("b", "rise"), ("c", "fall")], 4e-9)


def test_a_node_that_does_not_move_fails():
    with pytest.raises(WaveformError):
        mid_level(np.full(10, 0.9))
    with pytest.raises(WaveformError):
        edge_before(np.arange(10.0), np.full(10, 0.0), 0.5, "up", 9.0)
