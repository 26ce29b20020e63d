#!/usr/bin/env python3
"""duty: duty cycle and the pairs' terms of the I and Q tap buffers on the ring at 750 MHz.

Rows duty_low, duty_high (duty.min_pct, duty.max_pct), duty_match (duty.pair_duty_pct),
pair_rise_skew (duty.rise_skew_ps) and pair_skew (duty.skew_ps), at tt, ss and ff with ten
mismatch samples each (specification section 9; design review C1, C4, F5).

Run by the sign-off tool from the project root, once per corner and sample, with
    SIGNOFF_HEADER   models, .temp, `.param vdd=` and the sample's mismatch
    SIGNOFF_NETLIST  every listed cell's subcircuit (bias, vref, v2i, csa_ring, tapbuf)
    SIGNOFF_DIR      this run's folder: decks, logs and waveforms go there
    SIGNOFF_VDD, SIGNOFF_CORNER
The circuit is the top's clock path: bias, vref, v2i, csa_ring and four tap buffers as in
spice/alaquad_pll.spice, untrimmed (mid code 10000, HALF off, PD and SETTLE low), with the
top's wire loads; I and Q carry 150 fF each (the spine) and 23 fF (the detector's gates), S2's
and S4's outputs 10 fF (the divider's input and its replica). S2's and S4's buffers are load
replicas (alaquad/tapbuf_load.py: the same chains and ring load, no sensor or corrector), since no
row reads them; an A/B at tt, nominal (2026-12-21/22) gave the I and Q figures within 0.06 ps
of e and 0.01 % of duty of the full buffers', for 0.79 of the CPU and 0.93 of the steps (the
ring 0.6 % faster at one VCTRL).
No reference loop: the ring is held at 750 MHz by its control voltage.

One transient (duty_run.sp), its start in the .control (see `control_start`):
1. The ring starts latched at its own levels (RING_IC: S1P high, S1N low), the buffers from
   alaquad/tapbuf_start.py consistent with it (their input nodes with the coupling capacitors'
   running charge), VCTRL at the corner's table value.
2. Windows of 12 ring cycles. Each reads the ring's frequency (S1P - S1N rising) and each clock
   output's mean over its own last 12 cycles (rising edge to rising edge, so no part cycle
   enters). From the second window on, a frequency more than 0.1 % off 750 MHz moves VCTRL by
   the table's slope (at most six moves; a VCTRL outside 0.2..0.8 vdd ends the deck and the
   bench tries the next band, three at most). Settled after N_FLAT windows in a row on
   frequency in which no output's mean moved by more than SETTLE_TOL of vdd (0.03 % of duty);
   past the corner's T_MAX the deck ends unsettled and the bench fails.
3. The judged window: the last 25 cycles, the settling's last two windows.
Figures over the judged window's whole I cycles (at least 20, section 9): min_pct and max_pct
(least and greatest duty of I, IB, Q, QB), pair_duty_pct (|(dQ + dQB) - (dI + dIB)| / 2),
rise_skew_ps (|eI| + |eQ|, e = t(OUTN rising) - t(OUTP rising) - T/2 of each pair; I: CLK_I
is OUTP, CLK_IB OUTN), skew_ps (crossing skew: the largest |OUTP rise - OUTN fall| or |OUTP
fall - OUTN rise| of the I and Q buffers, as the pair_skew row asks); each of the five also over
the window's two halves, and drift_NAME = second half less first. The run counts as settled
when every |drift_NAME| is within DRIFT_TOL; otherwise the bench prints its figures and fails.
For the record: every duty, e and crossing skew, f_mhz, vctrl_v, band, search_iter (VCTRL
moves), steps (time points of the run), steps_other_bands (of runs in bands that missed),
t_settled_ns and cpu_ngspice_s (ngspice's transient analysis time).
Budget (design review C4, F5): steps at most STEP_BUDGET at the corner, over it the bench fails.
Exits non-zero when a simulation fails or a figure cannot be measured or has not settled.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alaquad.tapbuf_start import start_ic  # noqa: E402
from alaquad.tapbuf_load import load_replica  # noqa: E402
from alaquad import (WaveformError, crossing_skew, crossings, duty_cycle, frequency,  # noqa: E402
                     pair_duty_term, read_wrdata, rise_edge_error, worst_abs)

F_TARGET = 750e6
T_RING = 1 / F_TARGET
STEPS_RUN = 24             # the largest time step, T/24; the error control sets the steps
# Time-step control (A/B runs on the first-cut buffer at tt, 274 ns from one start, against
# trtol = 1 and chgtol = 1e-16, which agree within 0.005 % of duty and 0.05 ps of e): the
# kit's default chgtol (1e-14 C) leaves the buffers' fF nodes at a charge tolerance ten times
# their charge; at 1e-15 the figures come within 0.02 % of duty, 0.05 ps of e and 0.25 ps of
# crossing skew for 1.9x the steps of the default (0.13 %, 0.7 ps, 1.5 ps, and window-to-window
# noise of 0.05 % that no settling rule could read).
NUMERICS = "method=trap chgtol=1e-15"
# The search's start at each corner: band, VCTRL (V) and the slope (Hz/V) of a step where no
# secant is at hand. From the bench's own nominal runs on this buffer with chgtol 1e-15
# (2026-12-21; ff falls to band 0 near 1.0 V); a stale table costs windows, not accuracy.
START = {"tt": (2, 0.421, 165e6), "ss": (3, 0.856, 110e6), "ff": (0, 1.000, 220e6)}
F_TOL = 1e-3               # the search ends within 0.1 % of 750 MHz (the figures need 1 %)
T_RING_START = 5e-9        # the ring's start from its latched state, before the first window
MAX_SEARCH = 6             # VCTRL moves at most
WINDOW = 12                # ring cycles a settling window
BACK = 1.25 * (WINDOW + 1.2) * T_RING   # a window's reach back from its end: 13 rising edges lie
                           # in it with the 13th before its end down to 600 MHz (a search's start)
N_FLAT = 2                 # flat windows in a row that end the settling
SETTLE_TOL = 3e-4          # of vdd: an output's 12-cycle mean moving less is flat (0.03 % duty)
E_TOL = 0.2e-12            # s: a pair's 12-cycle e moving less is flat (2.5 sigma of its noise)
JUDGED = 25                # cycles of the judged window (24 whole I cycles, at least 20)
# Settling in simulated time: the deck ends unsettled at T_MAX. The step budget is 12,000 at tt
# (design review F5) and ss, and at ff the cost of tt's simulated time there; T_MAX is what the
# budget buys at the steps a nanosecond measured with chgtol 1e-15 (first cut, nominal,
# 2026-12-21: tt 68, ss 54, ff 84).
T_MAX = {"tt": 170e-9, "ss": 210e-9, "ff": 170e-9}
STEP_BUDGET = {"tt": 12000, "ss": 12000, "ff": 14800}
# Settled over the judged window: each figure's second half less its first within these. The
# noise of a 12-cycle figure with chgtol 1e-15 (first cut, tt) is about 0.005 % of duty and
# 0.05 ps of e, so a half-to-half move of |eI| + |eQ| has about 0.09 ps rms without any
# settling: 0.25 ps (1/5 of the 1.3 ps rows) keeps false alarms near 0.5 %; the duty figures
# take a tenth of duty_match's 0.25 % and 0.05 % (a fortieth of the duty rows' 2 % margin).
DRIFT_TOL = {"min_pct": 0.05, "max_pct": 0.05, "pair_duty_pct": 0.025, "rise_skew_ps": 0.25,
             "skew_ps": 0.25}
BANDS_TRIED = 3
# The ring's start: latched, but at its own levels rather than the rails. (high, low, mean) of
# its outputs: the operating point's levels with S1 latched (the other stages follow it) and the
# mean while it runs at 750 MHz, nominal, from the bench's runs at each corner (2026-12-21). From
# the rails (S1P at vdd) the I buffer's coupling capacitor held 1.2 V too much, its first cycles
# kicked the sensor's averages, and its corrector took about 150 ns to come back.
RING_IC = {"tt": (0.880, 0.106, 0.570), "ss": (0.970, 0.141, 0.618), "ff": (0.818, 0.087, 0.545)}

# buffer: (OUTP node, OUTN node); I's OUTP is CLK_I, its OUTN CLK_IB
PAIRS = {"I": ("ip", "in"), "Q": ("qp", "qn")}
# the pairs whose e the settling watches: the pair_rise_skew row's
E_PAIRS = [PAIRS["I"], PAIRS["Q"]]
# each buffer's instance and whether the ring's latched start puts its INP above its INN
# (S1P high: S2P low, S3P high, S4P low; each CSA half inverts)
BUFFERS = {"xti": True, "xtq": True, "xt2": False, "xt4": False}
# S2's and S4's buffers are load replicas (alaquad/tapbuf_load.py): no row reads their outputs,
# and without their sensors and correctors a run costs about 0.79 of the CPU (the A/B in the
# docstring)
LOADS = ("xt2", "xt4")


class BenchError(RuntimeError):
    pass


def env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"environment variable {name} is not set")
    return v


def run_ngspice(deck: Path, rundir: Path) -> str:
    """Run one deck in batch mode; fail on a non-zero exit or an aborted analysis."""
    log, err = deck.with_suffix(".log"), deck.with_suffix(".err")
    # stdout and stderr apart: ngspice's stop messages on stderr cut the deck's echo lines
    # mid-line when both go to one file
    with open(log, "w") as fh, open(err, "w") as fe:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, stdout=fh, stderr=fe).returncode
    text = log.read_text(errors="replace")
    if rc != 0:
        raise BenchError(f"ngspice exited {rc} on {deck.name} (see {log} and {err})")
    bad = [l for l in (text + "\n" + err.read_text(errors="replace")).splitlines()
           if re.search(r"timestep too small|simulation\(s\) aborted|singular matrix|"
                        r"no such vector|could not find a valid modelname|unknown subckt|"
                        r"^error|failed!|IC on non-existent node", l, re.I)]
    if bad:
        raise BenchError(f"{deck.name}: {bad[0].strip()} (see {log})")
    return text


# The clock path of the top (spice/alaquad_pll.spice): its blocks and estimated wire loads.
CIRCUIT = """.include {header}
.include {netlist}
{replica}vdd vdd 0 {{vdd}}
vpd pd 0 0
vset settle 0 0
xb pd nb pb vdd 0 bias
* the bandgap, the V-to-I and the ring on VDD, as in the top
xvr pd vbg vdd 0 vref
xv vctrl settle pd vbg vp vpb nb vdd 0 v2i
vb0 bd0 0 {b0}
vb1 bd1 0 {b1}
vb2 bd2 0 {b2}
xr vp vpb bd0 bd1 bd2 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 csa_ring
* the top's estimated wire loads: ring outputs to the tap buffers 3 fF, bias and control nets 10 fF
cws1p s1p 0 3f
cws1n s1n 0 3f
cws2p s2p 0 3f
cws2n s2n 0 3f
cws3p s3p 0 3f
cws3n s3n 0 3f
cws4p s4p 0 3f
cws4n s4n 0 3f
cwnb nb 0 10f
cwpb pb 0 10f
cwvp vp 0 10f
cwvpb vpb 0 10f
* four tap buffers as in the top: mid code 10000, HALF off, PD off
vt1 t1 0 {{vdd}}
vt0 t0 0 0
xti s1p s1n t0 t0 t0 t0 t1 t0 pd settle ip in vdd 0 tapbuf
xtq s3p s3n t0 t0 t0 t0 t1 t0 pd settle qp qn vdd 0 tapbuf
xt2 s2p s2n t0 t0 t0 t0 t1 t0 pd settle ck2p ck2n vdd 0 tapbuf_load
xt4 s4p s4n t0 t0 t0 t0 t1 t0 pd settle ck4p ck4n vdd 0 tapbuf_load
* I and Q on the spine (150 fF each); S2's CK into the divider and S2's complement and S4's
* outputs into its replica (the top: 6 fF of gates and 4 fF of wire)
cl1 ip 0 150f
cl2 in 0 150f
cl3 qp 0 150f
cl4 qn 0 150f
* the quadrature detector's gates on I, IB, Q and QB: its input charge over an edge as a capacitor
* (cin_ff of its block bench: 23.3 fF at tt, 2026-12-22; the quad bench has the detector itself)
cd1 ip 0 23f
cd2 in 0 23f
cd3 qp 0 23f
cd4 qn 0 23f
cl5 ck2p 0 10f
cl6 ck2n 0 10f
cl7 ck4p 0 10f
cl8 ck4n 0 10f
.option {numerics}
"""

RUN_DECK = """duty: the I and Q tap buffers, S2 and S4 as load replicas, on the ring at 750 MHz, band {band}
""" + CIRCUIT + """vct vctrl 0 {vctrl:.6f}
{ic}
.save {save}
.control
set wr_singlescale
set wr_vecnames
{start}
wrdata run.txt {save}
.endc
.end
"""


def bits(band: int) -> dict[str, str]:
    return {f"b{i}": ("{vdd}" if (band >> i) & 1 else "0") for i in range(3)}


def value_of(log: str, name: str) -> float:
    m = re.findall(rf"^{name} = (\S+)", log, re.M)
    if len(m) != 1:
        raise BenchError(f"the deck did not print {name} once")
    return float(m[0])


def buffer_ic(corner: str, vdd: float, prefix: str = "") -> str:
    """Deck lines that start the ring latched at its own levels (RING_IC) and the four buffers
    near their settled state, consistent with it (alaquad/tapbuf_start.py, with the ring's
    levels, so that the coupling capacitors start with their running charge)."""
    hi, lo, mean = RING_IC.get(corner, RING_IC["tt"])
    return (f"* the ring latched at its own levels (S1P high, S1N low), as it runs at 750 MHz\n"
            f".ic v({prefix}s1p)={hi:.4f} v({prefix}s1n)={lo:.4f}\n"
            + start_ic({prefix + k: v for k, v in BUFFERS.items()}, corner, vdd, ring=(hi, lo, mean),
                       loads=tuple(prefix + k for k in LOADS)))


def control_windows(vdd: float, clocks: list[str], epairs: list[tuple[str, str]], kv: float | None,
                    t_limit: str, name: str) -> list[str]:
    """.control lines: a loop of settling windows, entered at a window's end (h_tnow set).

    Each window (WINDOW ring cycles) reads the ring's frequency (S1P - S1N rising, 12 cycles),
    each clock output's mean over its own last 12 cycles (rising edge to rising edge, so no part
    cycle enters) and each pair's rising-edge error e over the same 12 cycles of its OUTP. A
    window in which no output's mean moved by more than SETTLE_TOL of vdd and no pair's e by
    more than E_TOL counts as flat. With kv (Hz/V), from the loop's second window on, a
    frequency more than F_TOL off 750 MHz moves VCTRL by (750 MHz - f) / kv and restarts the
    count. Ends at N_FLAT flat windows in a row (h_state 1), where the next window would end past
    t_limit (a control expression, seconds; h_state 2), at VCTRL below 0.2 vdd (3) or above 0.8 vdd (4), or after
    MAX_SEARCH moves (5). Prints each window as `NAME window K: ...`."""
    half = vdd / 2
    back = BACK
    lines = ["let h_state = 0", "let h_k = 0", "let h_flat = 0", "let h_skip = 0", "let h_vp = -1",
             "let h_fp = 0"]
    lines += [f"let h_p_{c} = -1" for c in clocks]
    lines += [f"let h_q_{p} = -1" for p, _ in epairs]
    lines += [
        "while h_state = 0",
        f"  let h_td = h_tnow - {back:.6g}",
        "  let h_ra = -1",
        "  let h_rb = -1",
        "  meas tran h_ra when v(s1p)=v(s1n) rise=1 td=$&h_td",
        f"  meas tran h_rb when v(s1p)=v(s1n) rise={WINDOW + 1} td=$&h_td",
        f"  let h_f = {WINDOW} / (h_rb - h_ra)",
        "  let h_dmax = 0",
        "  let h_emax = 0",
    ]
    for c in clocks:
        lines += [
            "  let h_ra = -1",
            "  let h_rb = -1",
            f"  meas tran h_ra when v({c})={half:.5f} rise=1 td=$&h_td",
            f"  meas tran h_rb when v({c})={half:.5f} rise={WINDOW + 1} td=$&h_td",
            "  let h_a = -1",
            f"  meas tran h_a avg v({c}) from=$&h_ra to=$&h_rb",
            f"  if h_p_{c} >= 0",
            f"    let h_d = abs(h_a - h_p_{c})",
            "    if h_d > h_dmax",
            "      let h_dmax = h_d",
            "    end",
            "  else",
            f"    let h_dmax = {vdd:.4f}",
            "  end",
            f"  let h_p_{c} = h_a",
        ]
        pair = [n for p, n in epairs if p == c]
        if pair:
            # e over the same 12 cycles: N's k-th rising edge after P's first, less P's k-th,
            # less half P's mean period
            n = pair[0]
            lines += ["  let h_es = 0"]
            for k in range(1, WINDOW + 1):
                lines += [
                    "  let h_x = -1",
                    f"  meas tran h_x trig v({c}) val={half:.5f} rise={k} td=$&h_td "
                    f"targ v({n}) val={half:.5f} rise={k} td=$&h_ra",
                    "  let h_es = h_es + h_x",
                ]
            lines += [
                f"  let h_e = h_es / {WINDOW} - (h_rb - h_ra) / {2 * WINDOW}",
                f"  if h_q_{c} > -1",
                f"    let h_d = abs(h_e - h_q_{c})",
                "    if h_d > h_emax",
                "      let h_emax = h_d",
                "    end",
                "  else",
                "    let h_emax = 1",
                "  end",
                f"  let h_q_{c} = h_e",
            ]
    lines += [
        "  let h_k = h_k + 1",
        f"  echo \"{name} window $&h_k: to $&h_tnow, vctrl $&h_vc, f $&h_f, largest move $&h_dmax\"",
        "  let h_flat = h_flat + 1",
        f"  if h_dmax >= {SETTLE_TOL * vdd:.6g}",
        "    let h_flat = 0",
        "  end",
    ]
    if epairs:
        lines += [
            f"  echo \"{name} window $&h_k: largest move of e $&h_emax\"",
            f"  if h_emax >= {E_TOL:.6g}",
            "    let h_flat = 0",
            "  end",
        ]
    if kv is not None:
        # VCTRL moves on a clean reading: not the first window (the ring's start) nor the one
        # after a move (the frequency follows VCTRL with a lag of some ns); its slope is the
        # secant through the last two clean readings where they lie 5 mV or more apart and give
        # a third to three times the table's, else the table's
        lines += [
            "  if h_k >= 2",
            "    if h_skip = 1",
            "      let h_skip = 0",
            "      let h_flat = 0",
            "    else",
            "      let h_kv = " + f"{kv:.6g}",
            "      if abs(h_vc - h_vp) >= 0.005",
            "        let h_ks = (h_f - h_fp) / (h_vc - h_vp)",
            f"        if h_ks > {kv / 3:.6g}",
            f"          if h_ks < {3 * kv:.6g}",
            "            let h_kv = h_ks",
            "          end",
            "        end",
            "      end",
            "      let h_vp = h_vc",
            "      let h_fp = h_f",
            f"      if abs(h_f / {F_TARGET:.6g} - 1) > {F_TOL:g}",
            "        let h_flat = 0",
            "        let h_skip = 1",
            f"        let h_vc = h_vc + ({F_TARGET:.6g} - h_f) / h_kv",
            "        let h_it = h_it + 1",
            "        alter vct dc = $&h_vc",
            f"        if h_vc < {0.2 * vdd:.4f}",
            "          let h_state = 3",
            "        end",
            f"        if h_vc > {0.8 * vdd:.4f}",
            "          let h_state = 4",
            "        end",
            f"        if h_it > {MAX_SEARCH}",
            "          let h_state = 5",
            "        end",
            "      end",
            "    end",
            "  else",
            "    let h_flat = 0",
            "  end",
        ]
    lines += [
        "  if h_state = 0",
        f"    if h_flat >= {N_FLAT}",
        "      let h_state = 1",
        "    end",
        "  end",
        "  if h_state = 0",
        f"    if h_tnow + {WINDOW * T_RING:.6g} > {t_limit}",
        "      let h_state = 2",
        "    end",
        "  end",
        "  if h_state = 0",
        f"    let h_tnext = h_tnow + {WINDOW * T_RING:.6g}",
        "    stop when time = $&h_tnext",
        "    resume",
        "    let h_tv = time",
        "    let h_tnow = h_tv[length(h_tv) - 1]",
        "  end",
        "end",
    ]
    return lines


def control_start(corner: str, vdd: float, clocks: list[str], step: float, t_stop: float,
                  v0: float) -> str:
    """The .control lines of the start: the transient from 0, then `control_windows` with
    VCTRL's search, up to the corner's T_MAX. They leave h_tnow, h_state and h_vc and print
    search_iter, search_vctrl, search_f, steps, t_settled, start_state and ngspice's analysis
    time (after `phase start`). v0: VCTRL's start."""
    kv = START.get(corner, START["tt"])[2]
    tmax = T_MAX.get(corner, max(T_MAX.values()))
    lines = [
        f"let h_vc = {v0:.6f}",
        "let h_it = 0",
        f"let h_tnext = {T_RING_START + BACK:.6g}",
        "stop when time = $&h_tnext",
        f"tran {step:.4g}p {t_stop * 1e9:.4f}n 0 {step:.4g}p",
        "let h_tv = time",
        "let h_tnow = h_tv[length(h_tv) - 1]",
    ]
    lines += control_windows(vdd, clocks, E_PAIRS, kv, f"{tmax:.6g}", "start")
    lines += [
        "echo \"search_iter = $&h_it\"",
        "echo \"search_vctrl = $&h_vc\"",
        "echo \"search_f = $&h_f\"",
        "let h_n1 = length(time) - 1",
        "echo \"steps_start = $&h_n1\"",
        "echo \"t_settled = $&h_tnow\"",
        "echo \"start_state = $&h_state\"",
        "echo \"phase start\"",
        "rusage trantime",
    ]
    return "\n".join(lines)


