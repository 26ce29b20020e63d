#!/usr/bin/env python3
"""Alaquad fitted model: block measurements, fit, loop gain and lock time at one corner.

Run by the sign-off tool as the command bench `model`, from the project's root, once per corner,
with SIGNOFF_HEADER (models, .temp, `.param vdd=`), SIGNOFF_NETLIST (every listed cell's
subcircuit), SIGNOFF_DIR (this run's folder), SIGNOFF_VDD and SIGNOFF_CORNER. Nothing is cached:
each run measures what it uses, in its own folder.

Measurements (plain ngspice decks written into the run folder, each block loaded by its next stage):

    blocks   the pump's up and down currents at VCTRL = vdd/2 for each ICP code (sixteen pumps
             with the bias cell, operating point); the loop filter's impedance at VCTRL (AC,
             PRESET off), from which R, C1 and C2 are fitted, so a slip in the filter's devices
             shows.
    pump     the pump at ICP code 3 (the design point's 50 uA): DC sweep of VCTRL, its window
             (both currents within 10 % of their value at vdd/2) and the model's corners; again at
             the code of the band that the search keeps, when that differs.
    ring     bias, vref, V-to-I, ring and four tap buffers at mid trim (I and Q tapbuf, S2 and S4
             tapbuf_tap, as in the top) with 150 fF on each output
             (as in the loop); one transient a band, VCTRL at the bottom, top and middle of the
             pump's window; f from the I buffer's edges over the last 6.5 ns of each level.
    timing   the PFD (inputs through refbuf, outputs into a pump) at zero phase error: REF to UP
             delay and the reset pulse; the divider (N = 15, clock through 100 ohm, FB into a
             PFD): CK to FB delay.
    startup  bias, V-to-I and ring from power-down (PD falls at 10 ns, SETTLE on, VCTRL at the
             filter's preset level, band 3): time after PD falls from which the ring's frequency
             stays within 1 % of its value at the end of the 1.5 us run. The tap buffers are
             left out of this run: the figure is a settling relative to the run's own end, set by
             the bias, vref and V-to-I, and the buffers' AC-coupled inputs do not load those;
             they cost seven eighths of the run's time (A/B of this run alone at tt, schematic,
             commit d512a52's circuits, 2026-12-21: 0.84 us, 58,335 steps, 430 CPU-s with them;
             0.85 us, 36,011 steps, 64 CPU-s without; the figure's grain is its 10 ns window).

Fit: per band the quadratic f(VCTRL) through the three levels (model/vco.va's curve); the pump's
flat current and its window corners; R, C1, C2; the PFD and divider delays; the bias settling.

Figures (`name = number`):

    model.ugb_mhz, model.pm_deg  open loop at 750 MHz: Icp of the ICP code that rtl/pump_table.svh
             gives the band the logic's search keeps (the nearer of the two bands around 750 MHz
             at mid-window), Kvco of that band at its locked VCTRL, R, C1, C2, N = 15, the PFD's
             delay (model/loop_gain.py)
    model.lock_us  behavioural loop (Verilog-A oscillator with the fitted curves, XSPICE PFD and
             divider with their delays, the pump as its fitted currents for each ICP code, the
             fitted filter, the bias settling) with the logic, rtl/alaquad_ctrl_cosim.sv, through
             d_cosim and Icarus: from the release of reset to the moment from which |REF - FB|
             at the PFD stays within 100 ps and `locked` is 1
    and the fitted parameters, the chosen band, the table this corner alone would choose, steps,
    wall and CPU times of each run (wall time moves with the machine's load, CPU time less).

Exit status 0 when every figure was measured; 1 when a simulation, a measurement or the fit
failed, or a figure could not be made (the figures made before the failure are printed).

Interface for other benches (import this file as a module):

    fit_corner(run_dir, with_startup=True) -> dict
        Measures the blocks at the corner of the environment (SIGNOFF_HEADER, SIGNOFF_NETLIST,
        SIGNOFF_VDD) in run_dir and returns the fitted parameters: the keys of model/plan.json
        (fref, n, band, vlo, vhi, f_band, icp_up, icp_dn, cp_* window corners, r, c1, c2,
        t_clk_q, t_reset, t_div, ...) with band = the band the search keeps for 750 MHz and
        icp_up, icp_dn those of its table code, plus icp_up_codes, icp_dn_codes (A, per ICP
        code), kvco_mid (Hz/V, per band), f_mid (Hz, per band), pump_table (the codes read from
        rtl/pump_table.svh), t_bias_settle (s; nan with with_startup=False), vdd, corner,
        run_stats ({run: [steps, wall s]}). It also writes run_dir/fit.json.
    corner_params(run_dir, with_startup=True) -> dict
        The same as fit_corner: the fitted parameters of the corner in the environment (for the
        loop bench's settling run at ff: behavioural oscillator and divider fitted there).
    phase_step_response(params, band, v0, phase_step_s, n_ref_cycles, run_dir) -> numpy array
        Runs the behavioural loop (model/pll_model.sp through model/run_model.py) with params in
        that band (its table code's pump currents), VCTRL starting at v0 (V), the reference's
        first edge phase_step_s (s) after the divided clock's first edge, the pump on from the
        start, for n_ref_cycles reference cycles; returns the phase error REF - FB (s) at each
        reference edge, edge 0 the first (positive: the reference lags). Raises ModelError.

Design use, not a bench: `python3 model/alaquad_model.py --choose-table DIR [DIR ...]` reads the
fit.json that the bench leaves in each corner's run folder and prints the pump table that holds
over all of them.
"""

from __future__ import annotations

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import alaquad  # noqa: E402
from alaquad.pumptable import read_pump_table  # noqa: E402
from alaquad.tapbuf_start import start_ic  # noqa: E402
import loop_gain  # noqa: E402
import run_model  # noqa: E402

F_REF = 50e6
N_DIV = 15
F_TARGET = F_REF * N_DIV
PUMP_TABLE = ROOT / "rtl" / "pump_table.svh"
COSIM_TOP = ROOT / "rtl" / "alaquad_ctrl_cosim.sv"
VA = HERE / "vco.va"
BANDS = 8
CODES = 8
DC_STEP = 0.02             # V, pump sweep (window edges to about 5 mV)
WINDOW_TOL = 0.10          # pump window: both currents within 10 % of their value at vdd/2
ICP_DESIGN = 50e-6         # design point of the loop (architecture, frequency plan)
KVCO_DESIGN = 150e6
UGB_LO, UGB_HI = 1e6, 3e6  # rows ugb (MHz 1..3) and phase_margin (>= 50 deg)
PM_MIN = 50.0
LOCK_WINDOW = 100e-12      # lock: |REF - FB| within 100 ps (section 9)
NGSPICE_TIMEOUT = 1500     # s; every run is bounded by its steps, this only guards a hang

# ring transient: latched start at mid window, then bottom, top and middle of the pump's window
RING_MIN_SPAN = 0.8        # V: the plan's window is at least 0.45..1.25 V
ICP_DESIGN_CODE = 3        # Icp = 50 uA, the design point
T_START = 15e-9            # the ring's start from the latched common mode (tune bench: ~15 ns)
T_MOVE = 1e-9
T_SETTLE = 7e-9            # after a step across the window (v2i, ~5 ns to 1 MHz at ss)
T_MEAS = 6.5e-9            # two periods or more at 350 MHz
STEPS_PER_CYCLE = 50
# Step bound of every transient of the ring (and of the whole top, benches/loop.py), by the
# corner's process: 16 ps at tt and ss, 14 ps at ff. Above it the step grows past what Newton
# converges within its ten iterations on the buffers' edges, and the rejected attempts cost more
# than smaller steps; at tt 20 ps costs 9 % fewer iterations than 16 ps but leaves step noise on
# the edges: the whole loop's last 20 phase errors at tt moved by up to 2.7 ps from one reference
# edge to the next at 20 ps (6.43 ps spread), by 0.2 ps at 16 ps (loop bench, 2026-12-21). A/B on
# this machine (2026-12-21, schematic, one deck each; Newton iterations, which the machine's load
# does not move as it moves CPU time by up to half): ring with four buffers, ff band 1,
# 58.5 ns: 47,856 / 25,832 / 23,881 / 19,727 / 20,484 at 31.5 / 20 / 16 / 14 / 12 ps (1,191 to 0
# rejected steps); tt band 2: 14,480 / 14,195 / 15,822 at 28.2 / 20 / 15 ps. Whole top, 40 ns,
# pump idle: tt 10,308 / 10,329 / 11,002 at 25 / 20 / 16 ps; ff 25,013 / 17,085 / 17,500 / 14,787
# at 25 / 20 / 16 / 12 ps. The frequency moves with the bound by trapezoidal error: ff band 1 at
# mid-window 856.20 / 856.50 / 856.83 / 857.03 MHz at 31.5 / 20 / 16 / 12 ps, tt band 2 804.46 /
# 804.76 / 805.11 MHz at 28.2 / 20 / 15 ps; the loop bench's fit and whole-top runs take the same
# bound, so its fitted curve carries the whole top's error.
STEP_BOUND = {"tt": 16e-12, "ss": 16e-12, "ff": 14e-12}


