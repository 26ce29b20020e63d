"""Loop response: phase error at each reference edge, and the model agreement, on known edges."""

import numpy as np
import pytest

from alaquad import WaveformError
from alaquad.loopresp import agree_pct, edge_phase_errors

TREF = 20e-9


def test_edge_errors_known_answer_and_sign():
    # Catches: fb - ref taken as ref - fb, an edge skipped, a factor of 2.
    ref = 1e-9 + TREF * np.arange(5)
    lag = np.array([-2e-9, -1e-9, 0.3e-9, 0.1e-9, 0.0])       # FB leads by 2 ns, then settles
    fb = ref + lag
    np.testing.assert_allclose(edge_phase_errors(ref, fb, TREF, t_end=1e-6), lag, atol=1e-18)


def test_edge_errors_drop_a_reference_edge_whose_partner_may_lie_past_the_end():
    ref = 1e-9 + TREF * np.arange(5)
    fb = ref[:4] + 0.2e-9                    # the run stops before the last FB edge
    err = edge_phase_errors(ref, fb, TREF, t_end=ref[-1] + 1e-9)
    assert err.size == 4
    np.testing.assert_allclose(err, 0.2e-9, atol=1e-18)


def test_edge_errors_fail_on_a_missing_divided_edge():
    ref = 1e-9 + TREF * np.arange(5)
    fb = np.delete(ref + 0.1e-9, 2)          # one FB edge missing in the middle
    with pytest.raises(WaveformError):
        edge_phase_errors(ref, fb, TREF, t_end=1e-6)
    with pytest.raises(WaveformError):
        edge_phase_errors([], fb, TREF, t_end=1e-6)
    with pytest.raises(WaveformError):
        edge_phase_errors(ref[::-1], fb, TREF, t_end=1e-6)


def test_agree_pct_known_answer_in_both_orders():
    # Catches: a factor of 2, a sign, the worst taken as the first or the last difference.
    step = 2e-9
    a = np.array([2.0, 1.3, 0.4, 0.05]) * 1e-9
    b = np.array([2.0, 1.0, 0.6, 0.0]) * 1e-9     # differences 0, 0.3, 0.2, 0.05 ns
    assert agree_pct(a, b, step) == pytest.approx(15.0, rel=1e-9)
    assert agree_pct(b, a, step) == pytest.approx(15.0, rel=1e-9)
    c = np.array([2.0, 1.0, 0.9, 0.0]) * 1e-9     # the worst later: 0.5 ns at edge 2
    assert agree_pct(a, c, step) == pytest.approx(25.0, rel=1e-9)
    assert agree_pct(c, a, step) == pytest.approx(25.0, rel=1e-9)
    assert agree_pct(-a, -c, -step) == pytest.approx(25.0, rel=1e-9)


def test_agree_pct_fails_on_garbled_or_mismatched_input():
    step = 2e-9
    a = np.array([2.0, 1.3, 0.4, 0.05]) * 1e-9
    with pytest.raises(WaveformError):
        agree_pct(a, -a, step)                     # model of the other sign convention
    with pytest.raises(WaveformError):
        agree_pct(a, a[:3], step)                  # fewer edges
    with pytest.raises(WaveformError):
        agree_pct(a, np.array([2e-9, np.nan, 0, 0]), step)
    with pytest.raises(WaveformError):
        agree_pct([], [], step)
    with pytest.raises(WaveformError):
        agree_pct(a, a, 0.0)
