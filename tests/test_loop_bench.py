"""The loop bench's own measurements (benches/loop.py): the run in lock's correction and start."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_DIR": str(tmp_path_factory.mktemp("loop")), "SIGNOFF_VDD": "1.8",
           "SIGNOFF_CORNER": "tt"}
    mp = pytest.MonkeyPatch()
    for k, v in env.items():
        mp.setenv(k, v)
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    yield mod
    mp.undo()


ERR = np.array([-38.2, -41.0, -41.3, -40.2, -36.8, -37.7, -36.7, -35.7, -35.6, -35.0]) * 1e-12


@pytest.mark.parametrize("gain", [1.0, 2.0, -1.0])
def test_charge_slope_reads_the_pump_gain_and_its_sign(loop, gain):
    # net pulse width = gain x (error - static error): the slope is the gain, with either sign
    width = gain * (ERR + 31.8e-12)
    slope, se, r = loop.charge_slope(width, ERR)
    assert slope == pytest.approx(gain, rel=1e-9)
    assert se == pytest.approx(0, abs=1e-9)
    assert r == pytest.approx(np.sign(gain), abs=1e-9)


def test_charge_slope_of_noisy_widths_has_a_standard_error(loop):
    noise = np.array([1, -1, 1, -1, 1, -1, 1, -1, 1, -1]) * 0.5e-12
    slope, se, _ = loop.charge_slope(ERR + 31.8e-12 + noise, ERR)
    assert 0.5 < slope < 1.5 and 0 < se < 0.5


@pytest.mark.parametrize("width, err", [
    (np.zeros(9), ERR),                       # one width short
    (np.zeros(2), ERR[:2]),                   # too few edges
    (np.zeros(10), np.full(10, -30e-12)),     # errors that do not vary
])
def test_charge_slope_refuses_what_it_cannot_judge(loop, width, err):
    with pytest.raises(loop.WaveformError):
        loop.charge_slope(width, err)


def test_settled_state_is_read_one_ns_before_the_last_paired_edge(loop):
    t = np.linspace(0, 100e-9, 10001)
    w = {"time": t, "v(vctrl)": 1.0 + 1e6 * t, "v(xpll.xlpf.nc1)": 0.5 + 1e6 * t}
    ref = np.array([20e-9, 40e-9, 60e-9, 80e-9])
    err = np.array([-5e-12, -4e-12, -3e-12])        # the last edge (80 ns) is not paired
    v, v1, e = loop.settled_state(w, err, ref)
    assert v == pytest.approx(1.0 + 1e6 * 59e-9) and v1 == pytest.approx(0.5 + 1e6 * 59e-9)
    assert e == pytest.approx(-3e-12)
