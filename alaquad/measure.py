"""The figures of the specification (section 9), measured from edges and waveforms.

Edges are the times, in seconds, of threshold crossings (see edges.py),
in increasing order. Angles are in degrees, periods in seconds.
"""

from __future__ import annotations

import numpy as np
from scipy.signal.windows import flattop

from .errors import WaveformError

SPEC_MIN_CYCLES = 20
"""Section 9: quadrature and duty are averaged over at least 20 cycles."""


def _edges(name: str, edges, least: int) -> np.ndarray:
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1:
        raise WaveformError(f"{name}: edges must be one-dimensional")
    if e.size < least:
        raise WaveformError(f"{name}: {e.size} edge(s); at least {least} are needed")
    if not np.isfinite(e).all():
        raise WaveformError(f"{name}: NaN or infinite edge time")
    if not (np.diff(e) > 0).all():
        raise WaveformError(f"{name}: edge times are not strictly increasing")
    return e


def _values(name: str, values) -> np.ndarray:
    x = np.asarray(values, dtype=float).ravel()
    if x.size == 0:
        raise WaveformError(f"{name}: no values")
    if not np.isfinite(x).all():
        raise WaveformError(f"{name}: NaN or infinite value")
    return x


# ---------------------------------------------------------------- frequency

def periods(edges) -> np.ndarray:
    """The periods between successive edges of one direction: T_k = e[k+1] - e[k]."""
    return np.diff(_edges("periods", edges, 2))


def frequency(edges, min_cycles: int = 2) -> float:
    """Mean frequency over whole cycles, Hz: (number of edges - 1) / (last edge - first edge).

    `edges` are the edges of one direction (e.g. rising). Raises
    WaveformError on fewer than min_cycles + 1 edges.
    """
    e = _edges("frequency", edges, max(min_cycles, 1) + 1)
    return (e.size - 1) / (e[-1] - e[0])


# -------------------------------------------------------------- phase error

def phase_error(ref_edges, fb_edges, period: float) -> np.ndarray:
    """Phase error at the PFD, seconds, one value per paired reference edge.

    Section 9 (lock, settle): the difference between the reference and the
    divided-clock rising edges at the PFD. For each reference rising edge
    that has a feedback rising edge within half a period (|fb - ref| <
    period / 2), the value is fb - ref: positive when the feedback lags.
    Reference edges with no such feedback edge (a missing or far-off
    divided clock) give no value; raises WaveformError when none pairs.
    """
    if not (np.isfinite(period) and period > 0):
        raise WaveformError(f"phase_error: period must be positive, not {period!r}")
    ref = _edges("phase_error (reference)", ref_edges, 1)
    fb = _edges("phase_error (feedback)", fb_edges, 1)
    k = np.searchsorted(fb, ref)                      # fb[k-1] < ref <= fb[k]
    before = fb[np.clip(k - 1, 0, fb.size - 1)] - ref
    after = fb[np.clip(k, 0, fb.size - 1)] - ref
    nearest = np.where(np.abs(after) < np.abs(before), after, before)
    err = nearest[np.abs(nearest) < period / 2]
    if err.size == 0:
        raise WaveformError("phase_error: no reference edge has a feedback edge within half a period")
    return err


def worst_abs(values) -> float:
    """The value of largest magnitude, its sign kept (the first one on a tie)."""
    x = _values("worst_abs", values)
    return float(x[np.argmax(np.abs(x))])


def peak_to_peak(values) -> float:
    """max(values) - min(values)."""
    x = _values("peak_to_peak", values)
    return float(x.max() - x.min())


# ---------------------------------------------------------------- duty cycle