def step_bound(corner: str | None = None) -> float:
    """The step bound of the corner (SIGNOFF_CORNER unless given): STEP_BOUND of its process, the
    name's part before any '_' (ss_cold is ss). Fails on a corner of another process."""
    corner = os.environ.get("SIGNOFF_CORNER", "") if corner is None else corner
    process = corner.split("_")[0].lower()
    if process not in STEP_BOUND:
        raise ModelError(f"corner {corner!r}: no step bound for its process (tt, ss or ff)")
    return STEP_BOUND[process]

# PFD and divider transient: REF edges at 5, 25 and 45 ns (the last two judged), FB at 20 and 40 ns
T_TIMING = 55e-9
# its step: 10 ps. A/B of the run at ff (2026-12-21, schematic): 5 / 10 / 16 ps gave the PFD delay
# 90.84 / 91.52 / 93.14 ps, the reset pulse 288.45 / 288.31 / 287.16 ps and the divider delay
# 141.56 / 142.12 / 143.18 ps, in 39.7 / 31.0 / 14.9 CPU-s.
TIMING_STEP = 10e-12

# start-up transient
T_PD = 10e-9               # PD falls here (1 ns edge)
T_STARTUP = 1.5e-6         # run length; the 2 us wait of the sequencer is longer
T_WIN = 10e-9              # frequency windows
STARTUP_STEPS = 20         # steps a cycle at 1.2 GHz: frequency to 0.1 %, not edge timing


class ModelError(RuntimeError):
    """A simulation, a measurement or the fit failed."""


# ------------------------------------------------------------------------------------- netlist

def subckt_ports(netlist_text: str) -> dict[str, list[str]]:
    """{cell: [port, ...]} of every .subckt in a netlist (continuation lines joined)."""
    lines = []
    for raw in netlist_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            cells[tok[1].lower()] = [t for t in tok[2:] if "=" not in t]
    return cells


def instance(name: str, cell: str, cells: dict, nets: dict | None = None) -> str:
    """An instance line with each port on the net of the same name (lower case) unless `nets`
    maps the port (upper-case port name) to another net. Fails on a missing cell."""
    if cell not in cells:
        raise ModelError(f"cell {cell} is not in SIGNOFF_NETLIST")
    nets = {k.upper(): v for k, v in (nets or {}).items()}
    unknown = set(nets) - {p.upper() for p in cells[cell]}
    if unknown:
        raise ModelError(f"cell {cell} has no port {sorted(unknown)} (ports: {' '.join(cells[cell])})")
    conn = [nets.get(p.upper(), p.lower()) for p in cells[cell]]
    conn = ["0" if c == "vss" else c for c in conn]
    return f"{name} {' '.join(conn)} {cell}"


def has_ports(cells, cell, *ports) -> bool:
    have = {p.upper() for p in cells.get(cell, [])}
    return all(p.upper() in have for p in ports)


# --------------------------------------------------------------------------------- simulation

class Runner:
    """Runs decks in one folder, one at a time, and keeps each run's steps and wall time."""

    def __init__(self, run_dir: Path, header: str, netlist: str, vdd: float):
        self.dir = Path(run_dir).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = str(Path(header).resolve())
        self.netlist = str(Path(netlist).resolve())
        self.vdd = vdd
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")   # the tap buffers' start values
        self.cells = subckt_ports(Path(self.netlist).read_text(errors="replace"))
        self.stats: dict[str, tuple[int, float]] = {}
        self.cpu: dict[str, float] = {}          # ngspice's CPU seconds a run (wall time moves with load)
        self.env = dict(os.environ)
        if not self.env.get("SPICE_USERINIT_DIR"):         # signoff's start-up file, else our own
            (self.dir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                                 "set ngbehavior=hsa\n")
            self.env["SPICE_USERINIT_DIR"] = str(self.dir)

    def run(self, name: str, text: str, data_files=()) -> str:
        deck = self.dir / f"{name}.sp"
        deck.write_text(text)
        log = self.dir / f"{name}.log"
        env = self.env
        t0 = time.time()
        c0 = child_cpu()
        with open(log, "w") as fh:
            try:
                rc = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, env=env, stdout=fh,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT).returncode
            except subprocess.TimeoutExpired:
                raise ModelError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT} s (see {log})") from None
        wall = time.time() - t0
        self.cpu[name] = child_cpu() - c0
        out = log.read_text(errors="replace")
        bad = [ln for ln in out.splitlines()
               if re.search(r"timestep too small|simulation\(s\) aborted|singular matrix|no such vector|"
                            r"could not find a valid modelname|unknown subckt|^error|\berror:|"
                            r"cannot open|unable to open|mismatched xspice|not found|"
                            r"ic on non-existent node", ln, re.I)]
        if rc != 0 or bad:
            raise ModelError(f"{name}: ngspice exit {rc}; {bad[0].strip() if bad else ''} (see {log})")
        steps = 0
        for f in data_files:
            p = self.dir / f
            if not p.exists():
                raise ModelError(f"{name}: {f} was not written (see {log})")
            steps += max(0, sum(1 for _ in open(p)) - 1)
        self.stats[name] = (steps, wall)
        return out

    def head(self, title: str) -> str:
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n"


