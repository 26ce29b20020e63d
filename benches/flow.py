#!/usr/bin/env python3
"""flow: alaquad_ctrl through the stock OpenROAD flow, and its figures (specification section 9,
rows flow_violations, setup_slow, hold_slow, setup_fast, hold_fast).

A command bench with no corners: the flow times its own slow and fast Liberty corners. Run by
the sign-off tool from the project root with SIGNOFF_DIR set (or `python3 benches/flow.py
--out DIR`); `--read BUILD` only reads a flow already built in BUILD.

1. Runs `tclsh flow/run.tcl`: the flow from an empty build/flow, then one timing session a
   corner (extracted parasitics, the SDC's 5 % derate).
2. Reads the flow's reports in build/flow:
   - the route log (5_2_route.log): detailed routing completed, its last marker count and the
     last antenna check after it (net and pin violations);
   - the route DRC report (5_route_drc.rpt): its markers, which must agree with that count;
   - sta_slow.rpt and sta_fast.rpt: worst setup and hold slack; check_setup must find nothing
     (an unconstrained path has no slack to judge);
   - the final metrics (6_report.json): cells and area; run_time.rpt: the run's seconds.
3. Prints violations (markers + antenna nets), setup_ss_ns, hold_ss_ns, setup_ff_ns, hold_ff_ns
   (flow.* to the sign-off tool), and the area, cells and run time as notes.
Exits non-zero when the flow fails, or a report or a section of one is missing or garbled.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STAGE = Path("sky130hd") / "alaquad_ctrl" / "base"
# corner of the flow: (the Liberty it times with, the extraction rules' RC corner, figure tag)
CORNERS = {"slow": ("sky130_fd_sc_hd__ss_100C_1v60", "max", "ss"),
           "fast": ("sky130_fd_sc_hd__ff_n40C_1v95", "min", "ff")}
STA_SECTIONS = ["corner", "slack", "check_setup", "paths"]
# a slack beyond this (ns) is OpenSTA's 'no path', not a figure
NO_PATH_NS = 1e3


class BenchError(RuntimeError):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    return path.read_text(errors="replace")


def read_route_log(path):
    """{'markers', 'antenna_nets', 'antenna_pins'} from the flow's detailed-route log: the last
    'Number of violations = N.' of a completed routing, and the last antenna check after it."""
    text = _text(path)
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.M):
        raise BenchError(f"{path}: detailed routing did not complete")
    counts = list(re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", text, re.M))
    if not counts:
        raise BenchError(f"{path}: no 'Number of violations' line")
    last = counts[-1]
    m = re.fullmatch(r"(\d+)\.", last[1].strip())
    if not m:
        raise BenchError(f"{path}: unreadable marker count {last[0]!r}")
    after = text[last.end():]
    got = {"markers": int(m[1])}
    for key, code, what in (("antenna_nets", "ANT-0002", "net"), ("antenna_pins", "ANT-0001", "pin")):
        lines = re.findall(rf"^\[INFO {code}\] (.*)$", after, re.M)
        if not lines:
            raise BenchError(f"{path}: no antenna check ({code}) after the last routing")
        m = re.fullmatch(rf"Found (\d+) {what} violations\.", lines[-1].strip())
        if not m:
            raise BenchError(f"{path}: unreadable antenna line {lines[-1]!r}")
        got[key] = int(m[1])
    return got


def read_drc_report(path):
    """The number of markers in the router's DRC report (three lines a marker: 'violation
    type:', srcs, bbox); any other line is garbled. An empty report has none."""
    lines = [l for l in _text(path).splitlines() if l.strip()]
    markers = 0
    expect = 0  # 0: a type line, 1: srcs, 2: bbox
    for no, line in enumerate(lines, 1):
        if expect == 0 and re.fullmatch(r"violation type: \S.*", line):
            markers += 1
        elif expect == 1 and re.fullmatch(r"\s+srcs:.*", line):
            pass
        elif expect == 2 and re.fullmatch(
                rf"\s+bbox = \(\s*{NUM},\s*{NUM}\s*\) - \(\s*{NUM},\s*{NUM}\s*\) on Layer \S+", line):
            pass
        else:
            raise BenchError(f"{path}: line {no} is not a marker's line: {line!r}")
        expect = (expect + 1) % 3
    if expect != 0:
        raise BenchError(f"{path}: the last marker is cut off")
    return markers


def read_sta_report(path, corner):
    """{'setup_ns', 'hold_ns'} from flow/run.tcl's timing report of a corner: its sections in
    order, the corner's Liberty and RC, two readable slacks, and check_setup with no finding."""
    lib, rc, _ = CORNERS[corner]
    sections, name = {}, None
    for line in _text(path).splitlines():
        m = re.fullmatch(r"== (\w+)", line.strip())
        if m:
            name = m[1]
            if name in sections:
                raise BenchError(f"{path}: section {name} twice")
            sections[name] = []
        elif name is None:
            if line.strip():
                raise BenchError(f"{path}: text before the first section: {line!r}")
        else:
            sections[name].append(line)
    if list(sections) != STA_SECTIONS:
        raise BenchError(f"{path}: sections {list(sections)}, expected {STA_SECTIONS}")
    head = [l.split() for l in sections["corner"] if l.strip()]
    if head != [[corner, lib, "rc", rc]]:
        raise BenchError(f"{path}: corner line {sections['corner']!r}, expected '{corner} {lib} rc {rc}'")
    found = [l for l in sections["check_setup"] if l.strip()]
    if found:
        raise BenchError(f"{path}: check_setup found: " + "; ".join(l.strip() for l in found[:6]))
    slack = {}
    for line in sections["slack"]:
        if not line.strip():
            continue
        m = re.fullmatch(rf"(setup_ns|hold_ns) ({NUM})", line.strip())
        if not m:
            raise BenchError(f"{path}: unreadable slack line {line!r}")
        if m[1] in slack:
            raise BenchError(f"{path}: {m[1]} twice")
        value = float(m[2])
        if not math.isfinite(value) or abs(value) > NO_PATH_NS:
            raise BenchError(f"{path}: {m[1]} {m[2]}: no constrained path")
        slack[m[1]] = value
    for key in ("setup_ns", "hold_ns"):
        if key not in slack:
            raise BenchError(f"{path}: no {key} line")
    if not any(l.startswith("Startpoint:") for l in sections["paths"]):
        raise BenchError(f"{path}: no path in the paths section")
    return slack