def phase_cpu(log: str) -> dict[str, float]:
    """ngspice's transient analysis time (s) at the end of each phase the deck names."""
    out, last = {}, 0.0
    for name, sec in re.findall(r"^phase (\w+)\s*\n\s*Transient analysis time = (\S+)", log, re.M):
        out[name] = float(sec) - last
        last = float(sec)
    return out


def pair_figures(t, d, half: float, t0: float, t1: float, min_cycles: int) -> dict:
    """The duty figures over [t0, t1]: every duty (%), e (s) and crossing skew (s) of each
    buffer, and min_pct, max_pct, pair_duty_pct, rise_skew_ps, skew_ps."""
    m = (t >= t0 - 1e-9) & (t <= t1)
    tt = t[m]
    duty, e, rf, fr = {}, {}, {}, {}
    for name, (p, n) in PAIRS.items():
        vp, vn = d[f"v({p})"][m], d[f"v({n})"][m]
        pr_all = crossings(tt, vp, half, edge="rise")
        pr, pf = [x[(x >= t0) & (x <= t1)] for x in (pr_all, crossings(tt, vp, half, edge="fall"))]
        # N's edges from 1 ns before the window: the N fall that pairs with the window's first
        # P rise may lie just before it
        nr_all, nf_all = crossings(tt, vn, half, edge="rise"), crossings(tt, vn, half, edge="fall")
        nr, nf = [x[(x >= t0) & (x <= t1)] for x in (nr_all, nf_all)]
        duty[name] = duty_cycle(pr, pf, min_cycles=min_cycles)
        duty[name + "B"] = duty_cycle(nr, nf, min_cycles=min_cycles)
        e[name] = rise_edge_error(pr, nr_all, min_cycles=min_cycles)["e"]
        s = crossing_skew(pr[:-1], pf, nr_all, nf_all, min_cycles=min_cycles - 1)
        rf[name], fr[name] = s["rise_fall"], s["fall_rise"]
    four = [duty[k] for k in ("I", "IB", "Q", "QB")]
    # the largest magnitude over both skews of all four buffers
    worst = worst_abs([v for k in PAIRS for v in (rf[k], fr[k])])
    return {
        "min_pct": min(four),
        "max_pct": max(four),
        "pair_duty_pct": abs(pair_duty_term(duty["I"], duty["IB"], duty["Q"], duty["QB"])),
        "rise_skew_ps": 1e12 * (abs(e["I"]) + abs(e["Q"])),
        "skew_ps": 1e12 * abs(worst),
        "duty": duty, "e": e, "rf": rf, "fr": fr,
    }


