#!/usr/bin/env python3
"""tune: the oscillator's tuning at one corner (specification section 9, rows tune_*).

Run by the sign-off tool from the project root, once per corner, with
    SIGNOFF_HEADER   models, .temp and `.param vdd=` of the corner
    SIGNOFF_NETLIST  every listed cell's subcircuit (bias, cp, vref, v2i, csa_ring, tapbuf)
    SIGNOFF_DIR      this run's folder: decks, logs and waveforms go there
    SIGNOFF_VDD, SIGNOFF_CORNER
Three ngspice runs (each loads the models once):

1. Pump window (tune_window.sp, written in the run folder): bias and two pumps, one with UP on and one
   with DN on, their outputs held by one swept source. Nominal = each current at
   VCTRL = vdd/2; the window is the widest interval around vdd/2 in which both stay
   within 10 % of nominal: window_lo_v, window_hi_v.
2. Tuning (tune_bands.sp, written in the run folder): bias, vref, v2i, csa_ring and four tap buffers at mid
   trim (tapbuf on S1 and S3, tapbuf_tap on S2 and S4, as in the top), loaded as in the top: I
   and Q outputs 150 fF each, S2's and S4's 10 fF (the divider's input with its wire, and its
   replica); the ring's stage outputs carry the top's estimated wire loads (3 fF each;
   TUNE_WIRE_FF in the environment sets another value, for the doubled-load run of the design
   review's L6). One transient per band in a .control loop. Each transient starts from a
   latched common mode of the ring
   (S1 = S3 = vdd, S2 = S4 = 0 on both sides; design review D1) at mid window: the ring's
   nodes are held there for the operating point and released at t = 0, every other node
   starts at its DC bias (a bare `uic` would also start the bias and the V-to-I from zero,
   which tests their start-up, not the ring's common mode). Then VCTRL steps through six
   plateaus: hi - 0.1, hi, lo + 0.1, lo, mid -/+ 0.05 (longer settling after the steps
   across the window). Frequency is that of the I tap buffer's OUTP over the last 8 ns of
   each plateau, from its rising and falling edges (1 / mean period).
3. Supply pushing (benches/tune_kvdd.sp): the same circuit at the band and VCTRL of 750 MHz
   (from run 2), held; three transients, at vdd - 50 mV, vdd and vdd + 50 mV (every supply and
   the band bits with it), each from the latched start, frequency over its last 12 ns.
   kvdd_mhz_v = (f(+50 mV) - f(-50 mV)) / 0.1 V; kvdd_ratio_pct = 100 |kvdd| / kvco_750.
   From the run at vdd: iring_ripple_pct, the largest peak-to-peak of the ring's supply
   current within one cycle (between successive rising edges of S1P - S1N) over that window,
   in % of its mean (design review L7); f_750_mhz, the frequency held there.
Prints `name = number` lines: window_lo_v, window_hi_v, f_lo_k_mhz, f_hi_k_mhz,
kvco_bot_k_mhzv, kvco_mid_k_mhzv, kvco_top_k_mhzv, iring_lo_k_ma, iring_hi_k_ma,
latched_osc_k, latched_bands_ok, low_mhz, high_mhz, overlap_pct, and for the loop
design the band that covers 750 MHz: band_750, vctrl_750_v, kvco_750_mhzv, iring_750_ma,
f_750_mhz, kvdd_mhz_v, kvdd_ratio_pct, iring_ripple_pct; wire_ff, the stage wire load used.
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

from alaquad import WaveformError, band_overlap_pct, crossings, periods, read_wrdata  # noqa: E402
from alaquad.tapbuf_start import start_ic  # noqa: E402

BANDS = 8
WINDOW_TOL = 0.10          # pump current within 10 % of nominal (section 9)
DV = 0.1                   # VCTRL step for the Kvco slopes, volts
T_LATCH = 15e-9            # latched start at mid window (the ring's start settles for ~20 ns) ...
T_CHECK = 5e-9             # ... the last 5 ns must show full-swing oscillation
T_MOVE = 1e-9              # VCTRL moves between plateaus in 1 ns
T_SMALL = 4e-9             # settling after a DV step (v2i tau < 1 ns; ~3 ns to 0.3 MHz)
T_BIG = 7e-9               # settling after a step across the window (~5 ns to 1 MHz at ss)
T_MEAS = 8e-9              # measurement at the end of each plateau: two periods or more at 250 MHz
STEPS_PER_CYCLE = 50
# and at most 16 ps a step at tt and ss, 14 ps at ff: above that the step grows past what Newton
# converges within ten iterations on the buffers' edges, and the rejected attempts cost more than
# smaller steps (ring with four buffers, ff band 1, 58.5 ns: 47,856 Newton iterations at 31.5 ps,
# 19,727 at 14 ps; tt band 2: 14,480 at 28.2 ps, 14,195 at 20 ps; model/alaquad_model.py,
# STEP_BOUND, which holds the A/B)
STEP_BOUND = {"tt": 16e-12, "ss": 16e-12, "ff": 14e-12}


def step_bound() -> float:
    corner = os.environ.get("SIGNOFF_CORNER", "")
    process = corner.split("_")[0].lower()
    if process not in STEP_BOUND:
        raise BenchError(f"corner {corner!r}: no step bound for its process (tt, ss or ff)")
    return STEP_BOUND[process]
F_TARGET = 750e6           # the loop's output frequency
DVDD = 0.05                # supply step either side for the pushing figure, volts
T_KVDD = 40e-9             # each pushing run: the latched start settles, then ...
T_KVDD_MEAS = 12e-9        # ... its last 12 ns (nine cycles at 750 MHz) are measured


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
                        r"ic on non-existent node|^error", l, re.I)]
    if bad:
        raise BenchError(f"{deck.name}: {bad[0].strip()} (see {log})")
    return text


# ----------------------------------------------------------------------------- window

WINDOW_DECK = """tune: pump window (UP and DN currents against a held VCTRL)
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vpd pd 0 0
xb pd nb pb vdd 0 bias
vhi hi 0 {{vdd}}
vlo lo 0 0
* pump U: UP on, DN off; pump D: DN on, UP off; both outputs on VC through ammeters
xcu hi lo lo hi vcu nb pb hi hi lo vdd 0 cp
xcd lo hi hi lo vcd nb pb hi hi lo vdd 0 cp
vmu vc vcu 0
vmd vc vcd 0
vc vc 0 {{vdd/2}}
.control
dc vc 0.05 {vstop} 0.005
set wr_singlescale
set wr_vecnames
wrdata window.txt i(vmu) i(vmd)
.endc
.end
"""


def read_dc(path: Path) -> dict[str, np.ndarray]:
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: no data")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or not np.isfinite(data).all():
        raise BenchError(f"{path}: malformed DC data")
    return {n: data[:, i] for i, n in enumerate(names)}


def pump_window(rundir: Path, header: str, netlist: str, vdd: float) -> tuple[float, float, float, float]:
    deck = rundir / "tune_window.sp"
    deck.write_text(WINDOW_DECK.format(header=header, netlist=netlist, vstop=f"{vdd - 0.05:.3f}"))
    run_ngspice(deck, rundir)
    d = read_dc(rundir / "window.txt")
    v = d[list(d)[0]]
    iu = np.abs(d["i(vmu)"])
    idn = np.abs(d["i(vmd)"])
    k0 = int(np.argmin(np.abs(v - vdd / 2)))
    iu0, id0 = iu[k0], idn[k0]
    if not (iu0 > 1e-6 and id0 > 1e-6):
        raise BenchError(f"pump currents at vdd/2 are {iu0:.3g} A (UP), {id0:.3g} A (DN): the pump is off")
    ok = (np.abs(iu / iu0 - 1) <= WINDOW_TOL) & (np.abs(idn / id0 - 1) <= WINDOW_TOL)
    lo = k0
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    hi = k0
    while hi < len(v) - 1 and ok[hi + 1]:
        hi += 1
    if lo == 0 or hi == len(v) - 1:
        raise BenchError("pump window reaches the end of the sweep: widen the sweep")
    return float(v[lo]), float(v[hi]), float(iu0), float(id0)


# ----------------------------------------------------------------------------- bands

BANDS_DECK = """tune: ring tuning per band, latched start, four tap buffers at mid trim
.include {header}
.include {netlist}
.param b0=0 b1=0 b2=0
vdd vdd 0 {{vdd}}
* the ring and the V-to-I on their own supplies (ammeters for the ring current)
vddr vddr 0 {{vdd}}
vddv vddv 0 {{vdd}}
vpd pd 0 0
xb pd nb pb vdd 0 bias
vset settle 0 0
vct vctrl 0 pwl({pwl})
* the bandgap on the V-to-I's supply (its current counts there)
xvr pd vbg vddv 0 vref
xv vctrl settle pd vbg vp vpb nb vddv 0 v2i
vb0 bd0 0 {{b0*vdd}}
vb1 bd1 0 {{b1*vdd}}
vb2 bd2 0 {{b2*vdd}}
xr vp vpb bd0 bd1 bd2 s1p s1n s2p s2n s3p s3n s4p s4n vddr 0 csa_ring
* the top's estimated wire loads (spice/alaquad_pll.spice): ring outputs to their tap buffers
* {cw} fF each (3 in the top), bias and control nets 10 fF, so that the ring is loaded as in the loop
cws1p s1p 0 {cw}f
cws1n s1n 0 {cw}f
cws2p s2p 0 {cw}f
cws2n s2n 0 {cw}f
cws3p s3p 0 {cw}f
cws3n s3n 0 {cw}f
cws4p s4p 0 {cw}f
cws4n s4n 0 {cw}f
cwnb nb 0 10f
cwpb pb 0 10f
cwvp vp 0 10f
cwvpb vpb 0 10f
* tap buffers at mid trim code 10000 (TRIM4 = 1), as in the top: I and Q the full buffer,
* outputs 150 fF (spine); S2 and S4 tapbuf_tap (the chains alone), S2's 10 fF (the divider's
* input gates and wire, top: cw_ck and the divider), S4's the same (its replica)
vt1 t1 0 {{vdd}}
vt0 t0 0 0
xti s1p s1n t0 t0 t0 t0 t1 t0 t0 settle ip in vdd 0 tapbuf
xtq s3p s3n t0 t0 t0 t0 t1 t0 t0 settle qp qn vdd 0 tapbuf
xt2 s2p s2n t0 t0 t0 t0 t1 t0 t0 ck2p ck2n vdd 0 tapbuf_tap
xt4 s4p s4n t0 t0 t0 t0 t1 t0 t0 ck4p ck4n vdd 0 tapbuf_tap
cl1 ip 0 150f
cl2 in 0 150f
cl3 qp 0 150f
cl4 qn 0 150f
cl5 ck2p 0 10f
cl6 ck2n 0 10f
cl7 ck4p 0 10f
cl8 ck4n 0 10f
* latched common mode (D1): the eight halves' loop holding S1, S3 high and S2, S4 low;
* 20 mV of differential imbalance on S1 stands in for device noise, which the transient lacks
* (a perfectly symmetric start would wait on round-off to leave the balanced point)
.ic v(s1p)={{vdd}} v(s1n)={{vdd-0.02}} v(s2p)=0 v(s2n)=0 v(s3p)={{vdd}} v(s3n)={{vdd}} v(s4p)=0 v(s4n)=0
{buffers_ic}
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
{loop}
.endc
.end
"""


# The tap buffers' start (alaquad/tapbuf_start.py) from the ring's latched start on their inputs:
# S1P above S1N; S2, S3 and S4 each with both sides equal. S2's and S4's are tapbuf_tap (the
# chains alone): only their chains' nodes are set.
LATCHED_START = {"xti": True, "xtq": None, "xt2": None, "xt4": None}
TAP_ONLY = ("xt2", "xt4")


def buffers_ic(vdd: float) -> str:
    return start_ic(LATCHED_START, os.environ.get("SIGNOFF_CORNER", "tt"), vdd, taps=TAP_ONLY)


def plateaus(lo: float, hi: float) -> list[tuple[float, float]]:
    """(VCTRL, settling time) in the order run: the top, the bottom, then the middle, so that the
    slow tail of the ring's start (the band-unit loop, ~6 ns) has passed before the middle pair."""
    mid = 0.5 * (lo + hi)
    return [(hi - DV, T_BIG), (hi, T_SMALL), (lo + DV, T_BIG), (lo, T_SMALL),
            (mid - DV / 2, T_BIG), (mid + DV / 2, T_SMALL)]


