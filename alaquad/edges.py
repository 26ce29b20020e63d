"""Threshold crossings of a sampled waveform.

The simulator's waveform is taken as piecewise linear between its time
points, as ngspice itself interpolates it, so each crossing time is the
linear interpolation between the two samples that straddle the level.
"""

from __future__ import annotations

import numpy as np

from .errors import WaveformError

_EDGES = ("rise", "fall", "both")


def crossings(t, v, level: float, edge: str = "rise", hysteresis: float = 0.0) -> np.ndarray:
    """Times at which v crosses `level`, linearly interpolated, in increasing order.

    A sample counts as high when v >= level, so a rising crossing lies
    between v[i] < level <= v[i+1] and a falling one between
    v[i] >= level > v[i+1]. `edge` is "rise", "fall" or "both".

    With hysteresis h > 0 (volts, the full width of the band), an edge is
    counted only when v travels from below level - h/2 to at or above
    level + h/2 (or back), so noise or ringing on a slow edge inside the
    band gives one crossing, not several; its time is the last crossing of
    `level` itself in that direction before v leaves the band. A waveform
    that never leaves the band on one side gives no edge.

    Raises WaveformError on fewer than 2 points, lengths that differ,
    NaN or infinite values, or time not strictly increasing.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise WaveformError("crossings: t and v must be one-dimensional")
    if t.size != v.size:
        raise WaveformError(f"crossings: t has {t.size} points but v has {v.size}")
    if t.size < 2:
        raise WaveformError(f"crossings: {t.size} point(s); at least 2 are needed")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise WaveformError("crossings: NaN or infinite value in t or v")
    if not (np.diff(t) > 0).all():
        raise WaveformError("crossings: time is not strictly increasing")
    if edge not in _EDGES:
        raise WaveformError(f"crossings: edge must be one of {_EDGES}, not {edge!r}")
    if not (np.isfinite(level) and np.isfinite(hysteresis)) or hysteresis < 0:
        raise WaveformError("crossings: level must be finite and hysteresis finite and >= 0")

    high = v >= level
    # Every crossing of the level itself: index i of the segment [i, i+1].
    up = np.flatnonzero(~high[:-1] & high[1:])
    down = np.flatnonzero(high[:-1] & ~high[1:])

    # Band state of each sample: -1 below the band, +1 at or above it, 0 inside.
    lo, hi = level - hysteresis / 2, level + hysteresis / 2
    state = np.where(v >= hi, 1, np.where(v < lo, -1, 0)) if hysteresis > 0 else np.where(high, 1, -1)
    decided = np.flatnonzero(state != 0)
    change = np.flatnonzero(np.diff(state[decided]) != 0) + 1
    arrive = decided[change]            # first sample on the new side
    to_high = state[arrive] > 0

    # The edge's time is that of the last level crossing, in its direction,
    # in a segment that ends at or before the sample that left the band.
    rise_idx = up[np.searchsorted(up, arrive[to_high], side="left") - 1]
    fall_idx = down[np.searchsorted(down, arrive[~to_high], side="left") - 1]

    wanted = {"rise": [rise_idx], "fall": [fall_idx], "both": [rise_idx, fall_idx]}[edge]
    idx = np.sort(np.concatenate(wanted))
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