def duty_cycle(rise, fall, min_cycles: int = SPEC_MIN_CYCLES) -> float:
    """Duty cycle, percent, averaged over whole cycles.

    Section 9 (duty): each whole cycle runs from one rising edge to the
    next, and its high time from the rising edge to the one falling edge
    inside the cycle. The duty is 100 x (sum of high times) / (sum of
    periods), over every whole cycle from the first rising edge to the
    last. Falling edges outside that span are ignored. Raises WaveformError
    on fewer than min_cycles whole cycles (at least 20 by section 9), or
    when a cycle holds no falling edge or more than one (edges out of
    order, a glitch or a swapped net).
    """
    r = _edges("duty_cycle (rise)", rise, max(min_cycles, 1) + 1)
    f = _edges("duty_cycle (fall)", fall, 1)
    first = np.searchsorted(f, r[:-1], side="right")  # first fall after each cycle's start
    count = np.searchsorted(f, r[1:], side="left") - first
    if (count != 1).any():
        k = int(np.argmax(count != 1))
        raise WaveformError(
            f"duty_cycle: the cycle from {r[k]:.6g} s to {r[k + 1]:.6g} s holds {count[k]} falling edges, "
            "not 1 (edges out of order)")
    high = f[first] - r[:-1]
    return float(100.0 * high.sum() / (r[-1] - r[0]))


# ---------------------------------------------------------------- quadrature

QUAD_SPACINGS = ("i_q", "q_ib", "ib_qb", "qb_i")


def quadrature_error(i_rise, q_rise, ib_rise, qb_rise, period: float | None = None,
                     min_cycles: int = SPEC_MIN_CYCLES) -> dict:
    """Quadrature error of the four sampling phases, degrees.

    Section 9 (quad): the four sampling phases are the rising edges of I,
    Q, IB and QB, in that order; each spacing between successive ones
    (I->Q, Q->IB, IB->QB, QB->I) is held against 90 degrees, averaged over
    the cycles given. A cycle runs from one rising edge of I to the next,
    and must hold exactly one rising edge each of Q, IB and QB, in that
    order; edges before the first or after the last I edge are ignored.
    A spacing in degrees is 360 x spacing / period, the period being that
    cycle's own (I edge to I edge) unless `period` is given.

    Returns {"i_q_deg", "q_ib_deg", "ib_qb_deg", "qb_i_deg"}: each mean
    spacing minus 90 (positive when that spacing is longer than 90, e.g.
    i_q_deg > 0 when Q lags its place); "worst_deg": the largest absolute
    deviation of the four (the figure quad.*_deg); "worst_signed_deg": the
    same with its sign; "cycles": the number of cycles; "period": the mean
    cycle, seconds.

    Raises WaveformError on fewer than min_cycles whole cycles (at least 20
    by section 9), or when a cycle's edges are missing, repeated or out of
    order (a phase off its place by more than a quarter period, e.g. Q and
    QB swapped, or Q leading I).
    """
    i = _edges("quadrature_error (I)", i_rise, max(min_cycles, 1) + 1)
    others = {"Q": q_rise, "IB": ib_rise, "QB": qb_rise}
    start, stop = i[:-1], i[1:]
    picked = []
    for name, edges in others.items():
        e = _edges(f"quadrature_error ({name})", edges, 1)
        first = np.searchsorted(e, start, side="right")
        count = np.searchsorted(e, stop, side="left") - first
        if (count != 1).any():
            k = int(np.argmax(count != 1))
            raise WaveformError(
                f"quadrature_error: the I cycle from {start[k]:.6g} s to {stop[k]:.6g} s holds "
                f"{count[k]} rising edges of {name}, not 1")
        picked.append(e[first])
    q, ib, qb = picked
    if not ((start < q) & (q < ib) & (ib < qb) & (qb < stop)).all():
        k = int(np.argmax(~((q < ib) & (ib < qb))))
        raise WaveformError(
            f"quadrature_error: in the I cycle from {start[k]:.6g} s the rising edges are not in the "
            "order I, Q, IB, QB (phases swapped, or one off its place by more than a quarter period)")

    if period is None:
        cycle = stop - start
    else:
        if not (np.isfinite(period) and period > 0):
            raise WaveformError(f"quadrature_error: period must be positive, not {period!r}")
        cycle = np.full(start.size, float(period))
    spacing = np.stack([q - start, ib - q, qb - ib, stop - qb])      # (4, cycles)
    dev = (360.0 * spacing / cycle).mean(axis=1) - 90.0
    out = {f"{name}_deg": float(d) for name, d in zip(QUAD_SPACINGS, dev)}
    out["worst_signed_deg"] = worst_abs(dev)
    out["worst_deg"] = abs(out["worst_signed_deg"])
    out["cycles"] = int(start.size)
    out["period"] = float(cycle.mean())
    return out