def vctrl_pwl(lo: float, hi: float) -> tuple[str, dict[float, tuple[float, float]]]:
    """PWL text, and for each plateau voltage its measurement window (start, stop)."""
    mid = 0.5 * (lo + hi)
    pts = [(0.0, mid), (T_LATCH, mid)]
    t = T_LATCH
    windows = {}
    for v, settle in plateaus(lo, hi):
        pts.append((t + T_MOVE, v))
        t += T_MOVE + settle + T_MEAS
        pts.append((t, v))
        windows[v] = (t - T_MEAS, t)
    return " ".join(f"{a * 1e9:.4f}n {b:.5f}" for a, b in pts), windows


def bands_loop(t_stop: float) -> str:
    lines = []
    for k in range(BANDS):
        bits = [(k >> i) & 1 for i in range(3)]
        f_est = (560 + 75 * k) * 1e6            # about the band's top at the fast corner
        tmax = min(1.0 / (STEPS_PER_CYCLE * f_est), step_bound())
        lines += [f"alterparam b0={bits[0]}", f"alterparam b1={bits[1]}", f"alterparam b2={bits[2]}", "reset",
                  f"tran {tmax * 1e12:.2f}p {t_stop * 1e9:.3f}n 0 {tmax * 1e12:.2f}p",
                  f"wrdata band_{k}.txt v(ip) v(s1p) v(s1n) v(vctrl) i(vddr) i(vddv)",
                  "destroy all"]
    return "\n".join(lines)