def child_cpu() -> float:
    """CPU seconds (user and system) of every finished child process so far."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def vref_line(r: Runner) -> str:
    """The vref instance when the netlist has one; fails when v2i takes VBG and there is none."""
    if "vref" in r.cells:
        return instance("xvref", "vref", r.cells, {"PD": "pd"}) + "\n"
    if has_ports(r.cells, "v2i", "VBG"):
        raise ModelError("v2i takes VBG but SIGNOFF_NETLIST has no vref cell (the bench's cell list)")
    return ""


def v2i_line(r: Runner, settle="settle") -> str:
    return instance("xv", "v2i", r.cells, {"SETTLE": settle, "VDD": "vddv"}) + "\n"


# The tap buffers' start (alaquad/tapbuf_start.py) from the ring's start on their inputs. Latched
# (the ring run below): S1P at VDD and S1N 20 mV below it, S2, S3 and S4 each with both sides
# equal. Kicked (the near-lock runs): S1P at VDD and S1N at 0 held for the operating point, where
# each CSA half inverts, so that S2 sits low, S3 high and S4 low (at tt: S2P 0.04 V, S2N 0.89 V,
# S3P 0.89 V, S3N 0.11 V).
LATCHED_START = {"xti": True, "xtq": None, "xt2": None, "xt4": None}
KICKED_START = {"xti": True, "xtq": True, "xt2": False, "xt4": False}
TAP_ONLY = ("xt2", "xt4")      # tapbuf_tap: start_ic sets only their chains' nodes
LATCHED_IC = ".ic v(s1p)={vdd} v(s1n)={vdd-0.02} v(s2p)=0 v(s2n)=0 v(s3p)={vdd} v(s3n)={vdd} v(s4p)=0 v(s4n)=0"
KICKED_IC = ".ic v(s1p)={vdd} v(s1n)=0"


def ring_load(r: Runner, taps: bool = True, start: dict | None = None) -> str:
    """Ring, wire loads as the top's, and (taps) four tap buffers at mid trim (tapbuf on S1 and S3,
    tapbuf_tap on S2 and S4) with 150 fF an output, started from `start` (LATCHED_START unless
    given)."""
    lines = [instance("xr", "csa_ring", r.cells, {"VDD": "vddr"})]
    for n in ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n"):
        lines.append(f"cw{n} {n} 0 3f")
    lines += ["cwnb nb 0 10f", "cwpb pb 0 10f", "cwvp vp 0 10f", "cwvpb vpb 0 10f"]
    if not taps:
        return "\n".join(lines) + "\n"
    lines.append("vt1 t1 0 {vdd}")
    taps = {"xti": ("s1p", "s1n", "ip", "in"), "xtq": ("s3p", "s3n", "qp", "qn"),
            "xt2": ("s2p", "s2n", "ck2p", "ck2n"), "xt4": ("s4p", "s4n", "ck4p", "ck4n")}
    # S2's and S4's buffers are tapbuf_tap, as in the top (spice/alaquad_pll.spice): the chains
    # alone, the same ring load, no sensor or corrector
    cell_of = {"xti": "tapbuf", "xtq": "tapbuf", "xt2": "tapbuf_tap", "xt4": "tapbuf_tap"}
    for name, (inp, inn, op, on) in taps.items():
        cell = cell_of[name]
        nets = {"INP": inp, "INN": inn, "OUTP": op, "OUTN": on,
                "TRIM0": "0", "TRIM1": "0", "TRIM2": "0", "TRIM3": "0", "TRIM4": "t1"}
        # the low trim bits on ground itself: through a 0 V source, whose branch current carries
        # the switches' gate coupling, the start-up run stopped with "timestep too small" at tt
        # 24 ns after PD fell (differential buffer, 2026-12-21)
        if has_ports(r.cells, cell, "HALF"):
            nets["HALF"] = "0"
        if has_ports(r.cells, cell, "PD"):
            nets["PD"] = "pd"
        lines.append(instance(name, cell, r.cells, nets))
        lines += [f"cl{op} {op} 0 150f", f"cl{on} {on} 0 150f"]
    lines.append(start_ic(LATCHED_START if start is None else start, r.corner, r.vdd,
                          taps=TAP_ONLY))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------ pump and filter

def pump_lines(r: Runner, codes, vc_source: str) -> list[str]:
    """Bias and, for each code, a pump with UP on and one with DN on, their outputs through
    ammeters (vmuC, vmdC) on the net vc."""
    icp_ports = has_ports(r.cells, "cp", "ICP0", "ICP1", "ICP2")
    lines = ["vdd vdd 0 {vdd}", "vpd pd 0 0", vref_line(r), instance("xb", "bias", r.cells, {"PD": "pd"}),
             "vhi hi 0 {vdd}", "vlo lo 0 0", vc_source]
    for c in codes:
        bits = {f"ICP{i}": ("hi" if (c >> i) & 1 else "lo") for i in range(3)} if icp_ports else {}
        lines.append(instance(f"xcu{c}", "cp", r.cells, {"UP": "hi", "UPB": "lo", "DN": "lo", "DNB": "hi",
                                                         "VCTRL": f"vcu{c}", **bits}))
        lines.append(instance(f"xcd{c}", "cp", r.cells, {"UP": "lo", "UPB": "hi", "DN": "hi", "DNB": "lo",
                                                         "VCTRL": f"vcd{c}", **bits}))
        lines += [f"vmu{c} vc vcu{c} 0", f"vmd{c} vc vcd{c} 0"]
    return lines


def measure_blocks(r: Runner) -> dict:
    """The pump's up and down currents at VCTRL = vdd/2 for each ICP code (operating point), and
    the filter's impedance (AC)."""
    icp_ports = has_ports(r.cells, "cp", "ICP0", "ICP1", "ICP2")
    codes = list(range(CODES)) if icp_ports else [0]
    lines = [r.head("model: pump currents by ICP code at vdd/2, loop-filter impedance")]
    lines += pump_lines(r, codes, "vc vc 0 {vdd/2}")
    # filter: 1 A AC into VCTRL; 100 Gohm to vdd/2 sets its DC level (1e-5 of |Z| at 10 kHz)
    lpf_nets = {"VCTRL": "vlp", "PRESET": "lo"}
    if has_ports(r.cells, "lpf", "PD"):
        lpf_nets["PD"] = "lo"
    lines += [instance("xlpf", "lpf", r.cells, lpf_nets), "rdc vlp vmid 100g", "vmid vmid 0 {vdd/2}",
              "iac 0 vlp dc 0 ac 1"]
    # window detector: its HI and LO trips are the ladder's taps REFH and REFL (clock idle)
    vw_nets = {"VCTRL": "vmid", "CLK": "lo", "HI": "vwhi", "LO": "vwlo"}
    if has_ports(r.cells, "vwin", "PD"):
        vw_nets["PD"] = "lo"
    lines += [instance("xvw", "vwin", r.cells, vw_nets)]
    vecs = " ".join(f"i(vmu{c}) i(vmd{c})" for c in codes) + " v(xvw.refh) v(xvw.refl)"
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "tran 1n 10n 0 1n", f"wrdata pump_op.txt {vecs}", "destroy all",
              "ac dec 20 10k 10g", "let zr = real(v(vlp))", "let zi = imag(v(vlp))",
              "wrdata lpf_ac.txt zr zi", ".endc", ".end"]
    r.run("blocks", "\n".join(lines) + "\n", ["pump_op.txt", "lpf_ac.txt"])
    d = alaquad.read_wrdata(r.dir / "pump_op.txt", expect_stop=10e-9)
    up0 = [float(abs(d[f"i(vmu{c})"][-1])) for c in codes]
    dn0 = [float(abs(d[f"i(vmd{c})"][-1])) for c in codes]
    for c, iu, idn in zip(codes, up0, dn0):
        if not (iu > 1e-6 and idn > 1e-6):
            raise ModelError(f"pump code {c}: currents at vdd/2 are {iu:.3g} A (UP), {idn:.3g} A (DN): "
                             "the pump is off")
    if len(codes) == 1:
        up0, dn0 = up0 * CODES, dn0 * CODES
    vw_hi, vw_lo = float(d["v(xvw.refh)"][-1]), float(d["v(xvw.refl)"][-1])
    if not 0 < vw_lo < vw_hi < r.vdd:
        raise ModelError(f"window detector trips {vw_lo:.3f} (LO) and {vw_hi:.3f} V (HI) are not a window")
    a = read_table(r.dir / "lpf_ac.txt")
    f = a[list(a)[0]]
    lpf = fit_lpf(f, a["zr"] + 1j * a["zi"])
    return {"up0": up0, "dn0": dn0, "lpf": lpf, "icp_ports": icp_ports, "vwin_hi": vw_hi, "vwin_lo": vw_lo}


def measure_pump_window(r: Runner, code: int) -> dict:
    """The pump at one code, DC sweep of VCTRL: its window and the model's window corners."""
    vdd = r.vdd
    lines = [r.head(f"model: pump currents against VCTRL, ICP code {code}")]
    lines += pump_lines(r, [code], "vc vc 0 {vdd/2}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vc 0.05 {vdd - 0.05:.3f} {DC_STEP}", f"wrdata pump_dc.txt i(vmu{code}) i(vmd{code})",
              ".endc", ".end"]
    r.run("pump", "\n".join(lines) + "\n", ["pump_dc.txt"])
    d = read_table(r.dir / "pump_dc.txt")
    v = d[list(d)[0]]
    iu, idn = np.abs(d[f"i(vmu{code})"]), np.abs(d[f"i(vmd{code})"])
    win = fit_pump(v, [iu], [idn], vdd)["window"][0]
    out = pump_corners(v, iu, idn)
    out["pump_window"] = list(win)
    return out


def read_table(path: Path) -> dict:
    """A wrdata file (one scale column first) as {name: array}; fails on a missing or garbled one."""
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise ModelError(f"{path}: {exc.strerror}") from None
    if len(lines) < 3:
        raise ModelError(f"{path}: no data")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as exc:
        raise ModelError(f"{path}: {exc}") from None
    if data.shape[1] != len(names) or not np.isfinite(data).all():
        raise ModelError(f"{path}: malformed data")
    return {n: data[:, i] for i, n in enumerate(names)}


def fit_pump(v, up_list, dn_list, vdd) -> dict:
    """Per code: up and down currents at vdd/2 and the window; the model's window corners from
    the chosen code's curves are fitted later. Fails on a pump that is off or has no window."""
    v = np.asarray(v, float)
    k0 = int(np.argmin(np.abs(v - vdd / 2)))
    if not np.all(np.diff(v) > 0) or abs(v[k0] - vdd / 2) > 0.02:
        raise ModelError("pump sweep: VCTRL not rising or far from vdd/2 at its middle")
    res = {"v": v.tolist(), "up0": [], "dn0": [], "window": [], "up": [], "dn": []}
    for iu, idn in zip(up_list, dn_list):
        iu0, id0 = float(np.interp(vdd / 2, v, iu)), float(np.interp(vdd / 2, v, idn))
        if not (iu0 > 1e-6 and id0 > 1e-6):
            raise ModelError(f"pump currents at vdd/2 are {iu0:.3g} A (UP), {id0:.3g} A (DN): the pump is off")
        ok = (np.abs(iu / iu0 - 1) <= WINDOW_TOL) & (np.abs(idn / id0 - 1) <= WINDOW_TOL)
        lo = hi = k0
        while lo > 0 and ok[lo - 1]:
            lo -= 1
        while hi < len(v) - 1 and ok[hi + 1]:
            hi += 1
        if lo == 0 or hi == len(v) - 1:
            raise ModelError("pump window reaches the end of the sweep")
        res["up0"].append(iu0)
        res["dn0"].append(id0)
        res["window"].append((float(v[lo]), float(v[hi])))
        res["up"].append(np.asarray(iu).tolist())
        res["dn"].append(np.asarray(idn).tolist())
    return res


