"""The pairs' terms of the quadrature after trim (design review C1), on synthetic edges.

rise_edge_error: e = t(N rising) - t(P rising) - T/2 of one buffer's pair.
pair_duty_term: ((dQ + dQB) - (dI + dIB)) / 2, percent.
The last tests check by hand, on synthetic square waves, that these are the row's own terms: a
detector that averages XOR(I, Q), XOR(IB, QB) against XOR(I, QB), XOR(IB, Q) (the symmetric
qdet's two gates, taken as ideal logic) is nulled by moving the Q pair, as the trim does, and the
worst rising-edge spacing that the project's quadrature_error then reads is
180 deg x pair_duty_pct / 100 + 180 deg x (|eI| + |eQ|) / T.
"""

import numpy as np
import pytest

from alaquad import WaveformError, duty_cycle, pair_duty_term, quadrature_error, rise_edge_error

T = 1 / 750e6
CYCLES = 24
PS = 1e-12


def pair(e=0.0, cycles=CYCLES, start=0.3e-9):
    """Rising edges of P at start + k T and of N at start + k T + T/2 + e."""
    p = start + T * np.arange(cycles + 1)
    return p, p + T / 2 + e


# ---------------------------------------------------------------- rise_edge_error

@pytest.mark.parametrize("e", [3 * PS, -3 * PS])
def test_rise_edge_error_known_value_both_signs(e):
    # Catches: the sign swapped (N late must read positive), P and N exchanged (reads -e), and a
    # factor of 2 (e against 2e, or T in place of T/2).
    p, n = pair(e)
    r = rise_edge_error(p, n)
    assert r["e"] == pytest.approx(e, abs=1e-16)
    assert r["cycles"] == CYCLES
    # P and N exchanged: N's rise is then the cycle's start, and P's lies at T/2 - e
    assert rise_edge_error(n[:-1], p[1:])["e"] == pytest.approx(-e, abs=1e-16)


def test_rise_edge_error_uses_each_cycles_own_period():
    # Catches: a fixed nominal period (a ring 1 % off 750 MHz would read T/200 = 6.7 ps of e).
    p = 0.3e-9 + 1.01 * T * np.arange(CYCLES + 1)
    n = p + 1.01 * T / 2 + 2 * PS
    assert rise_edge_error(p, n)["e"] == pytest.approx(2 * PS, abs=1e-16)