def cycle_frequency(t, v, level, t0, t1) -> float:
    """1 / mean period over [t0, t1], from rising and falling edges alike (two or more periods)."""
    m = (t >= t0 - 2e-9) & (t <= t1)
    per = []
    for edge in ("rise", "fall"):
        e = crossings(t[m], v[m], level, edge=edge)
        e = e[(e >= t0) & (e <= t1)]
        if e.size >= 2:
            per.append(periods(e))
    p = np.concatenate(per) if per else np.array([])
    if p.size < 2:
        raise WaveformError(f"fewer than two periods between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    return float(1.0 / p.mean())


def window_mean(t, x, t0, t1) -> float:
    m = (t >= t0) & (t <= t1)
    if m.sum() < 3:
        raise WaveformError(f"no samples between {t0:.3g} and {t1:.3g} s")
    return float(np.trapezoid(x[m], t[m]) / (t[m][-1] - t[m][0]))


def latched_ok(d, vdd: float) -> bool:
    """Full-swing oscillation over the last T_CHECK of the latched-start interval."""
    t = d["time"]
    m = (t >= T_LATCH - T_CHECK) & (t <= T_LATCH)
    s = d["v(s1p)"][m] - d["v(s1n)"][m]
    ip = d["v(ip)"][m]
    if s.max() < 0.3 or s.min() > -0.3:          # the ring's differential swing is ~+-1 V when running
        return False
    if ip.max() < 0.9 * vdd or ip.min() > 0.1 * vdd:
        return False
    e = crossings(t[m], ip, vdd / 2, edge="rise")
    return e.size >= 2


def kvdd_loop(band: int, vdd: float) -> str:
    """Three held runs at the 750 MHz point: vdd - DVDD, vdd, vdd + DVDD."""
    bits = [(band >> i) & 1 for i in range(3)]
    tmax = min(1.0 / (STEPS_PER_CYCLE * 1.2 * F_TARGET), step_bound())
    lines = [f"alterparam b0={bits[0]}", f"alterparam b1={bits[1]}", f"alterparam b2={bits[2]}"]
    for tag, dv in (("m", -DVDD), ("0", 0.0), ("p", DVDD)):
        lines += [f"alterparam vdd={vdd + dv:.4f}", "reset",
                  f"tran {tmax * 1e12:.2f}p {T_KVDD * 1e9:.3f}n 0 {tmax * 1e12:.2f}p",
                  f"wrdata kvdd_{tag}.txt v(ip) v(s1p) v(s1n) i(vddr)",
                  "destroy all"]
    return "\n".join(lines)


def ripple_pct(t, s, i, t0, t1) -> float:
    """Largest peak-to-peak of i within one cycle (successive rising zero crossings of s) over
    [t0, t1], in % of the mean of i over those whole cycles."""
    e = crossings(t, s, 0.0, edge="rise")
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 3:
        raise WaveformError(f"fewer than two whole cycles between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    pp = []
    for a, b in zip(e[:-1], e[1:]):
        m = (t >= a) & (t <= b)
        if m.sum() < 10:
            raise WaveformError(f"too few samples in the cycle at {a * 1e9:.2f} ns")
        pp.append(i[m].max() - i[m].min())
    mean = window_mean(t, i, e[0], e[-1])
    if not mean > 0:
        raise WaveformError(f"ring supply current {mean:.3g} A is not positive")
    return float(100.0 * max(pp) / mean)


def supply_pushing(rundir: Path, header: str, netlist: str, vdd: float, band: int, vx: float,
                   cw: str) -> tuple[float, float, float]:
    """f at vdd -/+ DVDD -> kvdd (Hz/V); ripple (%) and f (Hz) at vdd."""
    pwl = f"0n {vx:.5f} 1n {vx:.5f}"
    deck = rundir / "tune_kvdd.sp"
    deck.write_text(BANDS_DECK.format(header=header, netlist=netlist, pwl=pwl, cw=cw,
                                      buffers_ic=buffers_ic(vdd),
                                      loop=kvdd_loop(band, vdd)))
    run_ngspice(deck, rundir)
    t1 = T_KVDD
    t0 = t1 - T_KVDD_MEAS
    f = {}
    rip = f0 = float("nan")
    for tag, dv in (("m", -DVDD), ("0", 0.0), ("p", DVDD)):
        d = read_wrdata(rundir / f"kvdd_{tag}.txt", expect_stop=T_KVDD)
        t = d["time"]
        f[tag] = cycle_frequency(t, d["v(ip)"], (vdd + dv) / 2, t0, t1)
        if tag == "0":
            f0 = f[tag]
            rip = ripple_pct(t, d["v(s1p)"] - d["v(s1n)"], -d["i(vddr)"], t0, t1)
    return (f["p"] - f["m"]) / (2 * DVDD), rip, f0


def main() -> int:
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    rundir = Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    rundir.mkdir(parents=True, exist_ok=True)
    cw = os.environ.get("TUNE_WIRE_FF", "3")
    if not re.fullmatch(r"\d+(\.\d+)?", cw) or not 0 < float(cw) < 100:
        raise BenchError(f"TUNE_WIRE_FF = {cw!r}: expected a number of fF")
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve())

    out: list[tuple[str, float]] = []

    # 1. pump window
    lo, hi, iu0, id0 = pump_window(rundir, header, netlist, vdd)
    out += [("window_lo_v", lo), ("window_hi_v", hi), ("icp_up_ua", iu0 * 1e6), ("icp_dn_ua", id0 * 1e6)]
    if hi - lo < 3 * DV:
        raise BenchError(f"pump window {lo:.3f}..{hi:.3f} V is too narrow for the Kvco plateaus")

    # 2. tuning, one transient per band
    pwl, windows = vctrl_pwl(lo, hi)
    t_stop = max(w[1] for w in windows.values())
    deck = rundir / "tune_bands.sp"
    deck.write_text(BANDS_DECK.format(header=header, netlist=netlist, pwl=pwl, cw=cw, loop=bands_loop(t_stop),
                                      buffers_ic=buffers_ic(vdd)))
    run_ngspice(deck, rundir)

    vs = np.array(sorted(windows))               # lo, lo+DV, mid-DV/2, mid+DV/2, hi-DV, hi
    f = np.zeros((BANDS, vs.size))
    iring = np.zeros((BANDS, vs.size))
    latched = []
    for k in range(BANDS):
        d = read_wrdata(rundir / f"band_{k}.txt", expect_stop=t_stop)
        t = d["time"]
        latched.append(1 if latched_ok(d, vdd) else 0)
        for j, v in enumerate(vs):
            t0, t1 = windows[v]
            f[k, j] = cycle_frequency(t, d["v(ip)"], vdd / 2, t0, t1)
            iring[k, j] = -window_mean(t, d["i(vddr)"], t0, t1)
    # the curve behind the figures, for the tuning-curve plot (docs/plots/plot_tune.py)
    np.savetxt(rundir / "tune_curve.csv", np.column_stack([vs, f.T / 1e6]), delimiter=",",
               header="vctrl_v," + ",".join(f"band{k}_mhz" for k in range(BANDS)), comments="")
    f_lo, f_hi = f[:, 0], f[:, -1]
    kb = (f[:, 1] - f[:, 0]) / (vs[1] - vs[0])
    km = (f[:, 3] - f[:, 2]) / (vs[3] - vs[2])
    kt = (f[:, 5] - f[:, 4]) / (vs[5] - vs[4])
    for k in range(BANDS):
        out += [(f"f_lo_{k}_mhz", f_lo[k] / 1e6), (f"f_hi_{k}_mhz", f_hi[k] / 1e6),
                (f"kvco_bot_{k}_mhzv", kb[k] / 1e6), (f"kvco_mid_{k}_mhzv", km[k] / 1e6),
                (f"kvco_top_{k}_mhzv", kt[k] / 1e6),
                (f"iring_lo_{k}_ma", iring[k, 0] * 1e3), (f"iring_hi_{k}_ma", iring[k, -1] * 1e3),
                (f"latched_osc_{k}", latched[k])]
    out += [("latched_bands_ok", sum(latched)), ("low_mhz", f_lo[0] / 1e6), ("high_mhz", f_hi[-1] / 1e6),
            ("overlap_pct", band_overlap_pct(f_lo, f_hi))]

    # 3. the band that covers 750 MHz (nearest its middle), VCTRL, Kvco and ring current there
    cover = [k for k in range(BANDS) if f_lo[k] <= F_TARGET <= f_hi[k]]
    if cover:
        b = min(cover, key=lambda k: abs(F_TARGET - 0.5 * (f_lo[k] + f_hi[k])))
        fb = f[b]
        if not (np.diff(fb) > 0).all():
            raise BenchError(f"band {b}: frequency is not monotonic in VCTRL: {fb / 1e6}")
        vx = float(np.interp(F_TARGET, fb, vs))
        j = int(np.clip(np.searchsorted(vs, vx) - 1, 0, len(vs) - 2))
        kx = (fb[j + 1] - fb[j]) / (vs[j + 1] - vs[j])
        ix = float(np.interp(vx, vs, iring[b]))
        out += [("band_750", b), ("vctrl_750_v", vx), ("kvco_750_mhzv", kx / 1e6), ("iring_750_ma", ix * 1e3)]
        # 4. supply pushing and the ring's supply-current ripple at that point
        kvdd, rip, f0 = supply_pushing(rundir, header, netlist, vdd, b, vx, cw)
        if abs(f0 / F_TARGET - 1) > 0.03:
            raise BenchError(f"held at band {b}, VCTRL {vx:.3f} V the ring runs at {f0 / 1e6:.1f} MHz, "
                             f"not {F_TARGET / 1e6:.0f} MHz")
        out += [("f_750_mhz", f0 / 1e6), ("kvdd_mhz_v", kvdd / 1e6),
                ("kvdd_ratio_pct", 100 * abs(kvdd) / abs(kx)), ("iring_ripple_pct", rip)]
    else:
        print(f"# no band covers {F_TARGET / 1e6:.0f} MHz at {corner}", flush=True)
    out.append(("wire_ff", float(cw)))

    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError, OSError, ValueError, KeyError) as exc:
        print(f"tune: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
