#!/usr/bin/env python3
"""logic: the self-checking bench and the reset test of alaquad_ctrl (specification
section 9, rows logic_bench, logic_cases, logic_reset).

A command bench with no corners: RTL, on which no corner bears. Run by the sign-off tool from
the project root with SIGNOFF_DIR set (or `python3 benches/logic.py --out DIR`):

1. Reads the band tables tests/cases/band_table_{tt,ss,ff}.txt (the tune bench's six
   plateaus a band, typed in from named runs) and the pump table rtl/pump_table.svh, and
   writes into the run folder bands.svh (the tables and the pump codes for the bench) and
   pump_table_icarus.svh (the pump codes packed, since Icarus has no unpacked array
   parameters).
2. Builds with Icarus (iverilog -g2012) from rtl/ and tb/ into the run folder: the bench
   tb_alaquad_ctrl (logic around tb/plant.sv) and the reset test tb_reset.
3. Runs both and prints the figures failures (the bench's failed checks plus the reset
   test's wrong reset values), cases and x_after_reset (logic.failures, logic.cases and
   logic.x_after_reset to the sign-off tool).
Exits non-zero when a table is missing or garbled, a build or run fails, or a figure is
missing or printed twice.

`python3 benches/logic.py --cosim DIR` builds alaquad_ctrl_cosim (ngspice d_cosim, Icarus)
into DIR/alaquad_ctrl_cosim, for the model's deck.
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alaquad.errors import WaveformError  # noqa: E402
from alaquad.pumptable import read_pump_table  # noqa: E402

CORNERS = ("tt", "ss", "ff")
RTL = ["alaquad_ctrl.sv", "seq.sv", "bandsearch.sv", "lockdet.sv", "qtrim.sv", "regs.sv",
       "fbcount.sv"]
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def read_band_table(path):
    """{'corner', 'vdd', 'window', 'v': [6], 'f': [8][6]} from a band table; raises
    BenchError on anything missing, garbled, out of order or not rising with VCTRL."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    corner = vdd = window = None
    rows = []
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
            continue
        for w in words[1:] if words[0] in ("vdd", "window") else words:
            if not re.fullmatch(NUM, w):
                raise BenchError(f"{path}:{no}: {w!r} is not a number")
        if words[0] == "vdd" and len(words) == 2:
            vdd = float(words[1])
        elif words[0] == "window" and len(words) == 3:
            window = (float(words[1]), float(words[2]))
        elif len(words) == 9:
            rows.append([float(w) for w in words])
        else:
            raise BenchError(f"{path}:{no}: expected 'corner', 'vdd', 'window' or 9 numbers: {raw!r}")
    if corner is None or vdd is None or window is None:
        raise BenchError(f"{path}: corner, vdd or window missing")
    if len(rows) != 6:
        raise BenchError(f"{path}: {len(rows)} plateau rows, not 6")
    v = [r[0] for r in rows]
    f = [[r[1 + b] for r in rows] for b in range(8)]
    if any(b <= a for a, b in zip(v, v[1:])):
        raise BenchError(f"{path}: VCTRL not rising: {v}")
    if abs(v[0] - window[0]) > 1e-6 or abs(v[-1] - window[1]) > 1e-6:
        raise BenchError(f"{path}: the first and last plateaus are not the window's edges")
    for b in range(8):
        if any(y <= x for x, y in zip(f[b], f[b][1:])) or f[b][0] <= 0:
            raise BenchError(f"{path}: band {b} not rising with VCTRL: {f[b]}")
    return {"corner": corner, "vdd": vdd, "window": window, "v": v, "f": f}