def test_rise_edge_error_averages_over_the_cycles():
    # Catches: one cycle read in place of the mean.
    p, n = pair()
    n = n + np.where(np.arange(n.size) % 2, 4 * PS, 0.0)
    assert rise_edge_error(p, n)["e"] == pytest.approx(4 * PS * (CYCLES // 2) / CYCLES, abs=1e-16)


def test_rise_edge_error_rejects_falls_missing_edges_and_short_runs():
    # Catches: N's falling edges passed for its rising ones (at 50 % duty they sit near P's rise,
    # a quarter period or more off), a lost edge, a repeated edge, NaN, and too few cycles.
    p, n = pair()
    n_fall = p + T * 0.02                    # N falls just after P rises
    with pytest.raises(WaveformError, match="more than a quarter period"):
        rise_edge_error(p, n_fall)
    with pytest.raises(WaveformError, match="holds 0 rising edges of N"):
        rise_edge_error(p, np.delete(n, 6))
    with pytest.raises(WaveformError, match="holds 2 rising edges of N"):
        rise_edge_error(p, np.sort(np.append(n, n[6] + 0.1 * T)))
    with pytest.raises(WaveformError, match="NaN"):
        rise_edge_error(p, np.where(np.arange(n.size) == 3, np.nan, n))
    with pytest.raises(WaveformError, match="at least 21"):
        rise_edge_error(*pair(cycles=19))
    assert rise_edge_error(*pair(1 * PS, cycles=3), min_cycles=3)["e"] == pytest.approx(1 * PS, abs=1e-16)


# ---------------------------------------------------------------- pair_duty_term

def test_pair_duty_term_known_value_both_orders():
    # Catches: the pairs exchanged (sign), a missing /2, and a term taken from one output alone.
    assert pair_duty_term(50.0, 50.0, 50.0, 50.5) == pytest.approx(0.25)
    assert pair_duty_term(50.0, 50.5, 50.0, 50.0) == pytest.approx(-0.25)
    assert pair_duty_term(49.0, 51.0, 50.3, 49.7) == pytest.approx(0.0)     # each pair sums to 100
    assert pair_duty_term(49.0, 49.0, 51.0, 51.0) == pytest.approx(2.0)
    assert pair_duty_term(51.0, 51.0, 49.0, 49.0) == pytest.approx(-2.0)


def test_pair_duty_term_rejects_fractions_nan_and_dead_clocks():
    # Catches: duties passed as fractions (0.5 would read as a 0.0 % term), NaN, a dead output.
    with pytest.raises(WaveformError, match="within 10..90"):
        pair_duty_term(0.5, 0.5, 0.5, 0.505)
    with pytest.raises(WaveformError, match="within 10..90"):
        pair_duty_term(50.0, 50.0, 0.0, 50.0)
    with pytest.raises(WaveformError, match="NaN"):
        pair_duty_term(50.0, np.nan, 50.0, 50.0)


# ---------------------------------------------------------------- the row's own terms (C1)

GRID = 40000          # points a period of the synthetic waveforms (33 fs)


def square(t, rise, duty):
    """1 where a clock that rises at `rise` (mod T) with `duty` (fraction) is high."""
    return (np.mod(t - rise, T) < duty * T).astype(float)


def detector(s, d, e_i, e_q):
    """Mean of VX - VXB in units of VDD for a shift s of the Q pair: the symmetric detector's XOR
    (I, Q and IB, QB) against its XNOR (I, QB and IB, Q), as ideal gates, averaged over one period."""
    t = (np.arange(GRID) + 0.5) * T / GRID
    i = square(t, 0.0, d["I"])
    ib = square(t, T / 2 + e_i, d["IB"])
    q = square(t, T / 4 + s, d["Q"])
    qb = square(t, 3 * T / 4 + s + e_q, d["QB"])
    xor = lambda a, b: np.abs(a - b)
    return float(((xor(i, q) + xor(ib, qb)) - (xor(i, qb) + xor(ib, q))).mean() / 2)


def trimmed(d, e_i, e_q):
    """The Q pair's shift that nulls the detector (bisection, as a continuous trim would)."""
    lo, hi = -T / 8, T / 8
    for _ in range(60):
        mid = (lo + hi) / 2
        if detector(mid, d, e_i, e_q) > 0:
            hi = mid
        else:
            lo = mid
    return (lo + hi) / 2


def edges_of(s, d, e_i, e_q, cycles=CYCLES):
    k = np.arange(cycles + 1) * T
    i_r = k
    ib_r = k + T / 2 + e_i
    q_r = k + T / 4 + s
    qb_r = k + 3 * T / 4 + s + e_q
    falls = {"I": i_r + d["I"] * T, "IB": ib_r + d["IB"] * T, "Q": q_r + d["Q"] * T, "QB": qb_r + d["QB"] * T}
    return {"I": i_r, "IB": ib_r, "Q": q_r, "QB": qb_r}, falls


CASES = [
    # duties (fractions), eI, eQ: each term alone, and both with either sign and order
    ({"I": 0.50, "IB": 0.50, "Q": 0.50, "QB": 0.505}, 0.0, 0.0),
    ({"I": 0.50, "IB": 0.505, "Q": 0.50, "QB": 0.50}, 0.0, 0.0),
    ({"I": 0.50, "IB": 0.50, "Q": 0.50, "QB": 0.50}, 1.3 * PS, 0.0),
    ({"I": 0.50, "IB": 0.50, "Q": 0.50, "QB": 0.50}, 0.8 * PS, -0.5 * PS),
    ({"I": 0.50, "IB": 0.50, "Q": 0.50, "QB": 0.50}, -0.5 * PS, 0.8 * PS),
    ({"I": 0.492, "IB": 0.499, "Q": 0.507, "QB": 0.498}, -2.0 * PS, 3.0 * PS),
    ({"I": 0.507, "IB": 0.498, "Q": 0.492, "QB": 0.499}, 3.0 * PS, -2.0 * PS),
    ({"I": 0.49, "IB": 0.49, "Q": 0.49, "QB": 0.49}, 0.0, 0.0),
]


@pytest.mark.parametrize("d, e_i, e_q", CASES)
def test_after_trim_the_worst_spacing_is_the_two_terms(d, e_i, e_q):
    # Catches: a budget term that is not the row's own (a factor of 2 on either term, the pair duty
    # term from one output, e taken as a crossing skew), and a sign that lets the terms cancel.
    s = trimmed(d, e_i, e_q)
    rise, fall = edges_of(s, d, e_i, e_q)
    q = quadrature_error(rise["I"], rise["Q"], rise["IB"], rise["QB"])
    duty = {k: duty_cycle(rise[k], fall[k]) for k in rise}
    pair_duty_pct = abs(pair_duty_term(duty["I"], duty["IB"], duty["Q"], duty["QB"]))
    ei = rise_edge_error(rise["I"], rise["IB"])["e"]
    eq = rise_edge_error(rise["Q"], rise["QB"])["e"]
    assert ei == pytest.approx(e_i, abs=1e-17) and eq == pytest.approx(e_q, abs=1e-17)
    rise_skew_ps = (abs(ei) + abs(eq)) / PS
    budget_deg = 180 * pair_duty_pct / 100 + 180 * rise_skew_ps * PS / T
    assert q["worst_deg"] == pytest.approx(budget_deg, abs=0.005)


def test_a_common_duty_error_moves_no_rising_edge():
    # Design review C1: both pairs at 49 % read 13.3 ps of crossing skew but 0.00 deg after trim.
    d = {"I": 0.49, "IB": 0.49, "Q": 0.49, "QB": 0.49}
    s = trimmed(d, 0.0, 0.0)
    rise, _ = edges_of(s, d, 0.0, 0.0)
    assert quadrature_error(rise["I"], rise["Q"], rise["IB"], rise["QB"])["worst_deg"] == pytest.approx(0.0, abs=0.005)
    assert (0.5 - 0.49) * T / PS == pytest.approx(13.33, abs=0.01)


def test_the_architecture_budget_figures():
    # The budget's own numbers (architecture, quadrature and duty): 0.25 % is 0.45 deg and
    # 1.3 ps is 0.18 deg at 750 MHz; dQB 0.5 % high alone leaves 0.45 deg.
    d = {"I": 0.50, "IB": 0.50, "Q": 0.50, "QB": 0.505}
    s = trimmed(d, 0.0, 0.0)
    rise, _ = edges_of(s, d, 0.0, 0.0)
    assert quadrature_error(rise["I"], rise["Q"], rise["IB"], rise["QB"])["worst_deg"] == pytest.approx(0.45, abs=0.005)
    assert 180 * 1.3 * PS / T == pytest.approx(0.1755, abs=1e-4)
