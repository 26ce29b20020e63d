"""The quad bench's replay of the trim rule over the signed code k (design review B3), its bank
codes, its waits and its decks' text."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("quad_bench", ROOT / "benches" / "quad.py")
quad = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(quad)


def comparator(threshold):
    """An ideal comparator: QCMP = 1 (Q late) when k, with HALF as +0.5, exceeds threshold."""
    def decide(k, half):
        return int(k + 0.5 * half > threshold)
    return decide


def run(threshold):
    """Drive replay step by step, as the bench's deck does, from an ideal comparator."""
    decide, decisions = comparator(threshold), []
    k, half = 0, 0
    while True:
        decisions.append(decide(k, half))
        ks, k, half, fail, finished = quad.replay(decisions)
        if finished:
            return decisions, ks, k, half, fail
        # HALF goes on with the trial at r (decision 7's result), before the ninth decision
        half = 1 if len(decisions) == 8 else 0
        k = ks[-1]


def test_msb_first_sequence_at_a_known_threshold():
    # Threshold 20.2: trials k = 0 (0: kept), 16 (0), 24 (1: cleared), 20 (0), 22 (1), 21 (1)
    # -> r = 20; the check at 19 (0) and 22 (1); HALF at 20.5 (1: HALF off). Catches a swapped
    # sign (QCMP = 1 must lower k), a wrong bit order or start, a check in the wrong order.
    decisions, ks, k, half, fail = run(20.2)
    assert decisions == [0, 0, 1, 0, 1, 1, 0, 1, 1]
    assert ks == [16, 24, 20, 22, 21, 19, 22, 20, 20]
    assert (k, half, fail) == (20, 0, 0)


def test_negative_k_and_half_kept():
    # Threshold -7.3: r = -8, the check at -9 (0) and -6 (1), HALF at -7.5 reads 0: kept.
    decisions, ks, k, half, fail = run(-7.3)
    assert (k, half, fail) == (-8, 1, 0)
    assert ks[5:7] == [-9, -6]
    assert len(decisions) == quad.MAX_DECISIONS


def test_mid_code():
    # Threshold 0.2: r = 0 (mid code on both banks), HALF at 0.5 reads 1: off.
    decisions, ks, k, half, fail = run(0.2)
    assert (k, half, fail) == (0, 0, 0)
    assert ks[5:7] == [-1, 2]
    assert quad.bank_codes(k) == (16, 16)


@pytest.mark.parametrize("threshold, want", [(40.0, 31), (-40.0, -32)])
def test_pinned_at_either_end_fails_to_mid_code(threshold, want):
    # Q always early (all 0) pins r at +31, always late (all 1) at -32: qcal_fail after the six
    # SAR decisions, k = 0 and HALF off, never a silent code.
    decisions, ks, k, half, fail = run(threshold)
    assert len(decisions) == 6
    assert ks[4] in (want, want + 1) and ks[-1] == 0
    assert (k, half, fail) == (0, 0, 1)


def test_ends_inside_the_range_are_reached():
    # r = +30: the check above goes to min(32, 31) = 31; r = -31: the check below is -32.
    decisions, ks, k, half, fail = run(30.2)
    assert (k, fail) == (30, 0) and ks[5:7] == [29, 31]
    decisions, ks, k, half, fail = run(-30.6)
    assert (k, fail) == (-31, 0) and ks[5:7] == [-32, -29]


def test_a_check_that_decides_alike_fails():
    # r = 20 (threshold 20.2's SAR); the check at 19 and 22 must read 0 then 1: 1, 1 and 0, 0
    # and 1, 0 all fail to k = 0, HALF off.
    sar = [0, 0, 1, 0, 1, 1]
    for lo, hi in ((1, 1), (0, 0), (1, 0)):
        ks, k, half, fail, finished = quad.replay(sar + [lo, hi])
        assert (k, half, fail, finished) == (0, 0, 1, True)
    assert quad.replay(sar + [0, 1, 0])[1:] == (20, 1, 0, True)


def test_wrong_decisions_are_refused():
    with pytest.raises(quad.BenchError):
        quad.replay([0, 0, 1, 0, 1, 1, 0, 1, 1, 0])      # one past HALF
    with pytest.raises(quad.BenchError):
        quad.replay([1, 1, 1, 1, 1, 1, 0])               # one past a failed SAR
    with pytest.raises(quad.BenchError):
        quad.replay([0, 2])                              # not a comparator's decision
    assert quad.replay([0, 1])[4] is False               # not finished: the bench refuses it