def write_includes(out, tables, codes):
    """bands.svh and pump_table_icarus.svh in out."""
    packed = ", ".join(f"3'd{c}" for c in reversed(codes))
    pump = f"    localparam logic [23:0] PUMP_PACKED = {{{packed}}};\n"
    (out / "pump_table_icarus.svh").write_text(
        "    // written by benches/logic.py from rtl/pump_table.svh: band b's code at [3*b +: 3]\n" + pump)
    lines = ["    // written by benches/logic.py from tests/cases/band_table_*.txt and rtl/pump_table.svh",
             pump.rstrip("\n"),
             f"    localparam int NCORNER = {len(tables)};",
             "    function automatic string corner_name(input integer c);",
             "        case (c)"]
    lines += [f'            {i}: return "{t["corner"]}";' for i, t in enumerate(tables)]
    lines += ['            default: return "?";', "        endcase", "    endfunction",
              "    task automatic load_table(input integer c);", "        case (c)"]
    for i, t in enumerate(tables):
        body = [f"u_plant.vdd = {t['vdd']!r};"]
        body += [f"u_plant.tab_v[{j}] = {v!r};" for j, v in enumerate(t["v"])]
        body += [f"u_plant.tab_f[{b}][{j}] = {t['f'][b][j]!r};" for b in range(8) for j in range(6)]
        lines.append(f"            {i}: begin")
        lines += [f"                {s}" for s in body]
        lines.append("            end")
    lines += ["            default: $fatal(1, \"no band table %0d\", c);", "        endcase",
              "    endtask", ""]
    (out / "bands.svh").write_text("\n".join(lines))


def run(cmd, cwd, log):
    """Run cmd; its output goes to log and is returned; raises BenchError on a non-zero exit."""
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(p.stdout)
    if p.returncode != 0:
        raise BenchError(f"{' '.join(map(str, cmd))} exited {p.returncode} (see {log}):\n"
                         + "\n".join(p.stdout.splitlines()[-15:]))
    return p.stdout


def iverilog(out, top, sources, name):
    cmd = ["iverilog", "-g2012", "-DALAQUAD_ICARUS", "-I", str(out), "-I", str(ROOT / "rtl"),
           "-s", top, "-o", str(out / name)] + [str(s) for s in sources]
    run(cmd, out, out / f"{name}.build.log")


def figures(text, names, where):
    """The one `name = integer` line of each name in text; raises BenchError otherwise."""
    got = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{where}: {len(found)} lines '{name} = N', expected one")
        got[name] = int(found[0])
    return got


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--cosim", metavar="DIR", help="only build the d_cosim wrapper into DIR")
    args = ap.parse_args()
    codes = read_pump_table(ROOT / "rtl" / "pump_table.svh")

    if args.cosim:
        out = Path(args.cosim).resolve()
        out.mkdir(parents=True, exist_ok=True)
        write_includes(out, [], codes)
        iverilog(out, "alaquad_ctrl_cosim",
                 [ROOT / "rtl" / "alaquad_ctrl_cosim.sv"] + [ROOT / "rtl" / f for f in RTL],
                 "alaquad_ctrl_cosim")
        print(f"built {out / 'alaquad_ctrl_cosim'}")
        return 0

    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        raise BenchError("no run folder: set SIGNOFF_DIR or give --out")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    tables = [read_band_table(ROOT / "tests" / "cases" / f"band_table_{c}.txt") for c in CORNERS]
    for c, t in zip(CORNERS, tables):
        if t["corner"] != c:
            raise BenchError(f"band_table_{c}.txt says corner {t['corner']}")
    write_includes(out, tables, codes)
    rtl = [ROOT / "rtl" / f for f in RTL]
    iverilog(out, "tb_alaquad_ctrl", [ROOT / "tb" / "tb_alaquad_ctrl.sv", ROOT / "tb" / "plant.sv"] + rtl,
             "tb_alaquad_ctrl")
    iverilog(out, "tb_reset", [ROOT / "tb" / "tb_reset.sv"] + rtl, "tb_reset")

    text = run(["vvp", "-n", str(out / "tb_alaquad_ctrl")], out, out / "tb_alaquad_ctrl.log")
    for line in text.splitlines():
        if line.startswith(("FAIL", "case ", "  ")):
            print(line, flush=True)
    bench = figures(text, ["logic.failures", "logic.cases"], "tb_alaquad_ctrl")
    text = run(["vvp", "-n", str(out / "tb_reset")], out, out / "tb_reset.log")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line, flush=True)
    reset = figures(text, ["reset.failures", "logic.x_after_reset"], "tb_reset")

    # figures, named without the bench's prefix: logic.failures, logic.cases, logic.x_after_reset
    print(f"failures = {bench['logic.failures'] + reset['reset.failures']}")
    print(f"cases = {bench['logic.cases']}")
    print(f"x_after_reset = {reset['logic.x_after_reset']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError, OSError, ValueError) as exc:
        print(f"logic: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