def pair_skew_deg(p_rise, n_rise, period: float | None = None,
                  min_cycles: int = SPEC_MIN_CYCLES) -> float:
    """Skew of a complementary pair (e.g. I and IB), degrees.

    The mean spacing from each rising edge of P to the one rising edge of N
    inside that P cycle, minus 180 degrees: positive when N lags its place.
    Raises WaveformError on too few cycles or a cycle without exactly one
    rising edge of N.
    """
    p = _edges("pair_skew_deg (P)", p_rise, max(min_cycles, 1) + 1)
    n = _edges("pair_skew_deg (N)", n_rise, 1)
    first = np.searchsorted(n, p[:-1], side="right")
    count = np.searchsorted(n, p[1:], side="left") - first
    if (count != 1).any():
        k = int(np.argmax(count != 1))
        raise WaveformError(
            f"pair_skew_deg: the P cycle from {p[k]:.6g} s holds {count[k]} rising edges of N, not 1")
    cycle = np.diff(p) if period is None else np.full(p.size - 1, float(period))
    return float((360.0 * (n[first] - p[:-1]) / cycle).mean() - 180.0)


def rise_edge_error(p_rise, n_rise, min_cycles: int = SPEC_MIN_CYCLES) -> dict:
    """Rising-edge error of a complementary pair (OUTP and OUTN of one buffer), seconds.

    Design review C1: e = t(N rising) - t(P rising) - T/2. Each whole cycle of P runs from one
    rising edge to the next and must hold exactly one rising edge of N; e of that cycle is N's
    rising edge less P's, less half that cycle's own period. Positive when N rises late.
    Returns {"e": the mean over the cycles, "cycles": their number}. Raises WaveformError on
    fewer than min_cycles whole cycles, a cycle with no rising edge of N or more than one (a
    glitch, a lost edge), or an e beyond a quarter period (N's falling edges passed for its
    rising ones, or N not P's complement).
    """
    p = _edges("rise_edge_error (P rise)", p_rise, max(min_cycles, 1) + 1)
    n = _edges("rise_edge_error (N rise)", n_rise, 1)
    start, stop = p[:-1], p[1:]
    first = np.searchsorted(n, start, side="right")
    count = np.searchsorted(n, stop, side="left") - first
    if (count != 1).any():
        k = int(np.argmax(count != 1))
        raise WaveformError(f"rise_edge_error: the P cycle from {start[k]:.6g} s holds {count[k]} rising "
                            "edges of N, not 1")
    e = n[first] - start - (stop - start) / 2
    if (np.abs(e) > (stop - start) / 4).any():
        k = int(np.argmax(np.abs(e) > (stop - start) / 4))
        raise WaveformError(f"rise_edge_error: N rises {e[k]:.4g} s off half a period in the P cycle from "
                            f"{start[k]:.6g} s, more than a quarter period (N is not P's complement, or "
                            "its falling edges were passed)")
    return {"e": float(e.mean()), "cycles": int(start.size)}


def pair_duty_term(d_i: float, d_ib: float, d_q: float, d_qb: float) -> float:
    """The pairs' duty difference, percent, signed: ((dQ + dQB) - (dI + dIB)) / 2.

    Design review C1: after the trim the worst rising-edge spacing carries
    90 deg x ((dQ + dQB) - (dI + dIB)) (duties as fractions), that is 180 deg x this figure / 100.
    Duties are in percent, each between 10 and 90 (a fraction passed for a percentage, or a
    dead clock, fails).
    """
    d = _values("pair_duty_term", [d_i, d_ib, d_q, d_qb])
    if d.size != 4 or not ((d > 10) & (d < 90)).all():
        raise WaveformError(f"pair_duty_term: four duties in percent, each within 10..90, are needed, "
                            f"not {list(d)}")
    return float(((d[2] + d[3]) - (d[0] + d[1])) / 2)