def pump_corners(v, iu, idn) -> dict:
    """The model's straight-line edges of the pump's currents: each falls from 1 at its knee to 0
    at its zero, through the points where it crosses 90 % and 10 % of its value at mid-sweep."""
    v = np.asarray(v, float)
    iu, idn = np.asarray(iu, float), np.asarray(idn, float)
    k0 = v.size // 2
    ru, rd = iu / iu[k0], idn / idn[k0]

    def cross(ratio, level, upper):
        # the crossing of `level` nearest mid-sweep, toward the upper or lower end
        idx = np.arange(k0, v.size) if upper else np.arange(k0, -1, -1)
        for a, b in zip(idx[:-1], idx[1:]):
            if (ratio[a] - level) * (ratio[b] - level) <= 0 and ratio[a] != ratio[b]:
                return float(v[a] + (level - ratio[a]) * (v[b] - v[a]) / (ratio[b] - ratio[a]))
        return None

    def edge(ratio, upper):
        v90, v10 = cross(ratio, 0.9, upper), cross(ratio, 0.1, upper)
        if v90 is None:
            raise ModelError("pump current does not fall to 90 % inside the sweep")
        if v10 is None:              # falls slowly: extrapolate the 90 % point's slope
            v10 = float(v[-1] if upper else v[0])
        slope = 0.8 / (v10 - v90)
        return v90 - 0.1 / slope, v10 + 0.1 / slope

    up_knee, up_zero = edge(ru, True)
    dn_knee, dn_zero = edge(rd, False)
    dn_zero = max(dn_zero, 1e-3)
    out = {"cp_dn_zero": dn_zero, "cp_dn_knee": dn_knee, "cp_up_knee": up_knee, "cp_up_zero": up_zero}
    if not 0 < dn_zero < dn_knee < up_knee < up_zero:
        raise ModelError(f"pump window corners out of order: {out}")
    return out


