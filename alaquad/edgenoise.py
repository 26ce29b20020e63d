"""Edge jitter of switching stages from their device noise.

A stage's edge is set by the current that charges its output node. Its noise current i_n,
integrated on the node's capacitance C over the edge (from the moment the output starts to
move to its mid-swing crossing, tau = (swing / 2) / slew at a constant slew), moves the node
by v_n, and the crossing by v_n / slew (the inverter's noise charge over its delay, as in
Abidi, "Phase noise and jitter in CMOS ring oscillators", IEEE JSSC, 2006). With S_i the
one-sided noise current density and I = C slew the charging current:

    white:    sigma_t^2 = S_i,w tau / (2 I^2) = S_i,w swing / (4 C^2 slew^3)
    flicker:  S_t(f) = S_i,fl(f) tau^2 / I^2 = S_i,fl(f) swing^2 / (4 C^2 slew^4)

The edges come at f_edge: the white part is independent from edge to edge, so its sampled
spectrum is flat, S_t = 2 sigma_t^2 / f_edge (one-sided, up to f_edge / 2); the flicker part
changes slowly and keeps its spectrum. A node of a linear stage (a differential pair's output,
an AC-coupled input) carries a noise voltage, S_v its density, with all the noise of the linear
stages before it; it moves the node's crossing by v_n / slew: S_t = S_v / slew^2, sampled once
an edge like the rest (fold: its aliases added).

    mid_level(v)                       the threshold of a node: the middle of its swing
    edge_before(t, v, level, edge, t)  the last crossing of one direction before a time
    slew_at(t, v, t_x, level, band)    |dv/dt| at a crossing, a line fitted near it
    walk_back(t, waves, chain, t_end)  crossing times of a chain of stages, output first
    switching_jitter(...)              the two formulas above: (sigma_white, S_t(f))
    linear_node_jitter(s_v, slew)      S_t(f) of a linear node
    fold(f, f_grid, s_grid, f_edge)    a continuous spectrum sampled once an edge (aliases added)
    capacitance(f, y_abs)              C and G of a node from |Y| at two frequencies

Every function raises WaveformError on an input that cannot give a trustworthy figure.
"""

from __future__ import annotations

import math

import numpy as np

from .edges import crossings
from .errors import WaveformError


def _finite(name, *arrays):
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.size == 0 or not np.isfinite(a).all():
            raise WaveformError(f"{name}: empty or non-finite input")


def mid_level(v) -> tuple[float, float]:
    """(threshold, swing) of a node: the middle of its range and the range."""
    v = np.asarray(v, dtype=float)
    _finite("mid_level", v)
    lo, hi = float(v.min()), float(v.max())
    if hi - lo <= 0:
        raise WaveformError("mid_level: the node does not move")
    return 0.5 * (lo + hi), hi - lo


def edge_before(t, v, level: float, edge: str, t_end: float, hysteresis: float = 0.0) -> float:
    """The last crossing of v through level in direction edge ("rise" or "fall") before t_end
    (hysteresis as in crossings: a glitch inside the band is no edge)."""
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge_before: edge must be 'rise' or 'fall', not {edge!r}")
    x = crossings(t, v, level, edge=edge, hysteresis=hysteresis)
    x = x[x < t_end]
    if x.size == 0:
        raise WaveformError(f"edge_before: no {edge} through {level:.4g} before {t_end:.4g} s")
    return float(x[-1])


