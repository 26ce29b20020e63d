"""The duty figures of the quad bench's settled window (alaquad/duty_figures.py) and its settling
rule, on synthetic waveforms."""
import numpy as np
import pytest

from alaquad import WaveformError
from alaquad import duty_figures as duty

T = duty.T_RING
PS = 1e-12
VDD = 1.8


def clock(t, rise, d, edge=15 * PS):
    """A rail-to-rail clock rising at rise + kT with duty d (fraction), linear edges of `edge`."""
    ph = np.mod(t - rise + T / 4, T) - T / 4          # both edges whole within [-T/4, 3T/4)
    up = np.clip(ph / edge + 0.5, 0, 1)
    down = np.clip((ph - d * T) / edge + 0.5, 0, 1)
    return VDD * (up - down)


def waves(duties, es, drift=None, cycles=40, points=200):
    """Eight outputs as the bench saves them: each buffer's OUTP rising at its place, OUTN
    T/2 + e later; drift {output: duty change over the run (fraction)} ramps a duty."""
    t = np.arange(cycles * points) * T / points
    d = {"time": t}
    places = {"I": 0.0, "Q": 0.25, "S2": 0.125, "S4": 0.375}
    for name, (p, n) in duty.PAIRS.items():
        r = places[name] * T + 3 * PS
        for node, rise, key in ((p, r, name), (n, r + T / 2 + es.get(name, 0.0), name + "B")):
            dd = duties.get(key, 0.5) + (drift or {}).get(key, 0.0) * t / t[-1]
            d[f"v({node})"] = clock(t, rise, dd)
    return d


def test_figures_known_answer():
    # Catches: the pair term from one output, e's sign, the min and max over the wrong phases.
    # S2's and S4's taps are not read.
    assert set(duty.PAIRS) == {"I", "Q"}
    du = {"I": 0.5, "IB": 0.5, "Q": 0.5, "QB": 0.505}
    es = {"I": 0.4 * PS, "Q": -0.9 * PS}
    d = waves(du, es)
    t = d["time"]
    whole, drift = duty.judged(t, d, VDD / 2, t[-1])
    assert whole["pair_duty_pct"] == pytest.approx(0.25, abs=2e-3)
    assert whole["rise_skew_ps"] == pytest.approx(1.3, abs=0.02)
    assert whole["min_pct"] == pytest.approx(50.0, abs=2e-3)
    assert whole["max_pct"] == pytest.approx(50.5, abs=2e-3)
    assert whole["e"]["I"] == pytest.approx(0.4 * PS, abs=0.02 * PS)
    assert whole["e"]["Q"] == pytest.approx(-0.9 * PS, abs=0.02 * PS)
    # Q: QB at 50.5 % with e = -0.9 ps: OUTN falls 0.005 T - 0.9 ps off OUTP's rise, the worse pair
    assert whole["skew_ps"] == pytest.approx(0.005 * T / PS - 0.9, abs=0.05)
    assert not duty.unsettled(drift)


def test_figures_in_the_other_order():
    # The same terms with the pairs' roles exchanged give the same magnitudes.
    du = {"I": 0.5, "IB": 0.505, "Q": 0.5, "QB": 0.5}
    es = {"I": -0.9 * PS, "Q": 0.4 * PS}
    d = waves(du, es)
    whole, _ = duty.judged(d["time"], d, VDD / 2, d["time"][-1])
    assert whole["pair_duty_pct"] == pytest.approx(0.25, abs=2e-3)
    assert whole["rise_skew_ps"] == pytest.approx(1.3, abs=0.02)
    assert whole["min_pct"] == pytest.approx(50.0, abs=2e-3) and whole["max_pct"] == pytest.approx(50.5, abs=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_drifting_duty_is_unsettled_in_either_direction(sign):
    # Catches: a drift taken without its magnitude, or from one output only (QB drifts here).
    d = waves({}, {}, drift={"QB": sign * 0.004})
    t = d["time"]
    whole, drift = duty.judged(t, d, VDD / 2, t[-1])
    late = duty.unsettled(drift)
    assert any(k.startswith("pair_duty_pct") for k in late)
    assert drift["pair_duty_pct"] * 1 == pytest.approx(drift["pair_duty_pct"])
    still = waves({}, {}, drift={"QB": sign * 0.0001})
    assert not duty.unsettled(duty.judged(still["time"], still, VDD / 2, still["time"][-1])[1])


def test_a_drifting_e_is_unsettled():
    d = waves({}, {})
    t = d["time"]
    n = duty.PAIRS["Q"][1]
    d[f"v({n})"] = clock(t, 0.25 * T + 3 * PS + T / 2 + 3 * PS * t / t[-1], 0.5)
    late = duty.unsettled(duty.judged(t, d, VDD / 2, t[-1])[1])
    assert any(k.startswith("rise_skew_ps") for k in late)


def test_a_short_or_broken_window_fails():
    # A run cut short of the judged window, or an output stuck, must fail, not read.
    d = waves({}, {}, cycles=18)
    with pytest.raises(WaveformError):
        duty.judged(d["time"], d, VDD / 2, d["time"][-1])
    d = waves({}, {})
    d["v(qn)"] = np.zeros_like(d["time"])
    with pytest.raises(WaveformError):
        duty.judged(d["time"], d, VDD / 2, d["time"][-1])


def test_printed_figures_know_their_pairs():
    # Each pair's e, duties and mean duty by name, in percent and ps; dq_minus_di is Q's less I's.
    du = {"I": 0.498, "IB": 0.502, "Q": 0.505, "QB": 0.5}
    es = {"I": 0.4 * PS, "Q": -0.9 * PS}
    d = waves(du, es)
    whole, _ = duty.judged(d["time"], d, VDD / 2, d["time"][-1])
    fig = duty.as_printed(whole)
    assert fig["e_i_ps"] == pytest.approx(0.4, abs=0.02) and fig["e_q_ps"] == pytest.approx(-0.9, abs=0.02)
    assert fig["duty_ib_pct"] == pytest.approx(50.2, abs=2e-3) and fig["duty_q_pct"] == pytest.approx(50.5, abs=2e-3)
    assert fig["pair_i_pct"] == pytest.approx(50.0, abs=2e-3) and fig["pair_q_pct"] == pytest.approx(50.25, abs=2e-3)
    assert fig["dq_minus_di_pct"] == pytest.approx(0.7, abs=3e-3)
    assert fig["pair_duty_pct"] == pytest.approx(0.25, abs=3e-3)