def lpf_admittance(w, r, c1, c2):
    s = 1j * np.asarray(w, float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_lpf(f, z) -> dict:
    """R, C1, C2 of the second-order filter from its impedance at VCTRL: Y = sC2 + sC1/(1 + sRC1).
    Fails when the fit misses the measurement by more than 5 % at any frequency."""
    f = np.asarray(f, float)
    z = np.asarray(z, complex)
    if f.size < 20 or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise ModelError("filter impedance: too few or garbled points")
    w = 2 * np.pi * f
    y = 1 / z
    ctot = float(y[0].imag / w[0])
    c2 = float(y[-1].imag / w[-1])
    if not (ctot > 0 and c2 > 0):
        raise ModelError(f"filter impedance is not capacitive: C(low f) {ctot:.3g}, C(high f) {c2:.3g}")
    c1 = max(ctot - c2, 1e-15)
    # R from the branch at the frequency where its resistive part is largest
    yb = y - 1j * w * c2
    rb = (1 / yb).real
    r0 = float(max(np.median(rb[rb > 0]) if np.any(rb > 0) else 1e3, 1.0))

    def resid(x):
        ym = lpf_admittance(w, *np.exp(x))
        d = (ym - y) / np.abs(y)
        return np.concatenate([d.real, d.imag])

    best = None
    for rg in (r0, 25e3, 100.0):
        sol = least_squares(resid, np.log([rg, c1, c2]), method="lm", xtol=1e-12, ftol=1e-12)
        if best is None or sol.cost < best.cost:
            best = sol
    r, c1, c2 = (float(x) for x in np.exp(best.x))
    err = float(np.max(np.abs(lpf_admittance(w, r, c1, c2) - y) / np.abs(y)))
    if err > 0.05:
        raise ModelError(f"filter fit misses the impedance by {100 * err:.1f} % (R {r:.4g}, "
                         f"C1 {c1:.4g}, C2 {c2:.4g})")
    return {"r": r, "c1": c1, "c2": c2, "fit_err": err}


# ------------------------------------------------------------------------------------ ring

def ring_levels(lo, hi):
    """(VCTRL, measurement window) in the order run: start at mid, then bottom, top, middle."""
    mid = 0.5 * (lo + hi)
    pts = [(0.0, mid), (T_START, mid)]
    t = T_START
    windows = {}
    for v in (lo, hi, mid):
        pts.append((t + T_MOVE, v))
        t += T_MOVE + T_SETTLE + T_MEAS
        pts.append((t, v))
        windows[v] = (t - T_MEAS, t)
    pwl = " ".join(f"{a * 1e9:.4f}n {b:.5f}" for a, b in pts)
    return pwl, windows, t


def measure_ring(r: Runner, lo, hi) -> dict:
    pwl, windows, t_stop = ring_levels(lo, hi)
    loop = []
    for k in range(BANDS):
        bits = [(k >> i) & 1 for i in range(3)]
        f_est = (560 + 75 * k) * 1e6            # about the band's top at the fast corner
        tmax = min(1.0 / (STEPS_PER_CYCLE * f_est), step_bound())
        loop += [f"alterparam b0={bits[0]}", f"alterparam b1={bits[1]}", f"alterparam b2={bits[2]}", "reset",
                 f"tran {tmax * 1e12:.2f}p {t_stop * 1e9:.3f}n 0 {tmax * 1e12:.2f}p",
                 f"wrdata ring_{k}.txt v(s1p) v(s1n)", "destroy all"]
    text = (r.head("model: ring frequency by band at the window's bottom, top and middle")
            + ".param b0=0 b1=0 b2=0\nvdd vdd 0 {vdd}\nvddr vddr 0 {vdd}\nvddv vddv 0 {vdd}\nvpd pd 0 0\n"
            + "vset settle 0 0\n" + vref_line(r) + instance("xb", "bias", r.cells, {"PD": "pd"}) + "\n"
            + f"vct vctrl 0 pwl({pwl})\n" + v2i_line(r)
            + "vb0 band0 0 {b0*vdd}\nvb1 band1 0 {b1*vdd}\nvb2 band2 0 {b2*vdd}\n" + ring_load(r)
            + "* latched common mode with 20 mV of imbalance (the tune bench's start)\n"
            + LATCHED_IC + "\n"
            + ".option method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\n"
            + "\n".join(loop) + "\n.endc\n.end\n")
    r.run("ring", text, [f"ring_{k}.txt" for k in range(BANDS)])
    vs = sorted(windows)                       # lo, mid, hi
    f = np.zeros((BANDS, 3))
    for k in range(BANDS):
        w = alaquad.read_wrdata(r.dir / f"ring_{k}.txt", expect_stop=t_stop)
        for j, v in enumerate(vs):
            # at the ring's first stage (S1P - S1N through zero): the tap buffers' duty loops
            # start from their operating point and need longer than a plateau to settle
            f[k, j] = cycle_frequency(w["time"], w["v(s1p)"] - w["v(s1n)"], 0.0, *windows[v])
        if not np.all(np.diff(f[k]) > 0):
            raise ModelError(f"band {k}: frequency not rising with VCTRL: {f[k] / 1e6} MHz")
    return {"vlo": vs[0], "vmid": vs[1], "vhi": vs[2], "f": f.tolist()}


def cycle_frequency(t, v, level, t0, t1) -> float:
    """1 / mean period over [t0, t1] from rising and falling edges (two periods or more)."""
    m = (t >= t0 - 2e-9) & (t <= t1)
    per = []
    for edge in ("rise", "fall"):
        e = alaquad.crossings(t[m], v[m], level, edge=edge)
        e = e[(e >= t0) & (e <= t1)]
        if e.size >= 2:
            per.append(np.diff(e))
    p = np.concatenate(per) if per else np.array([])
    if p.size < 2:
        raise ModelError(f"fewer than two periods between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    return float(1.0 / p.mean())


# ------------------------------------------------------------------ the curve near lock

# The loop bench's oscillator (benches/loop.py): the band that the logic's search keeps and that
# band's curve near its lock point, on the ring bench above (ring, V-to-I, bias, vref and four
# buffers) with the ring kicked at t = 0 (S1 held high for the operating point, KICKED_IC). Held
# at 0.6 V in band 2 at tt with a 16 ps bound, this bench and the whole top (benches/loop.py's
# deck, pump idle, VCTRL forced) ran at the same frequency within 0.01 MHz in every 6 ns window
# from 18 to 60 ns (753.43 / 753.42 / 753.43 MHz at 24, 30 and 36 ns; 2026-12-21), while the
# curve through the window's bottom, middle and top (the ring run above) is 2.4 MHz off at
# 0.6 V: the transistor loop's own curve near lock is what the two-run form's hand-over needs.
# Settling of the kicked ring bench, tt band 2 with the buffers started by start_ic (2026-12-21):
# held at 0.576 V from the kick, 749.98 / 749.87 / 749.84 MHz in the 5 ns windows from 24, 30 and
# 34 ns (and at 0.6 V 753.94 MHz from 36 ns, 753.90 from 276 ns); after a step to 0.476 V,
# 732.77 / 732.68 / 732.65 MHz from 8, 12 and 16 ns; after a step to 0.676 V, 766.80 / 766.94 /
# 766.96 MHz from 8, 12 and 16 ns.
T_KICK = 30e-9             # the search's and the aim's single level: to 0.02 %
T_KICK_NEAR = 40e-9        # the near-lock run's first level: to 0.005 %
T_SETTLE_NEAR = 10e-9      # its later levels after their 1 ns move: to 0.005 %
AIM_DV = 0.3               # the second point of the kept band, toward 750 MHz, for the estimate
NEAR_DV = 0.1              # the near-lock curve: v_est - 0.1, v_est, v_est + 0.1 V
# The level at which the logic's band search counts (rtl/bandsearch.sv: VCTRL preset, pump off):
# the loop filter's preset divider, 8/17 of VDD (spice/lpf.spice). The model bench's band_choice
# takes the pump window's middle instead (0.95 V at ff, where bands 0 and 1 run at 696.2 and
# 857.5 MHz, kicked runs of 2026-12-21).
PRESET_LEVEL = 8 / 17


def kicked_levels(levels, t_first=T_KICK, t_settle=T_SETTLE_NEAR):
    """PWL text, each level's measurement window and the stop time: the first level from the
    kick at t = 0 for t_first, each further one after T_MOVE and t_settle; each measured over its
    last T_MEAS."""
    pts = [(0.0, levels[0]), (t_first, levels[0])]
    windows = [(t_first - T_MEAS, t_first)]
    t = t_first
    for v in levels[1:]:
        pts.append((t + T_MOVE, v))
        t += T_MOVE + t_settle + T_MEAS
        pts.append((t, v))
        windows.append((t - T_MEAS, t))
    return " ".join(f"{a * 1e9:.4f}n {b:.5f}" for a, b in pts), windows, t


def measure_kicked(r: Runner, name: str, band: int, levels, t_first=T_KICK) -> list[float]:
    """Frequency (Hz) of one band at each of `levels` (V) in turn, the ring kicked at t = 0."""
    pwl, windows, t_stop = kicked_levels(list(levels), t_first)
    text = (r.head(f"model: band {band} held at {', '.join(f'{v:.4f}' for v in levels)} V, ring kicked at t = 0")
            + "vdd vdd 0 {vdd}\nvddr vddr 0 {vdd}\nvddv vddv 0 {vdd}\nvpd pd 0 0\n"
            + "vset settle 0 0\n" + vref_line(r) + instance("xb", "bias", r.cells, {"PD": "pd"}) + "\n"
            + f"vct vctrl 0 pwl({pwl})\n" + v2i_line(r)
            + "".join(f"vb{i} band{i} 0 {r.vdd if (band >> i) & 1 else 0}\n" for i in range(3))
            + ring_load(r, start=KICKED_START)
            + "* the kick: S1 held high for the operating point, released at t = 0\n" + KICKED_IC + "\n"
            + ".option method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\n"
            + f"tran {step_bound() * 1e12:.2f}p {t_stop * 1e9:.3f}n 0 {step_bound() * 1e12:.2f}p\n"
            + f"wrdata {name}.txt v(s1p) v(s1n)\n.endc\n.end\n")
    r.run(name, text, [f"{name}.txt"])
    w = alaquad.read_wrdata(r.dir / f"{name}.txt", expect_stop=t_stop)
    return [cycle_frequency(w["time"], w["v(s1p)"] - w["v(s1n)"], 0.0, *win) for win in windows]


def sar_band(f_at) -> int:
    """The band that the logic's search keeps for 750 MHz (band_choice's rule) from f_at(band),
    the band's frequency where the search counts, asked for at most four bands: a successive approximation
    over the three band bits finds the highest band at or below the target, and of it and the
    band above it the nearer is kept (band 0 when every band runs above the target)."""
    b = 0
    for bit in (2, 1, 0):
        if f_at(b | 1 << bit) <= F_TARGET:
            b |= 1 << bit
    if b == 0 and f_at(0) > F_TARGET:
        return 0
    if b == BANDS - 1:
        return b
    return b if F_TARGET - f_at(b) <= f_at(b + 1) - F_TARGET else b + 1


def measure_near_lock(r: Runner, lo, hi) -> dict:
    """The band the logic's search keeps (sar_band over kicked runs at the level it counts at,
    PRESET_LEVEL of VDD), then a second point of that band AIM_DV toward 750 MHz and the lock
    estimate between the two, then the band at the estimate and NEAR_DV either side of it (inside
    the pump's window lo..hi). Returns the ring part of the measurements: vlo, vmid, vhi (the
    near-lock points), f_band (the band's three frequencies) and the search's frequencies."""
    vmid = PRESET_LEVEL * r.vdd
    f_mid = {}

    def f_at(k):
        if k not in f_mid:
            f_mid[k] = measure_kicked(r, f"search_b{k}", k, [vmid])[0]
        return f_mid[k]

    band = sar_band(f_at)
    fm = f_at(band)
    v_aim = vmid + (AIM_DV if fm < F_TARGET else -AIM_DV)
    f_aim = measure_kicked(r, "aim", band, [v_aim])[0]
    if not (f_aim - fm) * (v_aim - vmid) > 0:
        raise ModelError(f"band {band}: {fm / 1e6:.1f} MHz at {vmid:.3f} V and {f_aim / 1e6:.1f} MHz "
                         f"at {v_aim:.3f} V: the frequency does not rise with VCTRL")
    v_est = vmid + (F_TARGET - fm) * (v_aim - vmid) / (f_aim - fm)
    v_est = min(max(v_est, lo + NEAR_DV), hi - NEAR_DV)
    f0, f_lo, f_hi = measure_kicked(r, "near_lock", band, [v_est, v_est - NEAR_DV, v_est + NEAR_DV],
                                    T_KICK_NEAR)
    if not (f_lo < f0 < f_hi and f_lo <= F_TARGET <= f_hi):
        raise ModelError(f"band {band} near lock: {f_lo / 1e6:.2f} / {f0 / 1e6:.2f} / {f_hi / 1e6:.2f} MHz "
                         f"at {v_est - NEAR_DV:.4f} / {v_est:.4f} / {v_est + NEAR_DV:.4f} V do not rise "
                         f"through {F_TARGET / 1e6:.0f} MHz")
    return {"band": band, "vlo": v_est - NEAR_DV, "vmid": v_est, "vhi": v_est + NEAR_DV,
            "f_band": [f_lo, f0, f_hi], "search_f_mid": {str(k): v for k, v in sorted(f_mid.items())},
            "search_vmid": vmid, "aim": [v_aim, f_aim]}


# ---------------------------------------------------------------------------------- timing

def measure_timing(r: Runner) -> dict:
    """PFD: REF to UP delay and reset pulse at zero phase error; divider: CK to FB delay; the
    reference buffer's delay from its input (the source through 50 ohm and 100 fF of pad, as the
    loop bench's fixture feeds it) to its output at the PFD."""
    t_ck = 1 / F_TARGET
    n_bits = [(N_DIV >> i) & 1 for i in range(5)]
    pfd_nets = lambda tag, ref, fb, en: {"EN": en, "REF": ref, "FB": fb, "UP": f"up{tag}", "UPB": f"upb{tag}",
                                        "DN": f"dn{tag}", "DNB": f"dnb{tag}"}
    cp_bits = {f"ICP{i}": ("one" if (3 >> i) & 1 else "0") for i in range(3)} \
        if has_ports(r.cells, "cp", "ICP0") else {}
    lines = [r.head("model: PFD delay and reset pulse, divider delay"),
             "vdd vdd 0 {vdd}", "vpd pd 0 0", "vone one 0 {vdd}", vref_line(r),
             instance("xb", "bias", r.cells, {"PD": "pd"}),
             "* PFD at zero phase error: REF and FB from one source shape, each through 50 ohm and refbuf",
             "vsr sr 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)", "rsr sr sra 50", "csr sra 0 100f",
             "vsf sf 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)", "rsf sf sfa 50", "csf sfa 0 100f",
             instance("xrb1", "refbuf", r.cells, {"REF_IN": "sra", "REF": "ref1"}),
             instance("xrb2", "refbuf", r.cells, {"REF_IN": "sfa", "REF": "fb1"}),
             "cwr1 ref1 0 2f", "cwf1 fb1 0 2f",
             instance("xp1", "pfd", r.cells, pfd_nets("1", "ref1", "fb1", "one")),
             "* REF's other load in the top: the window detector's clock",
             instance("xvw1", "vwin", r.cells, {"VCTRL": "vc1", "CLK": "ref1", "HI": "vwh1", "LO": "vwl1",
                                               **({"PD": "0"} if has_ports(r.cells, "vwin", "PD") else {})}),
             instance("xc1", "cp", r.cells, {"UP": "up1", "UPB": "upb1", "DN": "dn1", "DNB": "dnb1",
                                             "VCTRL": "vc1", **cp_bits}),
             "vc1 vc1 0 {vdd/2}",
             "* divider: 750 MHz clock with 50 ps edges through 100 ohm (the tap buffer's output stage)",
             f"vck ck0 0 pulse(0 {{vdd}} 1n 50p 50p {t_ck / 2 - 50e-12:.6g} {t_ck:.6g})",
             "rck ck0 ck 100", "cwck ck 0 4f"]
    lines += [f"vn{i} n{i} 0 {'{vdd}' if n_bits[i] else 0}" for i in range(5)]
    lines += [instance("xdiv", "div", r.cells, {"CK": "ck", "FB": "fb2"}), "cwfb fb2 0 2f",
              "vr2 ref2 0 0",
              instance("xp2", "pfd", r.cells, pfd_nets("2", "ref2", "fb2", "one")),
              instance("xc2", "cp", r.cells, {"UP": "up2", "UPB": "upb2", "DN": "dn2", "DNB": "dnb2",
                                              "VCTRL": "vc2", **cp_bits}),
              "vc2 vc2 0 {vdd/2}",
              ".option method=trap klu gmin=1e-11", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TIMING_STEP * 1e12:g}p {T_TIMING * 1e9:.1f}n 0 {TIMING_STEP * 1e12:g}p",
              "wrdata timing.txt v(ref1) v(fb1) v(up1) v(dn1) v(ck) v(fb2) v(sra)",
              ".endc", ".end"]
    r.run("timing", "\n".join(lines) + "\n", ["timing.txt"])
    w = alaquad.read_wrdata(r.dir / "timing.txt", expect_stop=T_TIMING)
    return timing_figures(w, r.vdd)


def timing_figures(w, vdd) -> dict:
    t = w["time"]
    h = vdd / 2
    ref = alaquad.crossings(t, w["v(ref1)"], h, edge="rise")
    fb = alaquad.crossings(t, w["v(fb1)"], h, edge="rise")
    up_r = alaquad.crossings(t, w["v(up1)"], h, edge="rise")
    up_f = alaquad.crossings(t, w["v(up1)"], h, edge="fall")
    dn_r = alaquad.crossings(t, w["v(dn1)"], h, edge="rise")
    dn_f = alaquad.crossings(t, w["v(dn1)"], h, edge="fall")
    ck = alaquad.crossings(t, w["v(ck)"], h, edge="rise")
    fb2 = alaquad.crossings(t, w["v(fb2)"], h, edge="rise")
    src = alaquad.crossings(t, w["v(sra)"], h, edge="rise")
    # judge the second and later reference edges (the first follows the operating point)
    ref = ref[ref > 10e-9]
    if ref.size < 2 or fb2.size < 2 or ck.size < 10:
        raise ModelError(f"timing: {ref.size} REF, {fb2.size} FB, {ck.size} CK edges; too few")
    d_clk_q, pulses, d_buf = [], [], []
    for e in ref:
        s_in = src[(src < e) & (src > e - 1e-9)]
        if s_in.size != 1:
            raise ModelError(f"timing: no reference buffer input edge before REF at {e * 1e9:.2f} ns")
        d_buf.append(e - s_in[0])
        u = up_r[(up_r > e) & (up_r < e + 2e-9)]
        dr = dn_r[(dn_r > e - 1e-9) & (dn_r < e + 2e-9)]
        if u.size != 1:
            raise ModelError(f"timing: no UP pulse after the REF edge at {e * 1e9:.2f} ns")
        uf = up_f[(up_f > u[0]) & (up_f < u[0] + 3e-9)]
        if uf.size != 1:
            raise ModelError(f"timing: UP does not reset after {u[0] * 1e9:.2f} ns")
        d_clk_q.append(min(u[0], dr[0] if dr.size else u[0]) - e)
        pulses.append(uf[0] - u[0])
    # divider: each FB edge from the CK edge before it (the last CK rising edge before FB)
    d_div = []
    for e in fb2[fb2 > 10e-9]:
        before = ck[ck < e]
        if before.size == 0:
            continue
        d_div.append(e - before[-1])
    if not d_div:
        raise ModelError("timing: no divider edge after 10 ns")
    out = {"t_clk_q": float(np.mean(d_clk_q)), "t_reset": float(np.mean(pulses)), "t_div": float(np.mean(d_div)),
           "t_refbuf": float(np.mean(d_buf))}
    for k, v in out.items():
        if not 1e-12 < v < 2e-9:
            raise ModelError(f"timing: {k} = {v:.3g} s is not a gate delay")
    return out


# --------------------------------------------------------------------------------- start-up

def measure_startup(r: Runner) -> dict:
    """Ring frequency from power-down: time after PD falls to within 1 % of the end value (the
    ring without its tap buffers: see the module's notes)."""
    vdd = r.vdd
    tmax = 1 / (STARTUP_STEPS * 1.2e9)
    text = (r.head("model: bias, V-to-I and ring from power-down (band 3, VCTRL at the preset level)")
            + "vdd vdd 0 {vdd}\nvddr vddr 0 {vdd}\nvddv vddv 0 {vdd}\n"
            + f"vpd pd 0 pwl(0 {{vdd}} {T_PD * 1e9:.1f}n {{vdd}} {(T_PD + 1e-9) * 1e9:.1f}n 0)\n"
            + "vset settle 0 {vdd}\n" + vref_line(r) + instance("xb", "bias", r.cells, {"PD": "pd"}) + "\n"
            + "cnb nb 0 0.3p\ncpb pb vdd 0.3p\n"
            + "vct vctrl 0 {vdd*8/17}\n" + v2i_line(r)
            + "vb0 band0 0 {vdd}\nvb1 band1 0 {vdd}\nvb2 band2 0 0\n" + ring_load(r, taps=False)
            + ".option method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\n"
            + f"tran {tmax * 1e12:.2f}p {T_STARTUP * 1e9:.1f}n 0 {tmax * 1e12:.2f}p\n"
            + "wrdata startup.txt v(s1p) v(s1n)\n.endc\n.end\n")
    r.run("startup", text, ["startup.txt"])
    w = alaquad.read_wrdata(r.dir / "startup.txt", expect_stop=T_STARTUP)
    return {"t_bias_settle": settle_time(w["time"], w["v(s1p)"] - w["v(s1n)"], T_PD, T_STARTUP)}


def settle_time(t, vdiff, t_pd, t_stop) -> float:
    """Time after t_pd from which the frequency of each 10 ns window stays within 1 % of the last
    window's; fails when the ring never runs or has not settled 100 ns before the end."""
    starts = np.arange(t_pd, t_stop - T_WIN / 2, T_WIN)
    e = alaquad.crossings(t, vdiff, 0.0, edge="rise")
    f = []
    for s in starts:
        ew = e[(e >= s) & (e < s + T_WIN)]
        f.append((ew.size - 1) / (ew[-1] - ew[0]) if ew.size >= 3 else 0.0)
    f = np.array(f)
    if f[-1] <= 0:
        raise ModelError("start-up: the ring does not run at the end of the start-up run")
    bad = np.flatnonzero(np.abs(f / f[-1] - 1) > 0.01)
    if bad.size == 0:
        return 0.0
    t_set = starts[bad[-1]] + T_WIN - t_pd
    if t_set > (t_stop - t_pd) - 100e-9:
        raise ModelError(f"start-up: the ring is not within 1 % by {t_set * 1e9:.0f} ns")
    return float(t_set)


# -------------------------------------------------------------------------------------- fit

def band_choice(f_mid) -> int:
    """The band that the logic's search keeps for 750 MHz: the binary search ends between the
    bands whose mid-window frequencies bracket the target; both are counted and the nearer kept."""
    f_mid = list(f_mid)
    below = [k for k in range(BANDS) if f_mid[k] <= F_TARGET]
    if not below:
        return 0
    k = max(below)
    if k == BANDS - 1:
        return k
    return k if F_TARGET - f_mid[k] <= f_mid[k + 1] - F_TARGET else k + 1


def fit(meas: dict, table, vdd, corner, band: int | None = None) -> dict:
    """Model parameters (model/plan.json's keys and more) from the block measurements; the band is
    band_choice's over the ring's curves unless given (the near-lock fit's search)."""
    ring, blocks, tim = meas["ring"], meas["blocks"], meas["timing"]
    lpf = blocks["lpf"]
    p = loop_gain.load_params()
    p.pop("about", None)
    f = np.asarray(ring["f"], float)
    if f.shape != (BANDS, 3):
        raise ModelError(f"ring: {f.shape} frequencies, expected {BANDS} bands x 3 levels")
    p.update({"vlo": ring["vlo"], "vhi": ring["vhi"], "f_band": f.tolist(),
              "r": lpf["r"], "c1": lpf["c1"], "c2": lpf["c2"],
              "t_clk_q": tim["t_clk_q"], "t_reset": tim["t_reset"], "t_div": tim["t_div"],
              "t_refbuf": tim["t_refbuf"],
              "n": N_DIV, "fref": F_REF})
    p["icp_up_codes"], p["icp_dn_codes"] = list(blocks["up0"]), list(blocks["dn0"])
    p["f_mid"] = f[:, 1].tolist()
    p["kvco_mid"] = [(f[k, 2] - f[k, 0]) / (ring["vhi"] - ring["vlo"]) for k in range(BANDS)]
    p["pump_table"] = list(table)
    band = band_choice(p["f_mid"]) if band is None else int(band)
    p["band"] = band
    code = table[band]
    p["icp_up"], p["icp_dn"] = p["icp_up_codes"][code], p["icp_dn_codes"][code]
    p.update(meas["pump"])
    p["t_bias_settle"] = meas["startup"]["t_bias_settle"]
    p["vdd"], p["corner"] = vdd, corner
    p["lpf_fit_err"] = lpf["fit_err"]
    p["vwin_hi"], p["vwin_lo"] = blocks["vwin_hi"], blocks["vwin_lo"]
    loop_gain.check_params(p)
    return p


def with_band(p: dict, band: int) -> dict:
    """A copy of p in another band, with that band's table code's pump currents."""
    q = dict(p)
    q["band"] = band
    code = p["pump_table"][band]
    q["icp_up"], q["icp_dn"] = p["icp_up_codes"][code], p["icp_dn_codes"][code]
    return q


def corner_figures(p: dict) -> dict:
    """ugb (Hz), margin (deg), Icp, Kvco, locked VCTRL at the chosen band (model/loop_gain.py)."""
    ugb, pm, icp, kvco, v = loop_gain.ugb_pm(p)
    return {"ugb": ugb, "pm": pm, "icp": icp, "kvco": kvco, "vlock": v}


def choose_table(fits: list[dict]) -> tuple[list[int], list[dict]]:
    """The pump table that holds over the corners given: for each band, the ICP code whose worst
    ugb over the corners (that band's Kvco at mid-window, the corner's R, C1, C2 and the code's
    Icp there) lies nearest, on a log scale, the middle of 1..3 MHz, among the codes that keep the
    margin >= 50 deg with 5 deg to spare. Returns the codes and, per band, the worst ugb, margin
    and Icp x Kvco against the design point (50 uA x 150 MHz/V)."""
    centre = math.sqrt(UGB_LO * UGB_HI)
    codes, notes = [], []
    for k in range(BANDS):
        best = None
        for c in range(CODES):
            ugbs, pms, prods = [], [], []
            for p in fits:
                icp = 0.5 * (p["icp_up_codes"][c] + p["icp_dn_codes"][c])
                kv = p["kvco_mid"][k]
                u, m = loop_gain.ugb_pm_at(p, icp, kv)
                ugbs.append(u)
                pms.append(m)
                prods.append(icp * kv / (ICP_DESIGN * KVCO_DESIGN) - 1)
            cost = max(abs(math.log(u / centre)) for u in ugbs) + (10.0 if min(pms) < PM_MIN + 5 else 0.0)
            if best is None or cost < best[0]:
                best = (cost, c, min(ugbs), max(ugbs), min(pms), min(prods), max(prods))
        codes.append(best[1])
        notes.append({"band": k, "code": best[1], "ugb_min": best[2], "ugb_max": best[3], "pm_min": best[4],
                      "prod_dev_min": best[5], "prod_dev_max": best[6]})
    return codes, notes


# --------------------------------------------------------------------------- fitted model

def environment():
    def env(name):
        v = os.environ.get(name)
        if not v:
            raise ModelError(f"environment variable {name} is not set")
        return v
    return env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), float(env("SIGNOFF_VDD")), \
        os.environ.get("SIGNOFF_CORNER", "?")


