"""Run the Alaquad behavioural loop (model/pll_model.sp) and print its figures.

    python3 model/run_model.py [--params FILE.json] [--set KEY=VALUE ...]
                               [--icp A] [--r OHM] [--c1 F] [--c2 F] [--n N] [--band K]
                               [--vctrl-offset V] [--ref-offset S] [--cp-sign +1|-1]
                               [--t-stop S] [--run-dir DIR]

Parameters come from a JSON file (default model/plan.json, the plan's first
values; the block benches' fitted values go in a copy of it) and the options
above override them. It compiles model/vco.va to build/model/vco.osdi when that
is missing or older, writes the deck with its .param lines set into a run
folder of its own (default build/model/run), runs `ngspice -b` there, reads
the REF and FB edges at the PFD, and prints, as `name = number`:

    phase_err_ps   largest |FB - REF| rising-edge difference over the last 20 reference cycles
    phase_pp_ps    peak-to-peak of that difference over the same cycles
    vctrl_final_v  mean VCTRL over the same cycles
    lock_us        time from which |FB - REF| stays within 100 ps (inf: never)
    ugb_mhz, pm_deg  from the loop's parameters (model/loop_gain.py)

and leaves in the run folder, besides the waveforms, phase_error.txt: the
error at every reference edge, for the comparison with the transistor loop's
response to the same step.

The start: VCTRL at its locked value (where the band's curve gives N * fREF)
plus vctrl_offset, and the reference's first edge ref_offset after the divided
clock's first edge (positive: the reference lags, the divided clock leads).

Exit status: 0 when the loop locks (every one of the last 20 reference edges
paired, |error| < 100 ps), 2 when it ran but did not lock, 1 when the
simulation or its measurement failed.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import numpy as np  # noqa: E402

import alaquad  # noqa: E402
import loop_gain  # noqa: E402

DECK = HERE / "pll_model.sp"
VA = HERE / "vco.va"
BUILD = ROOT / "build" / "model"
OSDI = BUILD / "vco.osdi"
WAVES = "pll_model.txt"
LOCK_WINDOW = 100e-12      # section 9: lock when the phase error stays within 100 ps
LAST_CYCLES = 20           # section 9: figures over the last 20 reference cycles
NGSPICE_TIMEOUT = 900      # s; the run itself is bounded by its steps, this only guards a hang

OPTIONS = {                # command-line option -> parameter of plan.json
    "r": "r", "c1": "c1", "c2": "c2", "n": "n", "band": "band",
    "vctrl_offset": "vctrl_offset", "ref_offset": "ref_offset", "cp_sign": "cp_sign",
    "t_stop": "t_stop",
}


class ModelError(RuntimeError):
    """The model could not be built, run or measured."""


def compile_vco(force=False):
    """build/model/vco.osdi from model/vco.va, when missing or older than the source."""
    BUILD.mkdir(parents=True, exist_ok=True)
    if force or not OSDI.exists() or OSDI.stat().st_mtime < VA.stat().st_mtime:
        res = subprocess.run(["openvaf", str(VA), "-o", str(OSDI)], capture_output=True, text=True)
        if res.returncode != 0 or not OSDI.exists():
            raise ModelError(f"openvaf failed on {VA}:\n{res.stdout}{res.stderr}")
    return OSDI


def deck_params(p):
    """The deck's .param values for parameters p: the start point and derived counts included."""
    n = int(p["n"])
    band = int(p["band"])
    vdd = 1.8
    v_lock = loop_gain.lock_vctrl(p)
    v_init = v_lock + p["vctrl_offset"]
    f_init = float(loop_gain.band_freq(p, band, v_init))
    t_vco = 1 / f_init
    phi0 = 0.0
    t_edge1 = ((1.5 * math.pi - phi0) % (2 * math.pi)) / (2 * math.pi) * t_vco  # first rising CLK edge
    hcycles = n // 2
    # the first FB edge on VCO edge m, late enough that the reference's first edge is after 1 ns;
    # d_fdiv's count at t = 0 is then n + 1 - m, and the output starts low while it exceeds hcycles
    m = max(2, 1 + math.ceil((1e-9 - p["ref_offset"] - p["t_div"] - t_edge1) / t_vco))
    icount = n + 1 - m
    if icount <= hcycles:
        raise ModelError(f"ref_offset {p['ref_offset']:g} s is too early for the divider's start "
                         f"(first FB edge would need VCO edge {m} > {n - hcycles})")
    t_fb1 = t_edge1 + (m - 1) * t_vco + p["t_div"]
    t_ref0 = t_fb1 + p["ref_offset"]
    out = {
        "vdd": vdd, "fref": p["fref"], "ndiv": n, "icount": icount, "hcycles": hcycles,
        "bandv0": vdd * (band & 1), "bandv1": vdd * (band >> 1 & 1), "bandv2": vdd * (band >> 2 & 1),
        "vlo": p["vlo"], "vhi": p["vhi"],
        "icp_up": p["icp_up"], "icp_dn": p["icp_dn"], "cp_sign": p["cp_sign"],
        "cp_dn_zero": p["cp_dn_zero"], "cp_dn_knee": p["cp_dn_knee"],
        "cp_up_knee": p["cp_up_knee"], "cp_up_zero": p["cp_up_zero"],
        "r_lpf": p["r"], "c1_lpf": p["c1"], "c2_lpf": p["c2"],
        "t_clk_q": p["t_clk_q"], "t_reset": p["t_reset"], "t_div": p["t_div"],
        "nstep": p["nstep"], "v_init": v_init, "phi0": phi0, "t_ref0": t_ref0, "t_stop": p["t_stop"],
    }
    for k, (f_lo, f_mid, f_hi) in enumerate(p["f_band"]):
        out[f"flo{k}"], out[f"fmid{k}"], out[f"fhi{k}"] = f_lo, f_mid, f_hi
    return out, v_lock


