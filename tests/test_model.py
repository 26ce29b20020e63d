"""The behavioural loop (model/): its loop gain on known answers, and the closed loop in ngspice.

The closed-loop tests run model/run_model.py at the plan's values (it must
lock) and with the pump's sign reversed (it must not), so that a sign error
anywhere in the loop fails one of them. Each run takes about 10 to 20 s.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop_gain  # noqa: E402
import run_model  # noqa: E402

RUNNER = ROOT / "model" / "run_model.py"


def run(tmp_path, *options):
    res = subprocess.run([sys.executable, str(RUNNER), "--run-dir", str(tmp_path / "run"), *options],
                         capture_output=True, text=True, timeout=300)
    figures = {}
    for line in res.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return res, figures


# ------------------------------------------------------------- loop gain

def test_loop_gain_at_the_plan():
    # Hand value: ugb = Icp*Kvco*R/N = 50 uA * 156.25 MHz/V * 25 kOhm / 15 = 13.0 Mrad/s, less the
    # zero and pole: 1.96 MHz; margin atan(wu R C1) - atan(wu R C1 C2/(C1+C2)) = 62.4 deg.
    # Catches a factor of 2 or 2*pi in Kvco, Icp or N, and a swapped zero and pole.
    p = loop_gain.load_params()
    ugb, pm, icp, kvco, v = loop_gain.ugb_pm(p)
    assert v == pytest.approx(0.762, abs=1e-4)
    assert kvco == pytest.approx(156.25e6, rel=1e-6)
    assert icp == pytest.approx(50e-6, rel=1e-9)
    assert ugb == pytest.approx(1.960e6, rel=0.01)
    assert pm == pytest.approx(62.37, abs=0.3)


def test_loop_gain_filter_resistor_fault_loses_the_margin():
    # Design review D8: the resistor drawn with w and l exchanged (about 22 ohm) leaves a double
    # integrator: ugb near 1 MHz, margin near 0.
    p = loop_gain.load_params(overrides=["r=22"])
    ugb, pm, *_ = loop_gain.ugb_pm(p)
    assert ugb == pytest.approx(0.996e6, rel=0.02)
    assert abs(pm) < 1


def test_loop_gain_reversed_pump_has_no_margin():
    p = loop_gain.load_params(overrides=["cp_sign=-1"])
    assert loop_gain.ugb_pm(p)[1] < 0


def test_band_that_cannot_reach_the_target_is_refused():
    # Band 2 ends at 732.5 MHz: no control voltage gives 750 MHz.
    p = loop_gain.load_params(overrides=["band=2"])
    with pytest.raises(ValueError, match="does not reach"):
        loop_gain.lock_vctrl(p)


@pytest.mark.parametrize("override", ["f_band=[[1,2,3]]", "band=9", "c1=0", "nosuch=1", "r"])
def test_garbled_parameters_are_refused(override):
    with pytest.raises((ValueError, KeyError)):
        loop_gain.load_params(overrides=[override])


def test_deck_parameter_that_finds_no_line_is_refused(tmp_path):
    with pytest.raises(run_model.ModelError, match="nosuch"):
        run_model.write_deck({"nosuch": 1.0}, tmp_path / "deck.sp")


# ------------------------------------------------------------ closed loop

def test_loop_locks_at_the_plan(tmp_path):
    res, f = run(tmp_path)
    assert res.returncode == 0, res.stdout + res.stderr
    assert f["locked"] == 1
    assert f["phase_err_ps"] < 100
    assert f["phase_pp_ps"] < 10
    # started 2 ns and 50 mV off: it must have moved, and settled well inside the run
    assert 0.05 < f["lock_us"] < 2.0
    # locked where the fitted curve gives 750 MHz (the integration's few-mV warp allowed):
    # a band-bit order or a curve that differs between vco.va and loop_gain.py shows here
    assert f["vctrl_final_v"] == pytest.approx(f["vlock_v"], abs=0.015)
    assert 1 <= f["ugb_mhz"] <= 3 and f["pm_deg"] >= 50


def test_loop_with_the_pump_reversed_does_not_lock(tmp_path):
    res, f = run(tmp_path, "--cp-sign=-1")
    assert res.returncode == 2, res.stdout + res.stderr
    assert f["locked"] == 0
    assert f["phase_err_ps"] >= 100 or f["phase_pp_ps"] >= 10
    assert math.isinf(f["lock_us"])
    # the loop runs away to the pump's window limit, not to the locked point
    assert abs(f["vctrl_final_v"] - f["vlock_v"]) > 0.3


def test_deck_alone_runs_at_the_plan():
    # The deck's own .param values are the plan's, so that `ngspice -b model/pll_model.sp` (with
    # vco.osdi beside it) runs the same loop as run_model.py with model/plan.json.
    want, _ = run_model.deck_params(loop_gain.load_params())
    have = {}
    for line in (ROOT / "model" / "pll_model.sp").read_text().splitlines():
        if line.startswith(".param "):
            name, _, value = line[len(".param "):].partition(" = ")
            have[name] = float(value)
    assert set(have) == set(want)
    for name, value in want.items():
        assert have[name] == pytest.approx(value, rel=1e-9, abs=1e-15), name
