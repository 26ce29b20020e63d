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


from alaquad.tapbuf_start import FIRST_CUT_START  # noqa: E402

FIRST_CUT = """.subckt tapbuf INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF PD SETTLE OUTP OUTN VDD VSS
xrbp VBP AP VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrbn VBN AN VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrap OUTP MP VSS sky130_fd_pr__res_high_po w=0.35 l=100
xran OUTN MN VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends tapbuf
"""


def test_buffer_start_takes_the_duty_benchs_start_where_its_nodes_exist(monkeypatch):
    # A buffer with the duty bench's loop nodes gets the duty bench's start, word for word.
    monkeypatch.setattr(quad.duty, "loop_ic", lambda corner, vdd: ".ic v(xti.vc)=0.6 v(xtq.vc)=0.6")
    net = FIRST_CUT.replace("xrbp VBP", "xmo VC")
    line, source = quad.buffer_start("ff", 1.89, net)
    assert line == ".ic v(xti.vc)=0.6 v(xtq.vc)=0.6" and "loop_ic" in source


def test_buffer_start_gives_the_first_cut_its_corners_start():
    # The duty bench's own start for the first-cut buffer: the corner's VBP on all four buffers.
    line, source = quad.buffer_start("ss", 1.71, FIRST_CUT)
    vbp = FIRST_CUT_START["ss"][0]
    for b in ("ti", "tq", "t2", "t4"):
        assert f"v(x{b}.vbp)={vbp}" in line and f"v(x{b}.mn)=" in line
    assert "loop_ic" in source
    assert FIRST_CUT_START["ss"] != FIRST_CUT_START["ff"]
    ff = FIRST_CUT_START["ff"][0]
    assert f"v(xti.vbp)={ff}" in quad.buffer_start("ff", 1.89, FIRST_CUT)[0]


def test_buffer_start_fails_on_a_buffer_it_does_not_know(monkeypatch):
    monkeypatch.setattr(quad.duty, "loop_ic", lambda corner, vdd: ".ic v(xti.vc)=0.6")
    with pytest.raises(quad.duty.BenchError):
        quad.buffer_start("tt", 1.8, FIRST_CUT.replace("VBN", "VQ"))
    with pytest.raises(quad.duty.BenchError):
        quad.buffer_start("tt", 1.8, ".subckt other A B\n.ends other\n")


def test_qclk_rises_on_ref_edges_every_n_wait_cycles():
    # One rising edge for each decision the rule may take, the first at or after
    # T_FIRST - T_REF on REF's grid, then n_wait REF cycles apart (3 and 5: a factor of 5/3).
    for n_wait in (3, 5):
        r = quad.qclk_rises(200e-9, n_wait)
        assert len(r) == quad.MAX_DECISIONS
        assert r[0] == pytest.approx(180e-9, abs=1e-15)
        assert all(b - a == pytest.approx(n_wait * quad.T_REF, abs=1e-15) for a, b in zip(r, r[1:]))
    assert quad.qclk_rises(231e-9, 4)[0] == pytest.approx(220e-9, abs=1e-15)


def test_qclk_is_high_only_from_each_rise_to_its_read_out():
    # Low while the detector settles; the rising edge at the decision, the fall at the read-out.
    pts = [tuple(map(float, p)) for p in zip(*[iter(quad.qclk_pwl([100e-9, 160e-9], 1.8).split())] * 2)]
    t, v = zip(*pts)
    assert list(t) == sorted(t)
    high = [a for a, b in pts if b > 0.9]
    assert high[0] == pytest.approx(100e-9 + quad.T_EDGE, abs=1e-15)
    assert high[1] == pytest.approx(100e-9 + quad.T_READ, abs=1e-15)
    assert v[0] == 0 and v[-1] == 0 and max(v) == 1.8
