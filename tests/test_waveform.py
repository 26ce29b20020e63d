"""read_wrdata: a good file reads exactly; every broken one fails with a clear WaveformError."""

from pathlib import Path

import numpy as np
import pytest

from alaquad import WaveformError, crossings, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_good_file_reads_every_vector():
    # Catches: a lost or shifted column, a dropped first or last row, the header read as data.
    d = read_wrdata(CASES / "wrdata_good.txt")
    assert list(d) == ["time", "v(i)", "v(xbuf.ib)", "i(vdd)"]
    assert all(x.shape == (33,) for x in d.values())
    assert d["time"][0] == 0.0
    assert d["time"][-1] == pytest.approx(32 / (16 * 750e6), rel=1e-8)
    assert d["v(i)"][4] == pytest.approx(1.8, rel=1e-8)           # the sine's crest, a quarter period in
    np.testing.assert_allclose(d["v(i)"] + d["v(xbuf.ib)"], 1.8, rtol=1e-8)
    assert d["i(vdd)"][0] == pytest.approx(-2.5e-3)


def test_good_file_gives_the_clock_frequency():
    # Catches: time and value columns exchanged, or a factor of 2 from counting both edges.
    d = read_wrdata(CASES / "wrdata_good.txt")
    up = crossings(d["time"], d["v(i)"], 0.9, "rise")
    down = crossings(d["time"], d["v(i)"], 0.9, "fall")
    period = 1 / 750e6
    # Two periods from a sample on the level: rises at T and 2T (the last sample sits on the level,
    # and a sample at the level counts as high), falls at T/2 and 3T/2.
    np.testing.assert_allclose(up, [period, 2 * period], atol=1e-12)
    np.testing.assert_allclose(down, [period / 2, 1.5 * period], atol=1e-12)


@pytest.mark.parametrize("name, words", [
    ("wrdata_cut_mid_row.txt", "truncated"),
    ("wrdata_text_in_number.txt", "line 13, column 3: '9.0000O000e-01' is not a number"),
    ("wrdata_time_backwards.txt", "line 19: time 1.33333333e-09 does not follow"),
    ("wrdata_nan.txt", "line 11: i(vdd) is nan"),
    ("wrdata_short_row.txt", "line 7: 3 values where the header names 4"),
    ("wrdata_empty.txt", "empty file"),
    ("no_such_file.txt", "no such file"),
])
def test_broken_file_fails_clearly(name, words):
    # Catches: a garbled or cut run read in part and measured as if it were whole.
    with pytest.raises(WaveformError, match=words.replace("(", r"\(").replace(")", r"\)")) as err:
        read_wrdata(CASES / name)
    assert name in str(err.value)  # the message names the file


def test_time_backwards_says_not_increasing():
    # Catches: rows out of order accepted (edges would come out unsorted).
    with pytest.raises(WaveformError, match="not strictly increasing"):
        read_wrdata(CASES / "wrdata_time_backwards.txt")


def test_header_faults(tmp_path):
    # Catches: a file written without wr_vecnames or wr_singlescale read with the wrong names.
    rows = " 0.0 1.0\n 1.0e-9 2.0\n"
    (tmp_path / "nonames.txt").write_text(rows)
    with pytest.raises(WaveformError, match="set wr_vecnames"):
        read_wrdata(tmp_path / "nonames.txt")
    (tmp_path / "twoscales.txt").write_text(" time v(a) time v(b)\n 0 1 0 2\n 1e-9 1 1e-9 2\n")
    with pytest.raises(WaveformError, match="set wr_singlescale"):
        read_wrdata(tmp_path / "twoscales.txt")
    (tmp_path / "headonly.txt").write_text(" time v(a)\n")
    with pytest.raises(WaveformError, match="no data rows"):
        read_wrdata(tmp_path / "headonly.txt")
    (tmp_path / "ac.txt").write_text(" frequency v(a)\n 1 1\n 2 1\n")
    with pytest.raises(WaveformError, match="not 'time'"):
        read_wrdata(tmp_path / "ac.txt")


def test_run_cut_between_rows_caught_by_expected_stop():
    # Catches: a run that ended early (cut between rows) taken for the whole run.
    stop = 32 / (16 * 750e6)
    assert read_wrdata(CASES / "wrdata_good.txt", expect_stop=stop)["time"].size == 33
    with pytest.raises(WaveformError, match="short of the expected"):
        read_wrdata(CASES / "wrdata_good.txt", expect_stop=2 * stop)


def test_repeated_time_point_fails(tmp_path):
    # Catches: a repeated time point accepted (two values at one instant; a divide by zero in crossings).
    (tmp_path / "repeat.txt").write_text(" time v(a)\n 0.0e+00 0.0\n 1.0e-09 1.0\n 1.0e-09 2.0\n 2.0e-09 0.0\n")
    with pytest.raises(WaveformError, match="line 4: time 1e-09 does not follow 1e-09"):
        read_wrdata(tmp_path / "repeat.txt")
