"""The pump table reader: the RTL's table, known codes, and garbled tables that must fail."""
import pytest

from alaquad import WaveformError
from alaquad.pumptable import pump_bits, read_pump_table

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def write(tmp_path, line):
    p = tmp_path / "t.svh"
    p.write_text("// table\n" + line + "\n")
    return p


def test_rtl_table_reads():
    codes = read_pump_table(ROOT / "rtl" / "pump_table.svh")
    assert len(codes) == 8 and all(0 <= c <= 7 for c in codes)


def test_known_codes_in_order(tmp_path):
    p = write(tmp_path, "localparam logic [2:0] PUMP_TABLE [0:7] = "
              "'{3'd7, 3'd6, 3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0};")
    assert read_pump_table(p) == [7, 6, 5, 4, 3, 2, 1, 0]


@pytest.mark.parametrize("line", [
    "localparam logic [2:0] PUMP_TABLE [0:7] = '{3'd1, 3'd2};",                      # too short
    "localparam logic [2:0] PUMP_TABLE [0:7] = '{3'd1, 3'd2, 3'd3, 3'd4, 3'd5, 3'd6, 3'd7, 3'd8};",
    "localparam logic [2:0] PUMP_TABLE [0:7] = '{3'd1, 3'd2, 3'd3, 3'd4, 3'd5, 3'd6, 3'd7, 7};",
    "// no table here",
])
def test_garbled_tables_fail(tmp_path, line):
    with pytest.raises(WaveformError):
        read_pump_table(write(tmp_path, line))


def test_bits_lsb_first():
    assert pump_bits(6) == [0, 1, 1]
    assert pump_bits(1) == [1, 0, 0]
    with pytest.raises(WaveformError):
        pump_bits(8)