def read_metrics(path):
    """{'cells', 'cell_area_um2', 'taps', 'core_area_um2', 'die_area_um2', 'util'} from the
    flow's final metrics; cells without fill and tap cells."""
    try:
        d = json.loads(_text(path))
    except json.JSONDecodeError as exc:
        raise BenchError(f"{path}: not JSON: {exc}") from None
    keys = {"count": "finish__design__instance__count__stdcell",
            "area": "finish__design__instance__area__stdcell",
            "taps": "finish__design__instance__count__class:tap_cell",
            "tap_area": "finish__design__instance__area__class:tap_cell",
            "core": "finish__design__core__area", "die": "finish__design__die__area",
            "util": "finish__design__instance__utilization"}
    v = {}
    for k, name in keys.items():
        x = d.get(name)
        if not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x) or x < 0:
            raise BenchError(f"{path}: {name} missing or not a number: {x!r}")
        v[k] = x
    if v["taps"] > v["count"] or v["tap_area"] > v["area"]:
        raise BenchError(f"{path}: more tap cells than cells")
    return {"cells": int(v["count"] - v["taps"]), "cell_area_um2": v["area"] - v["tap_area"],
            "taps": int(v["taps"]), "core_area_um2": v["core"], "die_area_um2": v["die"],
            "util": v["util"]}


def read_run_time(path):
    """{'flow_s', 'sta_s'} from run.tcl's run_time.rpt."""
    got = {}
    for line in _text(path).splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(rf"(flow_s|sta_s) ({NUM})", line.strip())
        if not m or m[1] in got:
            raise BenchError(f"{path}: unreadable line {line!r}")
        got[m[1]] = float(m[2])
    if set(got) != {"flow_s", "sta_s"}:
        raise BenchError(f"{path}: flow_s and sta_s expected, got {sorted(got)}")
    return got


def read_build(build):
    """Every figure of a built flow; raises BenchError on anything missing or unreadable."""
    build = Path(build)
    route = read_route_log(build / "logs" / STAGE / "5_2_route.log")
    markers = read_drc_report(build / "reports" / STAGE / "5_route_drc.rpt")
    if markers != route["markers"]:
        raise BenchError(f"the DRC report holds {markers} markers, the route log says {route['markers']}")
    fig = {"violations": markers + route["antenna_nets"], "markers": markers,
           "antenna_nets": route["antenna_nets"], "antenna_pins": route["antenna_pins"]}
    for corner, (_, _, tag) in CORNERS.items():
        s = read_sta_report(build / f"sta_{corner}.rpt", corner)
        fig[f"setup_{tag}_ns"] = s["setup_ns"]
        fig[f"hold_{tag}_ns"] = s["hold_ns"]
    fig.update(read_metrics(build / "logs" / STAGE / "6_report.json"))
    fig.update(read_run_time(build / "run_time.rpt"))
    return fig


def report(fig):
    """The bench's printed lines: figures as 'name = value', everything else without '='."""
    lines = [f"routing: {fig['markers']} DRC markers; antenna: {fig['antenna_nets']} nets, "
             f"{fig['antenna_pins']} pins",
             f"cells: {fig['cells']} ({fig['taps']} tap cells and the fill besides), "
             f"{fig['cell_area_um2']:.0f} um2 of cells in a {fig['core_area_um2']:.0f} um2 core "
             f"({fig['die_area_um2']:.0f} um2 die, {100 * fig['util']:.1f} % filled with taps)",
             f"run time: flow {fig['flow_s']:.0f} s, timing sessions {fig['sta_s']:.0f} s",
             f"violations = {fig['violations']}"]
    for tag in ("ss", "ff"):
        lines.append(f"setup_{tag}_ns = {fig[f'setup_{tag}_ns']:.4f}")
        lines.append(f"hold_{tag}_ns = {fig[f'hold_{tag}_ns']:.4f}")
    return lines


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--read", metavar="BUILD", help="only read a flow built in BUILD")
    args = ap.parse_args()
    if args.read:
        build = Path(args.read)
    else:
        out = args.out or os.environ.get("SIGNOFF_DIR")
        if not out:
            raise BenchError("no run folder: set SIGNOFF_DIR or give --out")
        out = Path(out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        build = ROOT / "build" / "flow"
        t0 = time.monotonic()
        with open(out / "run_tcl.log", "w") as log:
            p = subprocess.run(["tclsh", str(ROOT / "flow" / "run.tcl")], cwd=ROOT, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
        if p.returncode != 0:
            tail = (out / "run_tcl.log").read_text(errors="replace").splitlines()[-15:]
            raise BenchError(f"flow/run.tcl exited {p.returncode} (see {out / 'run_tcl.log'} and "
                             f"{build / 'flow.log'}):\n" + "\n".join(tail))
        print(f"flow/run.tcl: {time.monotonic() - t0:.0f} s wall", flush=True)
    for line in report(read_build(build)):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as exc:
        print(f"flow: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