def measure_all(r: Runner, with_startup: bool = True) -> dict:
    """Every block at the corner: pump and filter, ring, PFD and divider, start-up (unless
    with_startup is False); then the pump's window at the code of the band that the search keeps."""
    table = read_pump_table(PUMP_TABLE)
    meas = {"blocks": measure_blocks(r)}
    # the ring's curve points at the pump's window at the design point's code (the window moves
    # by a few mV between codes), so that the curve covers every VCTRL the loop can reach
    win = measure_pump_window(r, ICP_DESIGN_CODE)
    lo, hi = win["pump_window"]
    if hi - lo < RING_MIN_SPAN:
        raise ModelError(f"pump window {lo:.3f}..{hi:.3f} V is narrower than the plan's 0.45..1.25 V")
    meas["ring"] = measure_ring(r, lo, hi)
    band = band_choice(np.asarray(meas["ring"]["f"])[:, 1])
    meas["pump"] = win if table[band] == ICP_DESIGN_CODE else measure_pump_window(r, table[band])
    meas["timing"] = measure_timing(r)
    meas["startup"] = measure_startup(r) if with_startup else {"t_bias_settle": float("nan")}
    return meas


def fit_corner(run_dir, with_startup: bool = True) -> dict:
    """The fitted parameters at the corner of the environment, measured in run_dir; with_startup
    False leaves out the start-up run (the bench's longest, two thirds of its time; t_bias_settle is
    then nan), which the phase step does not use."""
    header, netlist, vdd, corner = environment()
    r = Runner(Path(run_dir), header, netlist, vdd)
    meas = measure_all(r, with_startup)
    p = fit(meas, read_pump_table(PUMP_TABLE), vdd, corner)
    p["run_stats"] = {k: list(v) for k, v in r.stats.items()}
    (r.dir / "fit.json").write_text(json.dumps(p, indent=1))
    return p


