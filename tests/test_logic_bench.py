"""The logic bench's readers: band tables, the packed pump table, and the printed figures."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

HEAD = "corner tt\nvdd 1.8\nwindow 0.2 1.6\n"
ROWS = ["0.2 100 200 300 400 500 600 700 800",
        "0.3 110 210 310 410 510 610 710 810",
        "0.85 150 250 350 450 550 650 750 850",
        "0.95 160 260 360 460 560 660 760 860",
        "1.5 190 290 390 490 590 690 790 890",
        "1.6 200 300 400 500 600 700 800 900"]


def table(tmp_path, head=HEAD, rows=ROWS):
    p = tmp_path / "band_table_tt.txt"
    p.write_text("# test table\n" + head + "\n".join(rows) + "\n")
    return p


def test_known_table(tmp_path):
    t = logic.read_band_table(table(tmp_path))
    assert t["corner"] == "tt" and t["vdd"] == 1.8 and t["window"] == (0.2, 1.6)
    assert t["v"][2] == 0.85
    assert t["f"][0][0] == 100 and t["f"][7][5] == 900      # band by plateau, not swapped
    assert t["f"][3][1] == 410


def test_project_tables_read():
    for c in ("tt", "ss", "ff"):
        t = logic.read_band_table(ROOT / "tests" / "cases" / f"band_table_{c}.txt")
        assert t["corner"] == c and len(t["f"]) == 8


@pytest.mark.parametrize("head,rows", [
    (HEAD, ROWS[:5]),                                              # a plateau missing
    (HEAD, ROWS[:2] + ["0.85 150 250 35O 450 550 650 750 850"] + ROWS[3:]),   # letter O
    (HEAD, ROWS[:2] + ["0.85 150 250 350 450 550"] + ROWS[3:]),  # row cut short
    (HEAD, [ROWS[1], ROWS[0]] + ROWS[2:]),                         # VCTRL out of order
    (HEAD, ROWS[:4] + ["1.5 190 290 390 490 590 690 790 850"] + ROWS[5:]),  # band 7 falls
    ("corner tt\nwindow 0.2 1.6\n", ROWS),                         # no vdd
    ("corner tt\nvdd 1.8\nwindow 0.25 1.6\n", ROWS),               # window off the plateaus
    ("vdd 1.8\nwindow 0.2 1.6\n", ROWS),                           # no corner
])
def test_garbled_tables_fail(tmp_path, head, rows):
    with pytest.raises(logic.BenchError):
        logic.read_band_table(table(tmp_path, head, rows))


def test_missing_table_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_band_table(tmp_path / "band_table_nokit.txt")


def test_packed_pump_table_order(tmp_path):
    logic.write_includes(tmp_path, [], [0, 1, 2, 3, 4, 5, 6, 7])
    text = (tmp_path / "pump_table_icarus.svh").read_text()
    # band 0 at the low bits: the concatenation lists band 7 first
    assert "{3'd7, 3'd6, 3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0}" in text


def test_figures():
    text = "case a: done\nlogic.failures = 2\nlogic.cases = 7\n"
    assert logic.figures(text, ["logic.failures", "logic.cases"], "t") == {
        "logic.failures": 2, "logic.cases": 7}
    with pytest.raises(logic.BenchError):
        logic.figures("logic.failures = 2\n", ["logic.failures", "logic.cases"], "t")
    with pytest.raises(logic.BenchError):
        logic.figures("logic.cases = 1\nlogic.cases = 2\n", ["logic.cases"], "t")
    with pytest.raises(logic.BenchError):
        logic.figures("logic.cases = x\n", ["logic.cases"], "t")