def crossing_skew(p_rise, p_fall, n_rise, n_fall, min_cycles: int = SPEC_MIN_CYCLES) -> dict:
    """Crossing skew of a complementary pair (e.g. OUTP and OUTN of one buffer), seconds.

    Each whole cycle of P runs from one rising edge to the next and must hold
    exactly one falling edge of P. P's rising edge is paired with the one
    falling edge of N within a quarter of that cycle's period of it, and P's
    falling edge with the one rising edge of N within a quarter period of it.
    Returns {"rise_fall": mean of P rise - N fall, "fall_rise": mean of
    P fall - N rise (each positive when P is the later), "worst": the one
    of the two with the larger magnitude, signed, "cycles": the number of
    cycles}. Raises WaveformError on fewer than min_cycles whole cycles, or
    when a cycle or a pairing window holds no edge or more than one (a
    glitch, a swapped net, or N not the complement of P).
    """
    r = _edges("crossing_skew (P rise)", p_rise, max(min_cycles, 1) + 1)
    pf = _edges("crossing_skew (P fall)", p_fall, 1)
    nr = _edges("crossing_skew (N rise)", n_rise, 1)
    nf = _edges("crossing_skew (N fall)", n_fall, 1)
    start, stop = r[:-1], r[1:]
    quarter = (stop - start) / 4
    first = np.searchsorted(pf, start, side="right")
    count = np.searchsorted(pf, stop, side="left") - first
    if (count != 1).any():
        k = int(np.argmax(count != 1))
        raise WaveformError(f"crossing_skew: the P cycle from {start[k]:.6g} s holds {count[k]} falling edges "
                            "of P, not 1")
    f = pf[first]

    def paired(name, at, edges):
        lo = np.searchsorted(edges, at - quarter, side="right")
        hi = np.searchsorted(edges, at + quarter, side="right")
        if ((hi - lo) != 1).any():
            k = int(np.argmax((hi - lo) != 1))
            raise WaveformError(f"crossing_skew: {hi[k] - lo[k]} {name} edges within a quarter period of "
                                f"{at[k]:.6g} s, not 1 (N is not P's complement)")
        return at - edges[lo]

    rf = float(paired("falling N", start, nf).mean())
    fr = float(paired("rising N", f, nr).mean())
    return {"rise_fall": rf, "fall_rise": fr, "worst": worst_abs([rf, fr]), "cycles": int(start.size)}


# ---------------------------------------------------------------- bands

def band_overlap_pct(f_lo, f_hi) -> float:
    """Least overlap of adjacent bands, percent.

    Section 9 (tune_overlap): for each pair of adjacent bands k, k+1,
    100 x (f_hi(k) - f_lo(k+1)) / (f_hi(k) - f_lo(k)); the least over all
    pairs. A gap gives a negative value. f_lo and f_hi list each band's
    lowest and highest frequency, band 0 first.
    """
    lo = _values("band_overlap_pct (f_lo)", f_lo)
    hi = _values("band_overlap_pct (f_hi)", f_hi)
    if lo.size != hi.size or lo.size < 2:
        raise WaveformError(f"band_overlap_pct: {lo.size} low and {hi.size} high values; "
                            "two or more bands, one of each, are needed")
    if not (hi > lo).all():
        raise WaveformError("band_overlap_pct: a band's highest frequency is not above its lowest")
    return float((100.0 * (hi[:-1] - lo[1:]) / (hi[:-1] - lo[:-1])).min())


# ---------------------------------------------------------------- averages