def judged(t, d, half: float, t_end: float) -> tuple[dict, dict]:
    """(figures over the judged window, drift of the five over its halves)."""
    t0 = t_end - JUDGED * T_RING
    whole = pair_figures(t, d, half, t0, t_end, min_cycles=20)
    mid = t0 + 0.5 * (t_end - t0)
    a = pair_figures(t, d, half, t0, mid, min_cycles=10)
    b = pair_figures(t, d, half, mid, t_end, min_cycles=10)
    drift = {k: b[k] - a[k] for k in DRIFT_TOL}
    return whole, drift


def unsettled(drift: dict) -> list[str]:
    """The figures whose drift exceeds DRIFT_TOL, with their drift."""
    return [f"{k} moved {v:+.4g} (at most {DRIFT_TOL[k]:g})" for k, v in drift.items()
            if not abs(v) <= DRIFT_TOL[k]]


def run_deck(rundir: Path, header: str, netlist: str, band: int, vctrl: float, ic: str,
             save: list[str], control: str, body: str = RUN_DECK, name: str = "duty_run.sp",
             **extra) -> str:
    deck = rundir / name
    deck.write_text(body.format(header=header, netlist=netlist, band=band, vctrl=vctrl, ic=ic,
                                replica=load_replica(Path(netlist).read_text()),
                                numerics=NUMERICS,
                                save=" ".join(f"v({n})" for n in save), start=control,
                                **bits(band), **extra))
    return run_ngspice(deck, rundir)


