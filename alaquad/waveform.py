"""Reading ngspice `wrdata` output.

The benches write their vectors with

    set wr_singlescale
    set wr_vecnames
    wrdata FILE v(i) v(q) ...

which gives one header line of vector names (``time v(i) v(q)``), then one
row of numbers per time point, every row ended by a newline. A file that
breaks any of this is rejected with a WaveformError naming the file and the
line, never read in part.
"""

from __future__ import annotations

import io
import os

import numpy as np

from .errors import WaveformError


def read_wrdata(path, expect_stop: float | None = None) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata file into {vector name: values}.

    The names are those of the header, as ngspice wrote them (e.g.
    ``v(out)``, ``v(xa.n1)``, ``i(vdd)``); the key ``time`` is always
    present and strictly increasing. Raises WaveformError on a missing or
    empty file, a missing header (wr_vecnames not set), a repeated name
    (wr_singlescale not set), a row whose column count differs from the
    header, a non-numeric, NaN or infinite value, time not strictly
    increasing, or a last row without its newline (a file cut mid-row).

    A file cut exactly between rows reads as a shorter run: pass
    ``expect_stop`` (the transient's stop time, seconds) to reject a run
    whose last time point falls short of it by more than one part in 1e6.
    """
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file (did the simulation run and reach wrdata?)") from None
    except UnicodeDecodeError as exc:
        raise WaveformError(f"{path}: not a text file ({exc.reason} at byte {exc.start})") from None
    except OSError as exc:
        raise WaveformError(f"{path}: cannot be read ({exc.strerror})") from None

    if not text.strip():
        raise WaveformError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: the last line has no newline: the file was cut mid-row (truncated)")

    header_end = text.index("\n")
    names = text[:header_end].split()
    if not names:
        raise WaveformError(f"{path}: line 1 is blank; expected the vector names (set wr_vecnames)")
    if _is_number(names[0]):
        raise WaveformError(f"{path}: line 1 holds numbers, not vector names (set wr_vecnames)")
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise WaveformError(
            f"{path}: vector names repeated in the header: {', '.join(repeated)} (set wr_singlescale)")
    if names[0] != "time":
        raise WaveformError(f"{path}: the first column is {names[0]!r}, not 'time' (a transient's wrdata expected)")

    body = text[header_end + 1:]
    if not body.strip():
        raise WaveformError(f"{path}: a header but no data rows")
    try:
        data = np.loadtxt(io.StringIO(body), comments=None, ndmin=2, dtype=float)
    except ValueError as exc:
        _diagnose(path, body, len(names))
        raise WaveformError(f"{path}: cannot be read as numbers: {exc}") from None

    if data.shape[0] < 2:
        raise WaveformError(f"{path}: {data.shape[0]} data row(s); at least 2 time points are needed")
    if data.shape[1] != len(names):
        raise WaveformError(
            f"{path}: the header names {len(names)} vectors but the rows hold {data.shape[1]} numbers")

    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise WaveformError(
            f"{path}: line {_line_of_row(body, row)}: {names[col]} is {data[row, col]} (NaN or infinite)")

    t = data[:, 0]
    step = np.diff(t)
    if (step <= 0).any():
        row = int(np.argmax(step <= 0)) + 1
        raise WaveformError(
            f"{path}: line {_line_of_row(body, row)}: time {t[row]:.12g} does not follow {t[row - 1]:.12g} "
            "(time not strictly increasing: a garbled file, or too few digits; set option numdgt=12)")

    if expect_stop is not None and t[-1] < expect_stop * (1 - 1e-6):
        raise WaveformError(
            f"{path}: the run stops at {t[-1]:.9g} s, short of the expected {expect_stop:.9g} s (truncated)")

    return {name: data[:, k].copy() for k, name in enumerate(names)}


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def _diagnose(path: str, body: str, ncols: int) -> None:
    """Find the first bad row of the body and raise a WaveformError naming its line."""
    for k, line in enumerate(body.split("\n")):
        tokens = line.split()
        if not tokens:
            continue
        lineno = k + 2  # the header is line 1
        if len(tokens) != ncols:
            raise WaveformError(
                f"{path}: line {lineno}: {len(tokens)} values where the header names {ncols} "
                "(a row cut short or run together)")
        for col, token in enumerate(tokens):
            if not _is_number(token):
                raise WaveformError(f"{path}: line {lineno}, column {col + 1}: {token!r} is not a number")


def _line_of_row(body: str, row: int) -> int:
    """The file's line number (1-based, header = 1) of data row `row`, blank lines skipped."""
    seen = -1
    for k, line in enumerate(body.split("\n")):
        if line.strip():
            seen += 1
            if seen == row:
                return k + 2
    return -1
