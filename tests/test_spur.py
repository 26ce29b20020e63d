"""spur_dbc: sidebands of synthetic phase-modulated clocks with a known level."""

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import jv

from alaquad import WaveformError, spur_dbc, spur_levels

FREF = 50e6
FC = 750e6


def beta_for(dbc):
    """Phase-modulation index whose first sidebands stand `dbc` below the carrier: J1(b)/J0(b)."""
    return brentq(lambda b: jv(1, b) / jv(0, b) - 10 ** (dbc / 20), 1e-6, 1.0)


def sim_grid(stop=0.5e-6, seed=7):
    """Unequal time steps of 2 to 8 ps, as a simulator's."""
    steps = np.random.default_rng(seed).uniform(2e-12, 8e-12, int(stop / 2e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def test_phase_modulated_sine_at_minus_40_dbc():
    # Catches: a factor of 2 in amplitude (6 dB) or power taken for amplitude (-80 or -20 dBc).
    t = sim_grid()
    v = 0.9 + 0.9 * np.sin(2 * np.pi * FC * t + beta_for(-40) * np.sin(2 * np.pi * FREF * t))
    s = spur_levels(t, v, FREF, FC)
    assert s["lower_dbc"] == pytest.approx(-40, abs=0.5)
    assert s["upper_dbc"] == pytest.approx(-40, abs=0.5)
    assert spur_dbc(t, v, FREF, FC) == pytest.approx(-40, abs=0.5)
    assert s["carrier"] == pytest.approx(0.9, rel=0.01)
    assert s["cycles"] == 24


def test_square_clock_harmonics_do_not_fold_onto_the_sidebands():
    # Catches: aliasing of a sharp clock's harmonics (a 52 % duty clock has even harmonics) read as spur.
    t = sim_grid()
    phase = 2 * np.pi * FC * t + beta_for(-50) * np.sin(2 * np.pi * FREF * t)
    v = 0.9 + 0.9 * np.tanh(8 * (np.sin(phase) + 0.06))          # about 52 % duty, 20 ps edges
    assert spur_dbc(t, v, FREF, FC) == pytest.approx(-50, abs=0.5)
    clean = 0.9 + 0.9 * np.tanh(8 * (np.sin(2 * np.pi * FC * t) + 0.06))
    assert spur_dbc(t, clean, FREF, FC) < -90


@pytest.mark.parametrize("low, high", [(-30, -40), (-40, -30)])
def test_larger_side_in_both_orders(low, high):
    # Catches: one side only measured, the sides exchanged, or the smaller one taken.
    t = sim_grid()
    v = (np.sin(2 * np.pi * FC * t) + 10 ** (low / 20) * np.sin(2 * np.pi * (FC - FREF) * t + 1.0)
         + 10 ** (high / 20) * np.sin(2 * np.pi * (FC + FREF) * t + 2.0))
    s = spur_levels(t, v, FREF, FC)
    assert s["lower_dbc"] == pytest.approx(low, abs=0.1)
    assert s["upper_dbc"] == pytest.approx(high, abs=0.1)
    assert s["spur_dbc"] == pytest.approx(-30, abs=0.1)


def test_window_of_whole_reference_cycles_in_lock():
    # Catches: a window that takes in the unlocked start (a large spur there must not count).
    t = sim_grid(1.0e-6)
    beta = np.where(t < 0.4e-6, beta_for(-20), beta_for(-45))
    v = np.sin(2 * np.pi * FC * t + beta * np.sin(2 * np.pi * FREF * t))
    s = spur_levels(t, v, FREF, FC, t_start=0.4e-6)
    assert s["spur_dbc"] == pytest.approx(-45, abs=0.5)
    assert s["cycles"] == 29 and s["t_start"] >= 0.4e-6
    assert spur_dbc(t, v, FREF, FC) > -42                     # the whole run sees the start


def test_too_few_cycles_and_bad_input_fail():
    # Catches: a spur printed from a window too short to separate the sidebands from the carrier.
    t = sim_grid(0.15e-6)
    v = np.sin(2 * np.pi * FC * t)
    with pytest.raises(WaveformError, match="7 whole reference cycles"):
        spur_dbc(t, v, FREF, FC)
    with pytest.raises(WaveformError, match="f_ref < f_carrier"):
        spur_dbc(t, v, FC, FREF)
    v[100] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        spur_dbc(t, v, FREF, FC, min_cycles=6)
