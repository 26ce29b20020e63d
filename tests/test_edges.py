"""crossings: interpolated times of a known waveform, edge direction, hysteresis, bad inputs."""

import numpy as np
import pytest

from alaquad import WaveformError, crossings

F = 750e6
T = 1 / F


def sine(n_periods=10, per_period=37, phase=0.3):
    t = np.arange(n_periods * per_period + 1) * (T / per_period)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * F * t + phase)


def test_rise_and_fall_of_a_sine_at_known_times():
    # Catches: rise and fall exchanged, a half-sample offset, interpolation off by a factor.
    t, v = sine()
    phase = 0.3
    want_rise = (np.arange(10) + 1 - phase / (2 * np.pi)) * T      # sin argument = 2 pi k
    want_fall = (np.arange(10) + 0.5 - phase / (2 * np.pi)) * T    # sin argument = pi + 2 pi k
    rise = crossings(t, v, 0.9, "rise")
    fall = crossings(t, v, 0.9, "fall")
    np.testing.assert_allclose(rise, want_rise[want_rise < t[-1]], atol=2e-14)  # 37 samples a period
    np.testing.assert_allclose(fall, want_fall[want_fall < t[-1]], atol=2e-14)
    both = crossings(t, v, 0.9, "both")
    np.testing.assert_array_equal(both, np.sort(np.concatenate([rise, fall])))


def test_linear_interpolation_is_exact_on_a_ramp():
    # Catches: the crossing taken at a sample instead of between samples, or the fraction inverted.
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.2, 0.0])
    assert crossings(t, v, 0.45)[0] == pytest.approx(1.25)
    assert crossings(t, v, 0.45, "fall")[0] == pytest.approx(2 + 0.75 / 1.2)


def test_level_moves_the_crossing_the_right_way():
    # Catches: a sign error in the interpolation (a higher level must rise later and fall earlier).
    t, v = sine(phase=0.1 - np.pi / 2)  # starts near the trough, so both levels see the same edges
    assert (crossings(t, v, 1.2) > crossings(t, v, 0.9)).all()
    assert (crossings(t, v, 1.2, "fall") < crossings(t, v, 0.9, "fall")).all()


def test_hysteresis_gives_one_crossing_on_a_noisy_slow_edge():
    # Catches: noise counted as extra edges (a factor of 2 or more on a frequency), or hysteresis
    # that moves the edge away from the level.
    t = np.linspace(0, 2e-9, 4001)
    ramp = np.where(t < 1e-9, t / 1e-9, 2 - t / 1e-9) * 1.8             # up 0..1.8 V, then down
    noise = 0.02 * np.sin(2 * np.pi * 20e9 * t)                        # 20 mV ringing, 50 ps period
    v = ramp + noise
    assert crossings(t, v, 0.9).size > 1                              # without it: several
    rise = crossings(t, v, 0.9, "rise", hysteresis=0.1)
    fall = crossings(t, v, 0.9, "fall", hysteresis=0.1)
    assert rise.size == 1 and fall.size == 1
    # Within the time that the noise can shift a 1.8 V/ns edge: 20 mV -> 11 ps.
    assert abs(rise[0] - 0.5e-9) < 12e-12
    assert abs(fall[0] - 1.5e-9) < 12e-12


def test_hysteresis_keeps_real_edges():
    # Catches: a band so handled that it eats whole cycles of a clean clock.
    t, v = sine()
    np.testing.assert_allclose(crossings(t, v, 0.9, "rise", hysteresis=0.3), crossings(t, v, 0.9, "rise"))
    assert crossings(t, v, 0.9, "rise", hysteresis=1.9).size == 0    # a band wider than the swing


@pytest.mark.parametrize("t, v, words", [
    ([0.0], [1.0], "at least 2"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "3 points but v has 2"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "NaN"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "not strictly increasing"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "not strictly increasing"),
])
def test_bad_input_fails(t, v, words):
    # Catches: a garbled waveform measured as if it were good.
    with pytest.raises(WaveformError, match=words):
        crossings(t, v, 0.5)


def test_unknown_edge_name_fails():
    # Catches: a misspelt direction silently read as "rise".
    with pytest.raises(WaveformError, match="edge must be"):
        crossings([0, 1], [0, 1], 0.5, "rising")