def write_deck(values, path):
    """The deck with each `.param NAME = ...` line set; every value must find its line."""
    text = DECK.read_text()
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {re.escape(name)} = .*$", re.MULTILINE)
        text, count = pattern.subn(f".param {name} = {value:.12g}", text)
        if count != 1:
            raise ModelError(f"{DECK.name}: {count} lines '.param {name} = ...', expected 1")
    path.write_text(text)


def run_ngspice(run_dir):
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir))
    log = run_dir / "ngspice.log"
    with open(log, "w") as fh:
        try:
            res = subprocess.run(["ngspice", "-b", "pll_model.sp"], cwd=run_dir, env=env,
                                 stdout=fh, stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ModelError(f"ngspice ran past {NGSPICE_TIMEOUT} s; see {log}") from None
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix|no such|cannot", ln, re.I)]
    if res.returncode != 0 or bad:
        raise ModelError(f"ngspice failed (exit {res.returncode}) in {run_dir}:\n" + "\n".join(bad[:10]))


def measure(run_dir, p):
    """Figures of the run: phase error and spread over the last 20 cycles, VCTRL, lock time."""
    vdd = 1.8
    period = 1 / p["fref"]
    w = alaquad.read_wrdata(run_dir / WAVES, expect_stop=p["t_stop"])
    t = w["time"]
    ref = alaquad.crossings(t, w["v(refm)"], vdd / 2, edge="rise")
    fb = alaquad.crossings(t, w["v(fbm)"], vdd / 2, edge="rise")
    # reference edges whose feedback edge, within half a period, falls inside the run
    ref = ref[ref <= t[-1] - period / 2]
    if ref.size < LAST_CYCLES + 1:
        raise ModelError(f"{ref.size} reference edges; the run is too short for {LAST_CYCLES} cycles")
    if fb.size < 2:
        raise ModelError(f"{fb.size} divided-clock edges: the divider or the oscillator is dead")

    # error at each reference edge; an edge with no feedback edge within half a period counts as
    # half a period off
    err = np.empty(ref.size)
    for k, r in enumerate(ref):
        try:
            err[k] = alaquad.phase_error([r], fb, period)[0]
        except alaquad.WaveformError:
            err[k] = period / 2
    last = err[-LAST_CYCLES:]
    phase_err = abs(alaquad.worst_abs(last))
    phase_pp = alaquad.peak_to_peak(last)
    outside = np.flatnonzero(np.abs(err) > LOCK_WINDOW)
    if outside.size == 0:
        lock_t = ref[0]
    elif outside[-1] == err.size - 1:
        lock_t = math.inf
    else:
        lock_t = ref[outside[-1] + 1]
    vctrl = alaquad.time_average(t, w["v(vctrl)"], ref[-LAST_CYCLES], ref[-1])
    locked = bool(np.all(np.abs(last) < LOCK_WINDOW)) and math.isfinite(lock_t)
    np.savetxt(run_dir / "phase_error.txt", np.column_stack([ref, err]), fmt="%.12e",
               header="reference edge (s), FB - REF at the PFD (s); half a period where unpaired")
    return {
        "phase_err_ps": phase_err * 1e12,
        "phase_pp_ps": phase_pp * 1e12,
        "vctrl_final_v": vctrl,
        "lock_us": lock_t * 1e6,
    }, locked


def run(p, run_dir):
    """Build, run and measure the model for parameters p; returns (figures, locked)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    osdi = compile_vco()
    shutil.copy(osdi, run_dir / "vco.osdi")
    values, v_lock = deck_params(p)
    write_deck(values, run_dir / "pll_model.sp")
    run_ngspice(run_dir)
    figures, locked = measure(run_dir, p)
    ugb, pm, icp, kvco, _ = loop_gain.ugb_pm(p)
    figures.update({"vlock_v": v_lock, "kvco_mhz_per_v": kvco / 1e6,
                    "ugb_mhz": ugb / 1e6, "pm_deg": pm})
    return figures, locked


def parse_args(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", default=str(loop_gain.PLAN), help="JSON file of parameters")
    ap.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                    help="override a parameter of the JSON file; the value is JSON")
    ap.add_argument("--icp", type=float, help="pump current, up and down alike (A)")
    ap.add_argument("--r", type=float, help="filter resistor (ohm)")
    ap.add_argument("--c1", type=float, help="filter series capacitor (F)")
    ap.add_argument("--c2", type=float, help="filter shunt capacitor (F)")
    ap.add_argument("--n", type=int, help="division ratio (12..16)")
    ap.add_argument("--band", type=int, help="oscillator band (0..7)")
    ap.add_argument("--vctrl-offset", type=float, help="VCTRL at t = 0 minus its locked value (V)")
    ap.add_argument("--ref-offset", type=float, help="reference's first edge after FB's (s)")
    ap.add_argument("--cp-sign", type=float, choices=(1.0, -1.0), help="pump sign; -1 reverses the loop")
    ap.add_argument("--t-stop", type=float, help="length of the run (s)")
    ap.add_argument("--run-dir", default=str(BUILD / "run"), help="run folder (emptied first)")
    return ap.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        p = loop_gain.load_params(args.params, args.set)
        for opt, key in OPTIONS.items():
            value = getattr(args, opt)
            if value is not None:
                p[key] = value
        if args.icp is not None:
            p["icp_up"] = p["icp_dn"] = args.icp
        loop_gain.check_params(p)
        figures, locked = run(p, args.run_dir)
    except (ModelError, alaquad.WaveformError, ValueError, KeyError, OSError) as err:
        print(f"run_model: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"locked = {int(locked)}")
    return 0 if locked else 2


if __name__ == "__main__":
    sys.exit(main())
