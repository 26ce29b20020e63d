"""The duty figures of the I and Q tap buffers over a window (design review C1, B5).

The quad bench (benches/quad.py) reads them over its settled, untrimmed window before the trim
search: the spine loads, mid code, the detector's gates, at least 20 cycles.

    pair_figures(t, d, half, t0, t1, min_cycles) -> dict
        d: {"v(ip)": array, ...} as the bench saves the outputs (PAIRS); half: the threshold (V).
        Every duty (%), e (s) and crossing skew (s) of each buffer, each pair's mean duty, and
        min_pct, max_pct (least and greatest duty of I, IB, Q, QB), pair_duty_pct
        (|(dQ + dQB) - (dI + dIB)| / 2), rise_skew_ps (|eI| + |eQ|, e = t(OUTN rising) -
        t(OUTP rising) - T/2; I: CLK_I is OUTP, CLK_IB OUTN), skew_ps (the largest |OUTP rise -
        OUTN fall| or |OUTP fall - OUTN rise| of the I and Q buffers).
    judged(t, d, half, t_end, cycles) -> (figures over the last `cycles` ring cycles before
        t_end, {name: second half less first} of the five row figures)
    unsettled(drift) -> the row figures whose drift exceeds DRIFT_TOL, with their drift
Raises WaveformError where an edge is missing, doubled or out of order (alaquad.measure).
"""
from __future__ import annotations

from .edges import crossings
from .measure import crossing_skew, duty_cycle, pair_duty_term, rise_edge_error, worst_abs

F_RING = 750e6
T_RING = 1 / F_RING
# buffer: (OUTP node, OUTN node); I's OUTP is CLK_I, its OUTN CLK_IB
PAIRS = {"I": ("ip", "in"), "Q": ("qp", "qn")}
# Settled over the judged window: each figure's second half less its first within these. The
# noise of a 12-cycle figure with chgtol 1e-15 (first cut, tt) is about 0.005 % of duty and
# 0.05 ps of e, so a half-to-half move of |eI| + |eQ| has about 0.09 ps rms without any
# settling: 0.25 ps (1/5 of the 1.3 ps rows) keeps false alarms near 0.5 %; the duty figures
# take a tenth of duty_match's 0.25 % and 0.05 % (a fortieth of the duty rows' 2 % margin).
# With this release's buffer a 12-cycle e carries 0.07 to 0.1 ps of window noise (tt sample 2,
# 2026-12-22), so the quad bench judges over 49 cycles, halves of 24.
DRIFT_TOL = {"min_pct": 0.05, "max_pct": 0.05, "pair_duty_pct": 0.025, "rise_skew_ps": 0.25,
             "skew_ps": 0.25}
ROWS = tuple(DRIFT_TOL)


def pair_figures(t, d, half: float, t0: float, t1: float, min_cycles: int) -> dict:
    """The duty figures over [t0, t1] (see the module's docstring)."""
    m = (t >= t0 - 1e-9) & (t <= t1)
    tt = t[m]
    duty, e, rf, fr = {}, {}, {}, {}
    for name, (p, n) in PAIRS.items():
        vp, vn = d[f"v({p})"][m], d[f"v({n})"][m]
        pr_all = crossings(tt, vp, half, edge="rise")
        pr, pf = [x[(x >= t0) & (x <= t1)] for x in (pr_all, crossings(tt, vp, half, edge="fall"))]
        # N's edges from 1 ns before the window: the N fall that pairs with the window's first
        # P rise may lie just before it
        nr_all, nf_all = crossings(tt, vn, half, edge="rise"), crossings(tt, vn, half, edge="fall")
        nr, nf = [x[(x >= t0) & (x <= t1)] for x in (nr_all, nf_all)]
        duty[name] = duty_cycle(pr, pf, min_cycles=min_cycles)
        duty[name + "B"] = duty_cycle(nr, nf, min_cycles=min_cycles)
        e[name] = rise_edge_error(pr, nr_all, min_cycles=min_cycles)["e"]
        s = crossing_skew(pr[:-1], pf, nr_all, nf_all, min_cycles=min_cycles - 1)
        rf[name], fr[name] = s["rise_fall"], s["fall_rise"]
    four = [duty[k] for k in ("I", "IB", "Q", "QB")]
    # the largest magnitude over both skews of both buffers
    worst = worst_abs([v for k in PAIRS for v in (rf[k], fr[k])])
    return {
        "min_pct": min(four),
        "max_pct": max(four),
        "pair_duty_pct": abs(pair_duty_term(duty["I"], duty["IB"], duty["Q"], duty["QB"])),
        "rise_skew_ps": 1e12 * (abs(e["I"]) + abs(e["Q"])),
        "skew_ps": 1e12 * abs(worst),
        "duty": duty, "e": e, "rf": rf, "fr": fr,
        "pair_pct": {k: (duty[k] + duty[k + "B"]) / 2 for k in PAIRS},
    }


def judged(t, d, half: float, t_end: float, cycles: int = 25) -> tuple[dict, dict]:
    """(figures over the last `cycles` ring cycles before t_end, drift of the row figures over
    the window's halves)."""
    t0 = t_end - cycles * T_RING
    whole = pair_figures(t, d, half, t0, t_end, min_cycles=20)
    mid = t0 + 0.5 * (t_end - t0)
    a = pair_figures(t, d, half, t0, mid, min_cycles=10)
    b = pair_figures(t, d, half, mid, t_end, min_cycles=10)
    return whole, {k: b[k] - a[k] for k in ROWS}


def unsettled(drift: dict) -> list[str]:
    """The figures whose drift exceeds DRIFT_TOL, with their drift."""
    return [f"{k} moved {v:+.4g} (at most {DRIFT_TOL[k]:g})" for k, v in drift.items()
            if not abs(v) <= DRIFT_TOL[k]]


def as_printed(whole: dict) -> dict[str, float]:
    """The figures the bench prints from pair_figures' dict, by their printed names."""
    fig = {k: whole[k] for k in ROWS}
    for k, v in whole["duty"].items():
        fig[f"duty_{k.lower()}_pct"] = v
    for k in PAIRS:
        fig[f"pair_{k.lower()}_pct"] = whole["pair_pct"][k]
        fig[f"e_{k.lower()}_ps"] = 1e12 * whole["e"][k]
        fig[f"skew_rf_{k.lower()}_ps"] = 1e12 * whole["rf"][k]
        fig[f"skew_fr_{k.lower()}_ps"] = 1e12 * whole["fr"][k]
    fig["dq_minus_di_pct"] = whole["duty"]["Q"] - whole["duty"]["I"]
    return fig


__all__ = ["DRIFT_TOL", "PAIRS", "ROWS", "T_RING", "as_printed", "judged", "pair_figures", "unsettled"]
