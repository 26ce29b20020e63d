"""Pump table: the charge pump's setting for each band, read from the RTL.

The logic holds one fixed band-indexed table (rtl/pump_table.svh, localparam PUMP_TABLE); the
benches set the pump from the same eight codes, so a bench and the chip agree on it.
"""
import re
from pathlib import Path

from .errors import WaveformError

_LINE = re.compile(r"localparam\s+logic\s*\[2:0\]\s*PUMP_TABLE\s*\[0:7\]\s*=\s*'\{([^}]*)\}\s*;")
_CODE = re.compile(r"^\s*3'd([0-7])\s*$")


def read_pump_table(path):
    """The eight ICP codes, band 0 first; raises WaveformError on a missing or garbled table."""
    text = Path(path).read_text()
    found = _LINE.findall(text)
    if len(found) != 1:
        raise WaveformError(f"{path}: expected one PUMP_TABLE line, found {len(found)}")
    items = found[0].split(",")
    if len(items) != 8:
        raise WaveformError(f"{path}: PUMP_TABLE has {len(items)} entries, not 8")
    codes = []
    for item in items:
        m = _CODE.match(item)
        if not m:
            raise WaveformError(f"{path}: PUMP_TABLE entry {item.strip()!r} is not 3'dN")
        codes.append(int(m.group(1)))
    return codes


def pump_bits(code):
    """ICP0, ICP1, ICP2 of a code, LSB first."""
    if not 0 <= code <= 7:
        raise WaveformError(f"pump code {code} outside 0..7")
    return [(code >> i) & 1 for i in range(3)]
