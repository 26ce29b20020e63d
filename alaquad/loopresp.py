"""Loop response: the phase error at every reference edge, and its agreement with the model.

Section 9 (agreement): the largest difference between the transistor loop's and the model's
phase-error response to the same reference phase step, sampled at each reference edge over the
settling, as a percentage of the step.
"""

from __future__ import annotations

import numpy as np

from .errors import WaveformError

STEP_SIGN_TOLERANCE = 0.25
"""Edge 0 of each response must lie within this fraction of the step from the step itself."""


def edge_phase_errors(ref_edges, fb_edges, period: float, t_end: float) -> np.ndarray:
    """FB - REF at every reference edge from the first, seconds, one value per edge.

    Each reference rising edge is paired with the nearest feedback rising edge; the value is
    fb - ref (positive when the feedback lags). Reference edges later than t_end - period / 2
    are dropped, since their partner may lie past the end of the run. Raises WaveformError when
    a kept reference edge has no feedback edge within half a period (a divided edge missing or
    far off), so the values stay aligned with the reference edges, edge 0 first.
    """
    if not (np.isfinite(period) and period > 0 and np.isfinite(t_end)):
        raise WaveformError(f"edge_phase_errors: bad period {period!r} or end {t_end!r}")
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    for name, e in (("reference", ref), ("feedback", fb)):
        if e.ndim != 1 or e.size < 1:
            raise WaveformError(f"edge_phase_errors: no {name} edge")
        if not np.isfinite(e).all() or not (np.diff(e) > 0).all():
            raise WaveformError(f"edge_phase_errors: {name} edges not finite and increasing")
    ref = ref[ref <= t_end - period / 2]
    if ref.size < 1:
        raise WaveformError("edge_phase_errors: no reference edge ends half a period before the run")
    k = np.searchsorted(fb, ref)
    before = fb[np.clip(k - 1, 0, fb.size - 1)] - ref
    after = fb[np.clip(k, 0, fb.size - 1)] - ref
    err = np.where(np.abs(after) < np.abs(before), after, before)
    far = np.flatnonzero(np.abs(err) >= period / 2)
    if far.size:
        raise WaveformError(f"edge_phase_errors: reference edge {far[0]} at {ref[far[0]]:.6g} s has "
                            "no feedback edge within half a period")
    return err


def agree_pct(loop_resp, model_resp, step: float) -> float:
    """Largest |loop - model| over the reference edges, as a percentage of |step|.

    Both responses are the phase error REF - FB at each reference edge, edge 0 the first, for
    the same reference phase step `step` (seconds; REF's first edge `step` after FB's). They
    must have the same number of edges, at least 2, all finite; edge 0 of each must lie within
    25 % of the step from the step, so a response of the other sign convention, or of another
    start, fails rather than agrees by chance.
    """
    if not (np.isfinite(step) and step != 0):
        raise WaveformError(f"agree_pct: the step must be finite and non-zero, not {step!r}")
    a = np.asarray(loop_resp, dtype=float)
    b = np.asarray(model_resp, dtype=float)
    if a.ndim != 1 or b.ndim != 1 or a.size != b.size or a.size < 2:
        raise WaveformError(f"agree_pct: responses of {a.size} and {b.size} edges; the same "
                            "number, at least 2, is needed")
    if not (np.isfinite(a).all() and np.isfinite(b).all()):
        raise WaveformError("agree_pct: NaN or infinite value in a response")
    for name, r in (("loop", a), ("model", b)):
        if abs(r[0] - step) > STEP_SIGN_TOLERANCE * abs(step):
            raise WaveformError(f"agree_pct: the {name} response starts at {r[0]:.4g} s, not near "
                                f"the step {step:.4g} s (sign convention or start)")
    return float(100.0 * np.max(np.abs(a - b)) / abs(step))
