#!/usr/bin/env python3
"""duty: duty cycle and pair skew of the four tap buffers on the ring at 750 MHz.

Rows duty_low, duty_high (duty.min_pct, duty.max_pct) and pair_skew (duty.skew_ps), at tt, ss
and ff with ten mismatch samples each (specification section 9, design review D3, L3, F3, F5).

Run by the sign-off tool from the project root, once per corner and sample, with
    SIGNOFF_HEADER   models, .temp, `.param vdd=` and the sample's mismatch
    SIGNOFF_NETLIST  every listed cell's subcircuit (bias, vref, v2i, csa_ring, tapbuf)
    SIGNOFF_DIR      this run's folder: decks, logs and waveforms go there
    SIGNOFF_VDD, SIGNOFF_CORNER
The circuit is the top's clock path: bias, vref, v2i, csa_ring and four tap buffers as in
spice/alaquad_pll.spice, all untrimmed (mid code 10000, HALF off, PD off), with the top's wire
loads; I and Q outputs carry 150 fF each (the spine), S2's and S4's 10 fF (the divider's input
and its replica). No reference loop: the ring is held at 750 MHz by its control voltage.

1. Search (duty_search.sp in the run folder): VCTRL steps through three plateaus (1/4, 1/2, 3/4
   of vdd) in one band; the ring's frequency on each (zero crossings of S1P - S1N, last 8 ns of
   a 12 ns plateau) gives VCTRL for 750 MHz by interpolation. If 750 MHz lies outside the band,
   the next band is tried (at most three bands). A second run, two plateaus 40 mV either side
   of that estimate, refines it. Coarse steps (35 a cycle): frequency only.
2. Duty (duty_run.sp): VCTRL held there; the buffers' duty correctors start near their settled
   state (`.ic` from alaquad/tapbuf_start.py, see loop_ic); 240 ns settle (ss
   330, ff 165: the step budget), then
   24 cycles are measured. duty_drift_pct, the largest change of a phase's duty from the first
   to the second half of those cycles, shows what settling is left.
Figures (`name = number`): min_pct, max_pct (least and greatest duty of I, IB, Q, QB),
skew_ps (largest |OUTP rise - OUTN fall| or |OUTP fall - OUTN rise| of the four buffers),
dq_minus_di_pct (duty of Q minus duty of I), duty_drift_pct, and for the record each duty and skew, f_mhz,
vctrl_v, band, search_steps and steps (time points of the duty run; budget 12,000, design
review F5: over it the bench fails).
Exits non-zero when a simulation fails or a figure cannot be measured.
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
from alaquad import (WaveformError, crossing_skew, crossings, duty_cycle, frequency,  # noqa: E402
                     read_wrdata, worst_abs)

F_TARGET = 750e6
STEP_BUDGET = 12000
T_PLATEAU = 12e-9          # each VCTRL plateau; the ring's frequency settles in ~3 ns (tune bench)
T_FMEAS = 8e-9             # frequency over the plateau's last 8 ns (6 cycles at 750 MHz)
T_START = 6e-9             # the ring's start from the operating point before the first plateau
T_SETTLE = {"tt": 240e-9, "ss": 330e-9, "ff": 165e-9}   # duty correctors' settling, as long as
                           # the 12,000-step budget allows at each corner (first-cut buffer,
                           # 2026-12-21: tt 10,845 steps for 274 ns, ss 11,014 for 364 ns, ff
                           # 14,044 for 249 ns, about 56 a ns)
MEAS_CYCLES = 24           # at least 20 (section 9)
STEPS_SEARCH = 35          # time steps a cycle in the search (frequency only)
STEPS_RUN = 24             # time steps a cycle in the duty run (the 150 fF edges get 3..5 points)
FIRST_BAND = {"tt": 2, "ss": 3, "ff": 1}   # bands near 750 MHz; the neighbours are tried

PHASES = {"I": ("ip", "in"), "Q": ("qp", "qn"), "S2": ("ck2p", "ck2n"), "S4": ("ck4p", "ck4n")}


class BenchError(RuntimeError):
    pass


def env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"environment variable {name} is not set")
    return v


def run_ngspice(deck: Path, rundir: Path) -> str:
    """Run one deck in batch mode; fail on a non-zero exit or an aborted analysis."""
    log = deck.with_suffix(".log")
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if rc != 0:
        raise BenchError(f"ngspice exited {rc} on {deck.name} (see {log})")
    bad = [l for l in text.splitlines()
           if re.search(r"timestep too small|simulation\(s\) aborted|singular matrix|"
                        r"no such vector|could not find a valid modelname|unknown subckt|"
                        r"^error", l, re.I)]
    if bad:
        raise BenchError(f"{deck.name}: {bad[0].strip()} (see {log})")
    return text


# The clock path of the top (spice/alaquad_pll.spice): its blocks and estimated wire loads.
CIRCUIT = """.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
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
xt2 s2p s2n t0 t0 t0 t0 t1 t0 pd settle ck2p ck2n vdd 0 tapbuf
xt4 s4p s4n t0 t0 t0 t0 t1 t0 pd settle ck4p ck4n vdd 0 tapbuf
* I and Q on the spine (150 fF each); S2's CK into the divider and S2's complement and S4's
* outputs into its replica (the top: 6 fF of gates and 4 fF of wire)
cl1 ip 0 150f
cl2 in 0 150f
cl3 qp 0 150f
cl4 qn 0 150f
cl5 ck2p 0 10f
cl6 ck2n 0 10f
cl7 ck4p 0 10f
cl8 ck4n 0 10f
.option method=trap
"""

SEARCH_DECK = """duty: VCTRL for 750 MHz, three plateaus in band {band}
""" + CIRCUIT + """vct vctrl 0 pwl({pwl})
.control
tran {step}p {stop}n 0 {step}p
let steps = length(time) - 1
echo "search_steps = $&steps"
set wr_singlescale
set wr_vecnames
wrdata search.txt v(s1p) v(s1n)
.endc
.end
"""

RUN_DECK = """duty: four tap buffers on the ring at 750 MHz, band {band}, VCTRL {vctrl:.5f} V
""" + CIRCUIT + """vct vctrl 0 {vctrl:.6f}
{ic}
.control
tran {step}p {stop}n 0 {step}p
let steps = length(time) - 1
echo "run_steps = $&steps"
set wr_singlescale
set wr_vecnames
wrdata run.txt v(ip) v(in) v(qp) v(qn) v(ck2p) v(ck2n) v(ck4p) v(ck4n) v(s1p) v(s1n)
.endc
.end
"""


def bits(band: int) -> dict[str, str]:
    return {f"b{i}": ("{vdd}" if (band >> i) & 1 else "0") for i in range(3)}


def steps_of(log: str, name: str) -> int:
    m = re.findall(rf"^{name} = (\d+)", log, re.M)
    if len(m) != 1:
        raise BenchError(f"the deck did not print {name} once")
    return int(m[0])


def search(rundir: Path, header: str, netlist: str, vdd: float, band: int,
           levels: list[float]) -> tuple[list, list, int]:
    """(VCTRL plateaus, frequencies on them, time steps) in one band."""
    pts, windows, t = [(0.0, levels[0])], [], T_START
    for k, v in enumerate(levels):
        if k:
            t += 0.5e-9                       # the step to the next plateau
            pts.append((t, v))
        t += T_PLATEAU
        pts.append((t, v))
        windows.append((t - T_FMEAS, t))
    pwl = " ".join(f"{a * 1e9:.4f}n {b:.5f}" for a, b in pts)
    deck = rundir / "duty_search.sp"
    step = 1e12 / (STEPS_SEARCH * F_TARGET)
    deck.write_text(SEARCH_DECK.format(header=header, netlist=netlist, band=band, pwl=pwl,
                                       step=f"{step:.2f}", stop=f"{t * 1e9:.3f}",
                                       **bits(band)))
    log = run_ngspice(deck, rundir)
    d = read_wrdata(rundir / "search.txt")
    time, diff = d["time"], d["v(s1p)"] - d["v(s1n)"]
    freqs = []
    for a, b in windows:
        e = crossings(time, diff, 0.0, edge="rise")
        e = e[(e >= a) & (e <= b)]
        freqs.append(frequency(e, min_cycles=2))
    return levels, freqs, steps_of(log, "search_steps")


def vctrl_for(levels, freqs) -> float | None:
    """VCTRL for F_TARGET by linear interpolation between the plateaus that bracket it."""
    for (v0, f0), (v1, f1) in zip(zip(levels, freqs), zip(levels[1:], freqs[1:])):
        if min(f0, f1) <= F_TARGET <= max(f0, f1) and f0 != f1:
            return v0 + (F_TARGET - f0) * (v1 - v0) / (f1 - f0)
    return None


def loop_ic(corner: str, vdd: float) -> str:
    """Deck lines that start the four buffers near their settled state (alaquad/tapbuf_start.py;
    this bench leaves the ring's start free)."""
    return start_ic({"xti": None, "xtq": None, "xt2": None, "xt4": None}, corner, vdd)


def find_vctrl(rundir: Path, header: str, netlist: str, vdd: float, corner: str) -> tuple[int, float, int]:
    """(band, VCTRL for 750 MHz, time steps of the search runs)."""
    band = FIRST_BAND.get(corner, 3)
    tried, search_steps, vctrl = [], 0, None
    while vctrl is None:
        if band in tried or not 0 <= band <= 7 or len(tried) == 3:
            raise BenchError(f"no band among {tried} reaches {F_TARGET / 1e6:.0f} MHz")
        tried.append(band)
        levels, freqs, n = search(rundir, header, netlist, vdd, band, [0.25 * vdd, 0.5 * vdd, 0.75 * vdd])
        search_steps += n
        print("band %d: %s MHz at %s V" % (band, ", ".join(f"{f / 1e6:.1f}" for f in freqs),
                                            ", ".join(f"{v:.3f}" for v in levels)))
        vctrl = vctrl_for(levels, freqs)
        if vctrl is None:
            band += 1 if max(freqs) < F_TARGET else -1
    # refine: two plateaus 40 mV either side of the first estimate (the curve bends over 0.4 V)
    levels, freqs, n = search(rundir, header, netlist, vdd, band, [vctrl - 0.04, vctrl + 0.04])
    search_steps += n
    print("band %d: %s MHz at %s V" % (band, ", ".join(f"{f / 1e6:.1f}" for f in freqs),
                                        ", ".join(f"{v:.3f}" for v in levels)))
    f0, f1 = freqs
    if f0 == f1:
        raise BenchError("the ring's frequency does not move with VCTRL")
    return band, levels[0] + (F_TARGET - f0) * (levels[1] - levels[0]) / (f1 - f0), search_steps


def main() -> int:
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    rundir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    half = vdd / 2

    # 1. VCTRL for 750 MHz
    band, vctrl, search_steps = find_vctrl(rundir, header, netlist, vdd, corner)

    # 2. the duty run
    step = 1e12 / (STEPS_RUN * F_TARGET)
    settle = T_SETTLE.get(corner, 240e-9)
    stop = settle + (MEAS_CYCLES + 1.5) / F_TARGET
    deck = rundir / "duty_run.sp"
    ic = loop_ic(corner, vdd)
    deck.write_text(RUN_DECK.format(header=header, netlist=netlist, band=band, vctrl=vctrl, ic=ic,
                                    step=f"{step:.2f}", stop=f"{stop * 1e9:.3f}", **bits(band)))
    log = run_ngspice(deck, rundir)
    steps = steps_of(log, "run_steps")
    d = read_wrdata(rundir / "run.txt", expect_stop=stop)
    t_all = d["time"]
    m = t_all >= settle
    t = t_all[m]
    # N's edges from 1 ns earlier: the N edge that pairs with the window's first P edge may
    # lie just before the window
    mn = t_all >= settle - 1e-9
    tn = t_all[mn]

    f_ring = frequency(crossings(t, (d["v(s1p)"] - d["v(s1n)"])[m], 0.0, edge="rise"), min_cycles=20)
    duties, skews, drift = {}, {}, []
    for name, (p, n) in PHASES.items():
        vp, vn = d[f"v({p})"][m], d[f"v({n})"][m]
        pr, pf = crossings(t, vp, half, edge="rise"), crossings(t, vp, half, edge="fall")
        nr, nf = crossings(t, vn, half, edge="rise"), crossings(t, vn, half, edge="fall")
        duties[name] = duty_cycle(pr, pf, min_cycles=20)
        duties[name + "B"] = duty_cycle(nr, nf, min_cycles=20)
        t_half = t[0] + 0.5 * (t[-1] - t[0])
        for edges in ((pr, pf), (nr, nf)):
            r, f = edges
            first = duty_cycle(r[r < t_half], f[f < t_half], min_cycles=10)
            second = duty_cycle(r[r >= t_half], f[f >= t_half], min_cycles=10)
            drift.append(abs(second - first))
        vnw = d[f"v({n})"][mn]
        skews[name] = crossing_skew(pr[:-1], pf, crossings(tn, vnw, half, edge="rise"),
                                    crossings(tn, vnw, half, edge="fall"), min_cycles=20)

    four = [duties[k] for k in ("I", "IB", "Q", "QB")]
    # the largest magnitude over both skews of all four buffers (a max over (rf, fr) pairs would
    # compare the pairs by their first element and miss a larger fall-rise skew elsewhere)
    worst = worst_abs([v for s in skews.values() for v in (s["rise_fall"], s["fall_rise"])])
    fig = {
        "min_pct": min(four),
        "max_pct": max(four),
        "skew_ps": 1e12 * abs(worst),
        "dq_minus_di_pct": duties["Q"] - duties["I"],
        "dqb_minus_dib_pct": duties["QB"] - duties["IB"],
        "duty_drift_pct": max(drift),
    }
    for k, v in duties.items():
        fig[f"duty_{k.lower()}_pct"] = v
    for k, s in skews.items():
        fig[f"skew_rf_{k.lower()}_ps"] = 1e12 * s["rise_fall"]
        fig[f"skew_fr_{k.lower()}_ps"] = 1e12 * s["fall_rise"]
    fig.update({"f_mhz": f_ring / 1e6, "vctrl_v": vctrl, "band": band,
                "search_steps": search_steps, "steps": steps})
    if abs(f_ring / F_TARGET - 1) > 0.01:
        raise BenchError(f"the ring ran at {f_ring / 1e6:.1f} MHz, not within 1 % of 750 MHz")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if steps > STEP_BUDGET:
        raise BenchError(f"the duty run took {steps} time steps, over the budget of {STEP_BUDGET}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError, OSError, ValueError) as e:
        print(f"duty bench: {e}", file=sys.stderr)
        sys.exit(1)
