"""The quad bench's replay of the logic's trim rule (rtl/qtrim.sv) on the comparator's decisions."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("quad_bench", ROOT / "benches" / "quad.py")
quad = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(quad)


def comparator(threshold):
    """Decisions of an ideal comparator: QCMP = 1 (Q late) when the code (with HALF as +0.5) exceeds threshold."""
    def decide(code, half):
        return int(code + 0.5 * half > threshold)
    return decide


def run(threshold):
    """Drive replay step by step, as the bench's deck does, from an ideal comparator."""
    decide, decisions = comparator(threshold), []
    code, half = 16, 0
    while True:
        decisions.append(decide(code, half))
        codes, code, half, fail, finished = quad.replay(decisions)
        if finished:
            return decisions, codes, code, half, fail


def test_sar_finds_the_threshold_from_both_sides():
    # Catches a swapped sign (QCMP = 1 must lower the code) and a wrong bit order: thresholds
    # below and above the mid code give codes below and above 16.
    for th, want in ((5.7, 5), (20.2, 20), (16.0, 16), (15.9, 15)):
        decisions, codes, code, half, fail = run(th)
        assert (code, fail) == (want, 0), th
        assert len(decisions) == 8
        assert codes[4] == want - 1          # the check starts one below the result


def test_msb_first_sequence():
    # Threshold 20.2: trials 16 (0: kept), 24 (1: cleared), 20 (0), 22 (1), 21 (1) -> 20;
    # check 19 (0) and 22 (1); HALF at 20.5 (1: HALF off).
    decisions, codes, code, half, fail = run(20.2)
    assert decisions == [0, 1, 0, 1, 1, 0, 1, 1]
    assert codes == [24, 20, 22, 21, 19, 22, 20, 20]
    assert (code, half, fail) == (20, 0, 0)


def test_half_kept_when_the_decision_is_low():
    decisions, codes, code, half, fail = run(20.7)
    assert (code, half, fail) == (20, 1, 0)


def test_ends_of_the_range_fail_to_the_mid_code():
    # A result of 0 or 31 is beyond the trim's reach: qcal_fail, code 16, HALF off, after 5 decisions.
    for decisions in ([1, 1, 1, 1, 1], [0, 0, 0, 0, 0]):
        codes, code, half, fail, finished = quad.replay(decisions)
        assert (code, half, fail, finished) == (16, 0, 1, True)


def test_a_check_that_decides_alike_fails():
    # r = 20; the check at 19 and 22 must read 0 then 1: 1, 1 and 0, 0 and 1, 0 all fail.
    sar = [0, 1, 0, 1, 1]
    for lo, hi in ((1, 1), (0, 0), (1, 0)):
        codes, code, half, fail, finished = quad.replay(sar + [lo, hi])
        assert (code, half, fail, finished) == (16, 0, 1, True)
    assert quad.replay(sar + [0, 1, 0])[1:] == (20, 1, 0, True)


def test_top_of_the_range_checks_31():
    # r = 30: the check above goes to 31, not 32.
    codes, code, half, fail, finished = quad.replay([0, 0, 0, 0, 1, 0, 1, 0])
    assert codes[4:7] == [29, 31, 30]
    assert (code, half, fail, finished) == (30, 1, 0, True)


def test_wrong_number_of_decisions_is_refused():
    with pytest.raises(quad.duty.BenchError):
        quad.replay([0, 1, 0, 1, 1, 0, 1, 1, 0])      # one past HALF
    with pytest.raises(quad.duty.BenchError):
        quad.replay([1, 1, 1, 1, 1, 0])               # one past a failed SAR
    assert quad.replay([0, 1])[4] is False            # not finished: the bench refuses it


def test_first_qclk_edge_on_the_ref_grid_after_the_settling():
    # The first REF edge at least T_MARGIN after the settled time: never before it, never a
    # whole REF cycle late.
    assert quad.first_rise(181e-9) == pytest.approx(200e-9, abs=1e-15)
    assert quad.first_rise(199.6e-9) == pytest.approx(220e-9, abs=1e-15)
    assert quad.first_rise(199.4e-9) == pytest.approx(200e-9, abs=1e-15)
    for t in (101.3e-9, 119.9e-9, 140e-9):
        r = quad.first_rise(t)
        assert t + quad.T_MARGIN <= r + 1e-15 < t + quad.T_MARGIN + quad.T_REF


def test_waits_from_the_detectors_settling():
    # Eight decisions; the first at once (the start settled the detector), then the seven
    # waits from the step each code move makes. The 8-LSB step at ss: 106 ns to 0.1 degree in
    # the detector's block bench (x = 4.96 tau), so 6 REF cycles with the read-out's 2 ns; a
    # one-LSB step settles to a third of an LSB at 2.29 tau. Catches: a factor of 2 in tau or
    # the target, waits in the wrong order.
    assert quad.settle_x(8) == pytest.approx(4.96, abs=0.02)
    assert quad.settle_x(1) == pytest.approx(2.29, abs=0.02)
    for corner in ("tt", "ss", "ff"):
        n = quad.n_max(corner)
        assert len(n) == quad.MAX_DECISIONS, corner
        assert n[0] == max(n) and n[1] == max(n[1:]) and n[4] == min(n[1:]), corner
        assert min(n[1:]) >= quad.N_MIN, corner
    assert quad.n_max("ss")[1] == 6 and quad.n_max("tt")[1] == 5 and quad.n_max("ff")[1] == 4
    assert sum(quad.n_max("ss")) > sum(quad.n_max("tt")) > sum(quad.n_max("ff"))
