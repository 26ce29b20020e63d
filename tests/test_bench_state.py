"""The quad bench's start hand-over (alaquad/bench_state.py): a state file, its checks, the
.ic lines, the dump of a run's last point and the nodes of a probe's rawfile."""
import re
from pathlib import Path

import pytest

from alaquad import bench_state as bs

CASES = Path(__file__).resolve().parent / "cases"
OK = CASES / "bench_state_ok.txt"
NODES = ["s1p", "xti.vc", "xti.xraq.rb", "xtq.an"]


def test_a_good_state_reads_back():
    t, state = bs.read_state(OK, NODES, 1.8)
    assert t == pytest.approx(155e-9, rel=1e-9)
    assert state["xti.vc"] == pytest.approx(0.83749568557, abs=1e-12)
    assert set(state) == set(NODES)


def test_write_and_read_round_trip(tmp_path):
    state = {"a": 0.5, "x.b": 1.23456789012, "x.y.c": -0.01}
    bs.write_state(tmp_path / "s.txt", 2e-7, state, "note")
    t, back = bs.read_state(tmp_path / "s.txt", list(state), 1.8)
    assert t == pytest.approx(2e-7) and back == pytest.approx(state, abs=1e-11)


@pytest.mark.parametrize("edit, why", [
    (lambda s: s.replace("xti.vc 8.374956855700e-01\n", ""), "missing"),
    (lambda s: s.replace("8.374956855700e-01", "0.8374.9"), "not a number"),
    (lambda s: s.replace("8.374956855700e-01", "nan"), "not finite"),
    (lambda s: s.replace("8.374956855700e-01", "8.37e+01"), "outside"),
    (lambda s: s.replace("xti.vc 8.374956855700e-01", "xti.vc"), "words"),
    (lambda s: s + "xti.vc 0.8\n", "twice"),
    (lambda s: s + "xti.ox 0.8\n", "unknown"),
    (lambda s: s.replace("time 1.550000000000e-07\n", ""), "time"),
    (lambda s: s[:s.index("xtq.an") + 4], "words"),     # a file cut mid-line
])
def test_a_missing_or_garbled_node_fails(tmp_path, edit, why):
    text = edit(OK.read_text())
    p = tmp_path / "s.txt"
    p.write_text(text)
    with pytest.raises(bs.StateError, match=why):
        bs.read_state(p, NODES, 1.8)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(bs.StateError):
        bs.read_state(tmp_path / "none.txt", NODES, 1.8)


def test_ic_lines_set_every_node_without_uic():
    t, state = bs.read_state(OK, NODES, 1.8)
    text = bs.ic_lines(state, per_line=3)
    lines = text.splitlines()
    assert len(lines) == 2 and all(l.startswith(".ic ") for l in lines)
    got = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", text))
    assert set(got) == set(NODES)
    assert float(got["xti.vc"]) == pytest.approx(0.83749568557, abs=1e-9)
    assert "uic" not in text
    with pytest.raises(bs.StateError):
        bs.ic_lines({})


def test_dump_lines_and_their_parse():
    nodes = ["s1p", "xti.vc"]
    ctl = bs.control_dump(nodes)
    assert "let h_st1 = v(xti.vc)[h_nl]" in ctl and "print h_st1" in ctl
    log = ("x\nstate begin\nh_st_time = 1.5500000000e-07\nh_st0 = 8.8000000000e-01\n"
           "h_st1 = 8.3749568557e-01\nstate end\n")
    t, state = bs.parse_dump(log, nodes)
    assert t == pytest.approx(1.55e-7) and state == {"s1p": 0.88, "xti.vc": pytest.approx(0.83749568557)}
    with pytest.raises(bs.StateError):                        # a node not printed
        bs.parse_dump(log.replace("h_st1 = 8.3749568557e-01\n", ""), nodes)
    with pytest.raises(bs.StateError):                        # garbled
        bs.parse_dump(log.replace("8.3749568557e-01", "8.37x"), nodes)
    with pytest.raises(bs.StateError):                        # no block
        bs.parse_dump("nothing\n", nodes)


def test_probe_nodes_from_a_rawfile_header(tmp_path):
    # The internal body nodes (#) and the nodes that a source holds are left out; currents too.
    head = ("Title: probe\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 6\nNo. Points: 1\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(s1p)\tvoltage\n\t2\tv(vdd)\tvoltage\n"
            "\t3\tv(m.xb.xmn1.msky130_fd_pr__nfet_01v8#body)\tvoltage\n\t4\ti(vdd)\tcurrent\n"
            "\t5\tv(xti.vc)\tvoltage\nBinary:\n")
    p = tmp_path / "p.raw"
    p.write_bytes(head.encode() + b"\0" * 48)
    assert bs.probe_nodes(p, ["vdd"]) == ["s1p", "xti.vc"]
    p.write_bytes(head.replace("No. Variables: 6", "No. Variables: 7").encode())
    with pytest.raises(bs.StateError):
        bs.probe_nodes(p, ["vdd"])