def started(log: str, band: int) -> tuple[int, int | None]:
    """(start_state, the next band to try or None)."""
    state = int(value_of(log, "start_state"))
    if state == 3:
        return state, band - 1
    if state == 4:
        return state, band + 1
    return state, None


def main() -> int:
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    rundir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    half = vdd / 2
    step = 1e12 / (STEPS_RUN * F_TARGET)
    tmax = T_MAX.get(corner, max(T_MAX.values()))
    budget = STEP_BUDGET.get(corner, max(STEP_BUDGET.values()))
    clocks = [n for pn in PAIRS.values() for n in pn]
    save = clocks + ["s1p", "s1n"]

    band, tried, spent = START.get(corner, START["tt"])[0], [], 0
    while True:
        if band in tried or not 0 <= band <= 7 or len(tried) == BANDS_TRIED:
            raise BenchError(f"no band among {tried} reaches {F_TARGET / 1e6:.0f} MHz")
        # the table's VCTRL in its band, mid-rail in another
        v0 = START.get(corner, START["tt"])[1] if not tried else vdd / 2
        tried.append(band)
        control = control_start(corner, vdd, clocks, step, tmax + 2 * WINDOW * T_RING, v0)
        log = run_deck(rundir, header, netlist, band, v0, buffer_ic(corner, vdd), save, control)
        state, nxt = started(log, band)
        if nxt is None:
            break
        spent += int(value_of(log, "steps_start"))
        print(f"band {band}: VCTRL for 750 MHz out of its range; band {nxt} next")
        band = nxt
    if state == 5:
        raise BenchError("the VCTRL search found no step to 750 MHz (frequency not moving with VCTRL, "
                         "or more than six steps)")
    steps = int(value_of(log, "steps_start"))
    t_end = value_of(log, "t_settled")
    cpu = phase_cpu(log)
    d = read_wrdata(rundir / "run.txt", expect_stop=t_end)
    t = d["time"]
    f_ring = frequency(crossings(t[t >= t_end - JUDGED * T_RING],
                                 (d["v(s1p)"] - d["v(s1n)"])[t >= t_end - JUDGED * T_RING], 0.0,
                                 edge="rise"), min_cycles=20)
    whole, drift = judged(t, d, half, t_end)

    fig = {k: whole[k] for k in ("min_pct", "max_pct", "pair_duty_pct", "rise_skew_ps", "skew_ps")}
    for k, v in drift.items():
        fig[f"drift_{k}"] = v
    for k, v in whole["duty"].items():
        fig[f"duty_{k.lower()}_pct"] = v
    for k in PAIRS:
        fig[f"e_{k.lower()}_ps"] = 1e12 * whole["e"][k]
        fig[f"skew_rf_{k.lower()}_ps"] = 1e12 * whole["rf"][k]
        fig[f"skew_fr_{k.lower()}_ps"] = 1e12 * whole["fr"][k]
    fig["dq_minus_di_pct"] = whole["duty"]["Q"] - whole["duty"]["I"]
    fig.update({"f_mhz": f_ring / 1e6, "vctrl_v": value_of(log, "search_vctrl"), "band": band,
                "search_iter": value_of(log, "search_iter"), "steps": steps,
                "steps_other_bands": spent, "t_settled_ns": 1e9 * t_end,
                "cpu_ngspice_s": cpu.get("start", float("nan"))})
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if abs(f_ring / F_TARGET - 1) > 0.01:
        raise BenchError(f"the ring ran at {f_ring / 1e6:.1f} MHz, not within 1 % of 750 MHz")
    if state == 2:
        raise BenchError(f"the outputs had not settled by {tmax * 1e9:.0f} ns (their 12-cycle means "
                         f"still moved by more than {SETTLE_TOL * 100:g} % of vdd)")
    late = unsettled(drift)
    if late:
        raise BenchError("not settled over the judged window: " + "; ".join(late))
    if steps + spent > budget:
        raise BenchError(f"the duty run took {steps + spent} time steps, over the budget of {budget}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError, OSError, ValueError) as e:
        print(f"duty bench: {e}", file=sys.stderr)
        sys.exit(1)