def slew_at(t, v, t_x: float, level: float, band: float) -> float:
    """|dv/dt| at the crossing t_x: a line fitted to the samples of the edge within level +- band
    (contiguous with the crossing); the two samples either side when fewer than three are in."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _finite("slew_at", t, v)
    if band <= 0 or not (t[0] < t_x < t[-1]):
        raise WaveformError("slew_at: the crossing is outside the waveform or the band is not positive")
    i = int(np.searchsorted(t, t_x))              # t[i - 1] < t_x <= t[i]
    lo, hi = i - 1, i
    while lo - 1 >= 0 and abs(v[lo - 1] - level) <= band:
        lo -= 1
    while hi + 1 < t.size and abs(v[hi + 1] - level) <= band:
        hi += 1
    tt, vv = t[lo:hi + 1], v[lo:hi + 1]
    s = np.polyfit(tt - t_x, vv, 1)[0] if tt.size >= 3 else (vv[-1] - vv[0]) / (tt[-1] - tt[0])
    if not abs(s) > 0:
        raise WaveformError(f"slew_at: no slope at {t_x:.4g} s")
    return float(abs(s))


def walk_back(t, waves, chain, t_end: float):
    """Crossing times of a chain of stages, each before the next one's.

    waves: {node: samples}; chain: [(node, edge), ...] from input to output. The output's last
    edge before t_end is found, then each earlier node's last edge of its direction before the
    crossing of the node after it. Returns a list, in chain order, of dicts (node, edge, t,
    level, swing, slew); slew from the samples within 10 % of the swing around the level.
    """
    if not chain:
        raise WaveformError("walk_back: empty chain")
    out = []
    t_next = t_end
    for node, edge in reversed(chain):
        if node not in waves:
            raise WaveformError(f"walk_back: no waveform for node {node}")
        level, swing = mid_level(waves[node])
        tx = edge_before(t, waves[node], level, edge, t_next, 0.2 * swing)
        out.append(dict(node=node, edge=edge, t=tx, level=level, swing=swing,
                        slew=slew_at(t, waves[node], tx, level, 0.1 * swing)))
        t_next = tx
    return out[::-1]


def switching_jitter(f, s_white: float, s_flicker, c: float, slew: float, swing: float, f_edge: float):
    """Edge-time noise of a switching stage.

    f: offset frequencies (Hz); s_white: the white noise current into the node (A^2/Hz,
    one-sided); s_flicker: its 1/f part at f (A^2/Hz); c: the node's capacitance (F); slew
    (V/s) and swing (V) of its edge; f_edge: edges a second. Returns (sigma_white in s,
    S_t(f) in s^2/Hz one-sided: the white part flat at 2 sigma^2 / f_edge, plus the flicker).
    """
    f = np.asarray(f, dtype=float)
    s_flicker = np.broadcast_to(np.asarray(s_flicker, dtype=float), f.shape)
    _finite("switching_jitter", f, s_flicker, [s_white, c, slew, swing, f_edge])
    if min(c, slew, swing, f_edge) <= 0 or s_white < 0 or (s_flicker < 0).any():
        raise WaveformError("switching_jitter: a capacitance, slew, swing or edge rate is not positive, "
                            "or a noise is negative")
    if f.max() > f_edge / 2 * (1 + 1e-9):
        raise WaveformError("switching_jitter: offsets above half the edge rate")
    sigma2 = s_white * swing / (4 * c ** 2 * slew ** 3)
    s_t = 2 * sigma2 / f_edge + s_flicker * swing ** 2 / (4 * c ** 2 * slew ** 4)
    return math.sqrt(sigma2), s_t


def linear_node_jitter(s_v, slew: float):
    """Edge-time noise (s^2/Hz) of a node moved by its noise voltage S_v (V^2/Hz, at the offsets
    wanted) at the slew (V/s) of its edge."""
    s_v = np.asarray(s_v, dtype=float)
    _finite("linear_node_jitter", s_v, [slew])
    if (s_v < 0).any() or slew <= 0:
        raise WaveformError("linear_node_jitter: a negative noise or a slew that is not positive")
    return s_v / slew ** 2


def capacitance(f, y_abs, f1: float, f2: float) -> tuple[float, float]:
    """(C, G) of a node Y = G + j w C from |Y| at two frequencies f1 < f2 (log-interpolated)."""
    f = np.asarray(f, dtype=float)
    y_abs = np.asarray(y_abs, dtype=float)
    _finite("capacitance", f, y_abs)
    if not (f[0] <= f1 < f2 <= f[-1]) or (y_abs <= 0).any():
        raise WaveformError("capacitance: the frequencies are outside the grid, or |Y| is not positive")
    y1, y2 = (float(np.exp(np.interp(np.log(x), np.log(f), np.log(y_abs)))) for x in (f1, f2))
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    c2 = (y2 ** 2 - y1 ** 2) / (w2 ** 2 - w1 ** 2)
    if not c2 > 0:
        raise WaveformError("capacitance: |Y| does not rise with frequency (not a capacitive node)")
    g2 = y1 ** 2 - c2 * w1 ** 2
    return math.sqrt(c2), math.sqrt(max(g2, 0.0))


def fold(f, f_grid, s_grid, f_edge: float):
    """One-sided spectrum of a noise sampled once an edge: S_s(f) = sum over all integers k of
    S(|f - k f_edge|), S log-log interpolated on its grid and taken as nothing outside it (the
    grid must reach beyond the noise's bandwidth). f up to f_edge / 2."""
    f = np.asarray(f, dtype=float)
    f_grid = np.asarray(f_grid, dtype=float)
    s_grid = np.asarray(s_grid, dtype=float)
    _finite("fold", f, f_grid, s_grid, [f_edge])
    if (f_grid.size < 2 or f_grid.shape != s_grid.shape or not (np.diff(f_grid) > 0).all()
            or f_grid[0] <= 0 or (s_grid < 0).any() or f_edge <= 0 or (f <= 0).any()):
        raise WaveformError("fold: a rising positive grid, a matching non-negative spectrum and a positive "
                            "edge rate are needed")
    if f.max() > f_edge / 2 * (1 + 1e-9) or f_grid[-1] < f_edge:
        raise WaveformError("fold: offsets above half the edge rate, or a grid that stops below it")
    ls = np.log(np.maximum(s_grid, 1e-300))
    out = np.zeros(f.size)
    for k in range(-int(f_grid[-1] / f_edge) - 1, int(f_grid[-1] / f_edge) + 2):
        x = np.abs(f - k * f_edge)
        inside = (x >= f_grid[0]) & (x <= f_grid[-1])
        out[inside] += np.exp(np.interp(np.log(x[inside]), np.log(f_grid), ls))
    return out