def test_bank_codes_and_their_clamps():
    # Q = clamp(16 + ceil(k/2), 0, 31), I = clamp(16 - floor(k/2), 0, 31): one unit of I-Q
    # spacing a step, Q moving on odd steps up, I on even ones; the ends clamped.
    assert quad.bank_codes(0) == (16, 16)
    assert quad.bank_codes(1) == (17, 16)
    assert quad.bank_codes(-1) == (16, 17)
    assert quad.bank_codes(2) == (17, 15)
    assert quad.bank_codes(-2) == (15, 17)
    assert quad.bank_codes(30) == (31, 1)
    assert quad.bank_codes(31) == (31, 1)        # Q clamped at 31
    assert quad.bank_codes(-31) == (1, 31)       # I clamped at 31
    assert quad.bank_codes(-32) == (0, 31)
    for k in range(-32, 31):
        q0, i0 = quad.bank_codes(k)
        q1, i1 = quad.bank_codes(k + 1)
        assert (q1 - q0) - (i1 - i0) in (0, 1)   # never a step back in Q - I
    with pytest.raises(quad.BenchError):
        quad.bank_codes(32)


def test_first_qclk_edge_on_the_ref_grid_after_the_settling():
    assert quad.first_rise(181e-9) == pytest.approx(200e-9, abs=1e-15)
    assert quad.first_rise(199.6e-9) == pytest.approx(220e-9, abs=1e-15)
    assert quad.first_rise(199.4e-9) == pytest.approx(200e-9, abs=1e-15)


def test_waits_from_the_detectors_settling():
    # The 8-unit step settles to a third of a unit at 4.96 tau, a one-unit step at 2.29 tau;
    # nine decisions, the first from time 0 (the detector starts settled from the first run),
    # then eight waits from the code's moves 16, 8, 4, 2, 1, 2, 3, 1.5. Catches a factor of 2
    # in tau or the target, waits in the wrong order.
    assert quad.settle_x(8) == pytest.approx(4.96, abs=0.02)
    assert quad.settle_x(1) == pytest.approx(2.29, abs=0.02)
    for corner in ("tt", "ss", "ff"):
        n = quad.n_max(corner)
        assert len(n) == quad.MAX_DECISIONS, corner
        assert n[1] == max(n[1:]) and n[5] == min(n[1:]), corner
        assert min(n[1:]) >= quad.N_MIN, corner
    assert quad.n_max("ss")[2] == 6 and quad.n_max("tt")[2] == 5 and quad.n_max("ff")[2] == 4
    assert sum(quad.n_max("ss")) > sum(quad.n_max("tt")) > sum(quad.n_max("ff"))


def balanced(control: str) -> bool:
    """while/if blocks of an ngspice .control text each closed by `end`."""
    depth = 0
    for line in control.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] in ("while", "if"):
            depth += 1
        elif w[0] == "end":
            depth -= 1
            assert depth >= 0, line
    return depth == 0


def test_first_and_measured_decks_hold_the_same_circuit(tmp_path):
    # The same instances in the same order (the sample's mismatch is drawn as the deck is read),
    # the first run from the table start, the measured run from the state and VCTRL fixed.
    nodes = ["s1p", "s1n", "ip", "in", "qp", "qn", "vx", "vxb", "xti.vc", "xtq.vc"]
    first = quad.write_deck(tmp_path, "first_run.sp", "first", "h", "n", 2, 0.421, quad.FIRST_NUMERICS,
                            quad.circuit_ic("tt", 1.8), nodes, quad.first_control("tt", 1.8, 0.421, nodes))
    means = {f"mean_{c}": 0.9 for c in quad.CLOCKS}
    means.update({f"e_{p}": 1e-13 for p, _ in quad.E_PAIRS})
    means.update({"vc0": -0.087, "vc1": 0.0005})
    run = quad.write_deck(tmp_path, "quad_run.sp", "run", "h", "n", 2, 0.391, quad.NUMERICS,
                          ".ic v(s1p)=0.5", list(quad.SAVE),
                          quad.run_control("tt", 1.8, means, quad.n_max("tt"), 1.6, 50000))

    def elements(path):
        text = path.read_text()
        body = text[text.index("\n") + 1:text.index(".option")]
        return [l for l in body.splitlines() if l.strip() and not l.startswith(("*", "vct "))]

    assert elements(first) == elements(run)
    for path in (first, run):
        text = path.read_text()
        assert balanced(text[text.index(".control"):text.index(".endc")])
        assert "tapbuf_tap" in text and "tapbuf_load" not in text
    f, r = first.read_text(), run.read_text()
    assert "v(xti.vc)=0.8360" in f and "v(xt2.vc)" not in f and "state begin" in f
    assert "alter vct" in f and "alter vct" not in r
    assert "let h_p_ip = 0.9" in r and "start_move_e" in r and "let h_c1 = 0.0005" in r
    assert "alter @vi4[pwl]" in r and "alter @vq0[pwl]" in r and "alter @vqh[pwl]" in r and "vih" not in r
    assert "if h_nb > 50000" in r
    # every vector the measured run's windows read is saved there
    saved = set(re.findall(r"v\(([\w.]+)\)", " ".join(l for l in r.splitlines() if l.startswith(".save"))))
    read = set(re.findall(r"(?:avg|when) v\(([\w.]+)\)", r)) | set(re.findall(r"v\(([\w.]+)\)\[", r))
    assert read <= saved, read - saved