corner_params = fit_corner


def fit_near_lock(run_dir) -> dict:
    """The loop bench's model at the corner of the environment, measured in run_dir: the band that
    the logic's search keeps (sar_band), that band's curve near its lock point (measure_near_lock:
    the VA model's vlo, mid and vhi are then v_est -/+ NEAR_DV and v_est), and the pump, filter,
    window detector and timing as fit_corner measures them; no start-up run (t_bias_settle is
    nan). Only the kept band's curve is measured: the other rows of f_band repeat it, which the
    oscillator model weights by about 1e-39 with the band bits at the rails (f_band_measured
    names the measured row). Writes run_dir/fit.json."""
    header, netlist, vdd, corner = environment()
    r = Runner(Path(run_dir), header, netlist, vdd)
    table = read_pump_table(PUMP_TABLE)
    meas = {"blocks": measure_blocks(r)}
    win = measure_pump_window(r, ICP_DESIGN_CODE)
    lo, hi = win["pump_window"]
    if hi - lo < RING_MIN_SPAN:
        raise ModelError(f"pump window {lo:.3f}..{hi:.3f} V is narrower than the plan's 0.45..1.25 V")
    near = measure_near_lock(r, lo, hi)
    band = near["band"]
    meas["ring"] = {"vlo": near["vlo"], "vmid": near["vmid"], "vhi": near["vhi"], "f": [near["f_band"]] * BANDS}
    meas["pump"] = win if table[band] == ICP_DESIGN_CODE else measure_pump_window(r, table[band])
    meas["timing"] = measure_timing(r)
    meas["startup"] = {"t_bias_settle": float("nan")}
    p = fit(meas, table, vdd, corner, band=band)
    p["f_band_measured"] = [band]
    p["near_lock"] = {k: near[k] for k in ("search_f_mid", "search_vmid", "aim")}
    p["run_stats"] = {k: list(v) for k, v in r.stats.items()}
    p["run_cpu"] = dict(r.cpu)
    (r.dir / "fit.json").write_text(json.dumps(p, indent=1))
    return p


# ------------------------------------------------- the behavioural oscillator's integration lag

# model/vco.va turns its phase by trapezoidal steps, each 2 atan(w h / 2) in place of w h: it runs
# (w h)^2 / 12 slow, 0.13 % at its own bound of 50 steps a cycle and 0.05 % at 16 ps, which would
# put a loop's lock 2 to 6 mV of VCTRL above the fitted curve's. The loop bench's runs divide the
# curve by the lag measured on the oscillator alone at the same step bound.
T_LAG = 30e-9              # the oscillator alone: its clock's rising edges from 5 ns on


def oscillator_lag(p: dict, band: int, v: float, run_dir, tmax=None) -> float:
    """1 - f / f_curve of the behavioural oscillator held at control voltage v in `band`: f from
    its clock alone (no loop) with the step bound of the run it stands in (tmax in s; None leaves
    the oscillator's own bound, 1/(nstep f), as model/pll_model.sp has it)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    osdi = compile_va(run_dir)
    f_curve = float(loop_gain.band_freq(p, band, v))
    curves = " ".join(f"flo{k}={a:.9g} fmid{k}={b:.9g} fhi{k}={c:.9g}" for k, (a, b, c) in enumerate(p["f_band"]))
    bits = "\n".join(f"vb{i} b{i} 0 {1.8 if (band >> i) & 1 else 0}" for i in range(3))
    (run_dir / "lag.sp").write_text(f"""* the behavioural oscillator alone, held at {v:.6f} V in band {band}: its integration lag