def _window(name: str, t, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    t_start = t[0] if t_start is None else float(t_start)
    t_stop = t[-1] if t_stop is None else float(t_stop)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise WaveformError(
            f"{name}: the window {t_start:.6g} s to {t_stop:.6g} s is empty or outside the run "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    return t_start, t_stop


def _clip(t, x, t_start, t_stop):
    """The piecewise-linear waveform restricted to [t_start, t_stop], ends interpolated."""
    inner = (t > t_start) & (t < t_stop)
    tt = np.concatenate([[t_start], t[inner], [t_stop]])
    return tt, np.interp(tt, t, x)


def _checked(name: str, t, *xs):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise WaveformError(f"{name}: at least 2 time points are needed")
    out = [t]
    for x in xs:
        x = np.broadcast_to(np.asarray(x, dtype=float), t.shape) if np.ndim(x) == 0 else np.asarray(x, float)
        if x.shape != t.shape:
            raise WaveformError(f"{name}: t has {t.size} points but a waveform has {x.size}")
        out.append(x)
    if not all(np.isfinite(a).all() for a in out):
        raise WaveformError(f"{name}: NaN or infinite value")
    if not (np.diff(t) > 0).all():
        raise WaveformError(f"{name}: time is not strictly increasing")
    return out


def time_average(t, x, t_start: float | None = None, t_stop: float | None = None) -> float:
    """(1 / (t_stop - t_start)) x integral of x dt over the window, x piecewise linear."""
    t, x = _checked("time_average", t, x)
    a, b = _window("time_average", t, t_start, t_stop)
    tt, xx = _clip(t, x, a, b)
    return float(np.sum((xx[1:] + xx[:-1]) * np.diff(tt)) / 2 / (b - a))


def power(t, i, v, t_start: float | None = None, t_stop: float | None = None) -> float:
    """Mean power, watts: (1 / (t_stop - t_start)) x integral of v(t) i(t) dt.

    Section 9 (power): the mean supply power over whole reference cycles
    in lock, so the window should span a whole number of reference periods.
    `i` is the current drawn from the supply, positive out of its + node
    (ngspice's i(vdd) is the current into the source's + terminal, so pass
    -i(vdd)); `v` is the supply voltage, a waveform or a number. Both are
    taken as piecewise linear, and their product is integrated exactly.
    """
    t, i, v = _checked("power", t, i, v)
    a, b = _window("power", t, t_start, t_stop)
    tt, ii = _clip(t, i, a, b)
    vv = np.interp(tt, t, v)
    # Over a segment where both are linear: dt (2 v0 i0 + v0 i1 + v1 i0 + 2 v1 i1) / 6.
    v0, v1, i0, i1 = vv[:-1], vv[1:], ii[:-1], ii[1:]
    energy = np.sum(np.diff(tt) * (2 * v0 * i0 + v0 * i1 + v1 * i0 + 2 * v1 * i1)) / 6
    return float(energy / (b - a))


# ---------------------------------------------------------------- spur

SPUR_SAMPLES_PER_CARRIER = 64
"""Resampling rate, in samples per carrier period (at the carrier plus f_ref)."""


def spur_levels(t, v, f_ref: float, f_carrier: float, t_start: float | None = None,
                t_stop: float | None = None, min_cycles: int = 10) -> dict:
    """Reference sidebands relative to the carrier, dBc, over whole reference cycles.

    Method. The window is the last M whole reference periods of
    [t_start, t_stop] (default: the whole run), M = floor((t_stop -
    t_start) x f_ref), so the reference and (in lock, f_carrier = N x
    f_ref) the carrier complete whole cycles in it. The waveform, piecewise
    linear between the simulator's points, is resampled uniformly at K x
    f_ref, K the least integer with K x f_ref >= 64 x (f_carrier + f_ref),
    each sample being the exact mean of v over its own interval (a
    box-car anti-alias filter, so a square clock's harmonics cannot fold
    onto the sidebands); the mean is removed, and a flat-top window
    (sidelobes below -93 dB, scalloping below 0.01 dB, main lobe +/- 5
    bins of f_ref / M) is applied. The amplitude at each frequency f of
    f_carrier and f_carrier -/+ f_ref is |sum x[n] w[n] exp(-j 2 pi f n /
    fs)|, divided by the box-car's response |sinc(f / fs)|; a sideband in
    dBc is 20 log10 of its amplitude over the carrier's. The sidebands lie
    M bins from the carrier, clear of its main lobe for M >= 10.

    Returns {"lower_dbc", "upper_dbc", "spur_dbc" (the larger side),
    "carrier" (amplitude, in v's unit), "cycles" (M), "t_start", "t_stop"
    (the window used)}. Raises WaveformError on fewer than min_cycles
    whole reference cycles, bad frequencies or a garbled waveform.
    """
    t, v = _checked("spur_dbc", t, v)
    if not (np.isfinite(f_ref) and np.isfinite(f_carrier) and 0 < f_ref < f_carrier):
        raise WaveformError(f"spur_dbc: need 0 < f_ref < f_carrier, not f_ref={f_ref!r}, "
                            f"f_carrier={f_carrier!r}")
    a, b = _window("spur_dbc", t, t_start, t_stop)
    cycles = int(np.floor((b - a) * f_ref * (1 + 1e-9)))
    if cycles < max(min_cycles, 6):
        raise WaveformError(f"spur_dbc: {cycles} whole reference cycles in the window; "
                            f"at least {max(min_cycles, 6)} are needed")
    a = b - cycles / f_ref
    per_ref = int(np.ceil(SPUR_SAMPLES_PER_CARRIER * (f_carrier + f_ref) / f_ref))
    fs = per_ref * f_ref
    n = cycles * per_ref

    # Box-car means from the exact running integral of the piecewise-linear v.
    edges = a + np.arange(n + 1) / fs
    edges[-1] = b
    x = np.diff(_running_integral(t, v, edges)) * fs
    x -= x.mean()
    w = flattop(n, sym=False)
    k = np.arange(n)

    def amplitude(f):
        return abs(np.dot(x * w, np.exp(-2j * np.pi * f / fs * k))) / abs(np.sinc(f / fs))

    carrier = amplitude(f_carrier)
    if carrier == 0:
        raise WaveformError("spur_dbc: no carrier at f_carrier in the window")
    lower = 20 * np.log10(max(amplitude(f_carrier - f_ref), 1e-300) / carrier)
    upper = 20 * np.log10(max(amplitude(f_carrier + f_ref), 1e-300) / carrier)
    return {"lower_dbc": float(lower), "upper_dbc": float(upper), "spur_dbc": float(max(lower, upper)),
            "carrier": float(carrier * 2 / w.sum()), "cycles": cycles, "t_start": float(a), "t_stop": float(b)}


def spur_dbc(t, v, f_ref: float, f_carrier: float, t_start: float | None = None,
             t_stop: float | None = None, min_cycles: int = 10) -> float:
    """Reference spur, dBc: the larger of the sidebands at f_carrier +/- f_ref over the carrier.

    Section 9 (spur): the reference spur (750 +/- 50 MHz) relative to the
    carrier at the I output, over whole reference cycles in lock; pass the
    locked part of the run as [t_start, t_stop]. The method is that of
    spur_levels.
    """
    return spur_levels(t, v, f_ref, f_carrier, t_start, t_stop, min_cycles)["spur_dbc"]


def _running_integral(t, v, at):
    """Integral of the piecewise-linear v from t[0] to each time in `at` (all inside [t[0], t[-1]])."""
    v = v - v.mean()  # keeps the running sum small, so its differences keep their digits
    cum = np.concatenate([[0.0], np.cumsum((v[1:] + v[:-1]) * np.diff(t) / 2)])
    j = np.clip(np.searchsorted(t, at, side="right") - 1, 0, t.size - 2)
    dt = at - t[j]
    va = v[j] + (v[j + 1] - v[j]) * dt / (t[j + 1] - t[j])
    return cum[j] + dt * (v[j] + va) / 2