.model vco_fit vco vdd=1.8 vlo={p['vlo']:.9g} vhi={p['vhi']:.9g} phi0=0 nstep={p['nstep']}
+ {curves}
nvco vctrl b0 b1 b2 vi vq ck 0 vco_fit
vct vctrl 0 {v:.9g}
{bits}
ri vi 0 1meg
rq vq 0 1meg
rc ck 0 1meg
.option method=trap
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p {T_LAG:.6g} 0 {1e-9 if tmax is None else tmax:.6g}
wrdata lag.txt v(ck)
.endc
.end
""")
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir))
    with open(run_dir / "lag.log", "w") as fh:
        rc = subprocess.run(["ngspice", "-b", "lag.sp"], cwd=run_dir, env=env, stdout=fh,
                            stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT).returncode
    if rc != 0:
        raise ModelError(f"the oscillator's lag run failed (exit {rc}); see {run_dir / 'lag.log'}")
    w = alaquad.read_wrdata(run_dir / "lag.txt", expect_stop=T_LAG)
    e = alaquad.crossings(w["time"], w["v(ck)"], 0.9, edge="rise")
    e = e[e > 5e-9]
    if e.size < 10:
        raise ModelError(f"the oscillator alone gave {e.size} clock edges after 5 ns")
    return 1 - float(alaquad.frequency(e)) / f_curve


def with_lag(values: dict, p: dict, lag: float) -> dict:
    """Deck values (run_model.deck_params of p) with every band's curve divided by (1 - lag), so that
    the oscillator, slowed by its lag, runs at the fitted curve; the start and the lock point stay
    those of the fitted curve."""
    out = dict(values)
    for k, (a, b, c) in enumerate(p["f_band"]):
        out[f"flo{k}"], out[f"fmid{k}"], out[f"fhi{k}"] = (x / (1 - lag) for x in (a, b, c))
    return out


def phase_step_response(params, band, v0, phase_step_s, n_ref_cycles, run_dir):
    """Phase error REF - FB (s) at each of n_ref_cycles reference edges of the behavioural loop in
    `band`, VCTRL from v0, the reference's first edge phase_step_s after the divided clock's; the
    oscillator runs at the fitted curve (its lag at the deck's step divided out, with_lag)."""
    if n_ref_cycles < 2:
        raise ModelError("phase_step_response: need two reference cycles or more")
    p = with_band(params, int(band))
    v_lock = loop_gain.lock_vctrl(p)
    p["vctrl_offset"] = float(v0) - v_lock
    p["ref_offset"] = float(phase_step_s)
    p["t_stop"] = 1e-6                                  # placeholder for deck_params
    values, _ = run_model.deck_params(p)
    p["t_stop"] = values["t_ref0"] + (n_ref_cycles - 0.5) / p["fref"] + 2e-9
    values, _ = run_model.deck_params(p)
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    lag = oscillator_lag(p, int(band), v_lock, run_dir / "lag")
    (run_dir / "osc_lag.txt").write_text(f"{lag:.6e}\n")
    values = with_lag(values, p, lag)
    compile_va(run_dir)
    run_model.write_deck(values, run_dir / "pll_model.sp")
    run_model.run_ngspice(run_dir)
    w = alaquad.read_wrdata(run_dir / run_model.WAVES, expect_stop=p["t_stop"])
    return step_errors(w["time"], w["v(refm)"], w["v(fbm)"], 1.8, p["fref"], n_ref_cycles)


def step_errors(t, ref_v, fb_v, vdd, fref, n):
    """REF - FB (s) at each of the first n reference rising edges; the feedback edge nearest each
    (within half a period); fails when an edge has none or the run is short of n edges."""
    period = 1 / fref
    ref = alaquad.crossings(t, ref_v, vdd / 2, edge="rise")
    fb = alaquad.crossings(t, fb_v, vdd / 2, edge="rise")
    if ref.size < n:
        raise ModelError(f"{ref.size} reference edges, {n} asked")
    if fb.size == 0:
        raise ModelError("no divided-clock edge")
    out = np.empty(n)
    for i, e in enumerate(ref[:n]):
        j = int(np.argmin(np.abs(fb - e)))
        if abs(fb[j] - e) >= period / 2:
            raise ModelError(f"reference edge {i} has no divided-clock edge within half a period")
        out[i] = e - fb[j]
    return out


def compile_va(run_dir: Path) -> Path:
    """vco.osdi in run_dir, compiled from model/vco.va (no cache outside the run folder)."""
    osdi = Path(run_dir) / "vco.osdi"
    res = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    if res.returncode != 0 or not osdi.exists():
        raise ModelError(f"openvaf failed on {VA}:\n{res.stdout}{res.stderr}")
    return osdi


# -------------------------------------------------------------------------------- the bench

def print_fig(name, value, fmt=".6g"):
    print(f"{name} = {value:{fmt}}", flush=True)


def bench() -> int:
    header, netlist, vdd, corner = environment()
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    r = Runner(run_dir, header, netlist, vdd)
    t0 = time.time()
    c0 = child_cpu()
    meas = measure_all(r)
    table = read_pump_table(PUMP_TABLE)
    p = fit(meas, table, vdd, corner)
    (r.dir / "fit.json").write_text(json.dumps(p, indent=1))
    for c in range(CODES):
        print_fig(f"icp_up_{c}_ua", p["icp_up_codes"][c] * 1e6)
        print_fig(f"icp_dn_{c}_ua", p["icp_dn_codes"][c] * 1e6)
    print_fig("window_lo_v", p["pump_window"][0])
    print_fig("window_hi_v", p["pump_window"][1])
    print_fig("vwin_lo_v", p["vwin_lo"])
    print_fig("vwin_hi_v", p["vwin_hi"])
    print_fig("r_kohm", p["r"] / 1e3)
    print_fig("c1_pf", p["c1"] * 1e12)
    print_fig("c2_pf", p["c2"] * 1e12)
    for k in range(BANDS):
        print_fig(f"f_lo_{k}_mhz", p["f_band"][k][0] / 1e6)
        print_fig(f"f_mid_{k}_mhz", p["f_band"][k][1] / 1e6)
        print_fig(f"f_hi_{k}_mhz", p["f_band"][k][2] / 1e6)
        print_fig(f"kvco_mid_{k}_mhzv", p["kvco_mid"][k] / 1e6)
    print_fig("vlo_v", p["vlo"])
    print_fig("vhi_v", p["vhi"])
    print_fig("pfd_delay_ps", p["t_clk_q"] * 1e12)
    print_fig("pfd_reset_ps", p["t_reset"] * 1e12)
    print_fig("div_delay_ps", p["t_div"] * 1e12)
    print_fig("refbuf_delay_ps", p["t_refbuf"] * 1e12)
    print_fig("bias_settle_ns", p["t_bias_settle"] * 1e9)
    fig = corner_figures(p)
    print_fig("band", p["band"], "d")
    print_fig("icp_code", table[p["band"]], "d")
    print_fig("icp_ua", fig["icp"] * 1e6)
    print_fig("kvco_mhzv", fig["kvco"] / 1e6)
    print_fig("vlock_v", fig["vlock"])
    print_fig("ugb_mhz", fig["ugb"] / 1e6)
    print_fig("pm_deg", fig["pm"])
    codes, _ = choose_table([p])
    print("# pump table this corner alone would choose (band 0..7): " + " ".join(str(c) for c in codes))
    for name, (steps, wall) in r.stats.items():
        print_fig(f"steps_{name}", steps, "d")
        print_fig(f"wall_{name}_s", wall, ".1f")
        print_fig(f"cpu_{name}_s", r.cpu[name], ".1f")
    lock = lock_time(p, r)
    print_fig("lock_us", lock["lock_us"])
    for k in ("locked_us", "phase_us"):
        if math.isfinite(lock[k]):
            print_fig(k, lock[k])
    if "trim_k" in lock:
        print_fig("trim_k", lock["trim_k"], "d")
    print_fig("steps_lock", r.stats["lock"][0], "d")
    print_fig("wall_lock_s", r.stats["lock"][1], ".1f")
    print_fig("cpu_lock_s", r.cpu["lock"], ".1f")
    print_fig("wall_s", time.time() - t0, ".1f")
    print_fig("cpu_s", child_cpu() - c0, ".1f")
    return 0


def lock_time(p: dict, r: Runner) -> dict:
    import lock_model  # noqa: E402  (model/lock_model.py: the d_cosim loop)
    return lock_model.run(p, r)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--choose-table":
        fits = [json.loads((Path(d) / "fit.json").read_text()) for d in argv[1:]]
        if not fits:
            print("alaquad_model: --choose-table needs run folders with fit.json", file=sys.stderr)
            return 1
        codes, notes = choose_table(fits)
        for n in notes:
            print(f"band {n['band']}: code {n['code']}, ugb {n['ugb_min'] / 1e6:.2f}..{n['ugb_max'] / 1e6:.2f} MHz, "
                  f"pm >= {n['pm_min']:.1f} deg, Icp x Kvco {100 * n['prod_dev_min']:+.0f}..{100 * n['prod_dev_max']:+.0f} %")
        print("localparam logic [2:0] PUMP_TABLE [0:7] = '{"
              + ", ".join(f"3'd{c}" for c in codes) + "};")
        return 0
    if argv:
        print(__doc__)
        return 1
    return bench()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, alaquad.WaveformError, ValueError, KeyError, OSError) as exc:
        # RuntimeError: ModelError here and in model/lock_model.py
        print(f"model: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
