#!/usr/bin/env python3
"""loop: the closed transistor loop of Alaquad at one corner (a sign-off command bench).

Every analog block is transistors (the deck includes the corner's cell netlist, $SIGNOFF_NETLIST,
the top spice/alaquad_pll.spice and the bench fixture benches/loop_fixture.spice). First the
loop's model is fitted at the corner (model/alaquad_model.py, fit_near_lock, in model_fit/): the
pump, filter, window detector and timing, the band that the logic's search keeps (a successive
approximation on the ring bench at the search's level, 8/17 of VDD) and that band's curve near
its lock point (three points 0.1 V apart on the ring bench, which runs within 0.01 MHz of the
whole top). Then, on the whole top:

1. phase: EN low, VCTRL preset to its start, short: the divided clock's free-running edge times
   and the reference buffer's delay, so that the reference can be placed after a feedback edge
   at the PFD; it also checks that the ring's operating point has the polarity the tap buffers'
   start assumes (RING_START).
2. lock: EN rises 6 ns before that feedback edge, the reference arrives 2 ns after it (phase
   error 2 ns, VCTRL 50 mV above the fitted curve's lock point), and the loop runs T_LOCK,
   until settled.

Checks of the lock run: it must reach its stop time (sim_stop_us), VCTRL must start within
2 mV of the intended value, and the first reference edge's error FB - REF must be the intended
-2 ns within 25 ps (init_phase_err_ps); every reference edge up to half a period before the end
must have its feedback edge.

Figures (specification, section 9): phase_err_ps and phase_pp_ps over the last 20 reference
cycles at the PFD, with phase_mean_ps and, for the 20 cycles before them, phase_mean_prev_ps
and phase_pp_prev_ps (a drift shows as a difference); spur_dbc at the I output and power_mw
over those last 20 whole reference cycles in lock; the settling time into a 5 ps band; each
run's steps, ngspice's counts (iterations, rejected steps, load, factor, solve and truncation
time), wall and CPU time, and the bench's core-minutes. agree_pct: the fitted model at the same
corner on the same phase step (phase_step_response), and the largest difference of the two
phase-error responses at each reference edge, as a percentage of the step. Exits non-zero when a
simulation fails, a check fails, or a figure cannot be measured.

Two-run form (specification, section 8), at the corners in TWO_RUN_CORNERS (ss and ff), where
the whole loop would take over its time (the whole loop at ss took 19 minutes, at ff 54), and
with --two-run:
  settle: the loop's PFD side as transistors (refbuf, PFD, pump with its bias, filter, window
      detector: the top with the other cells left out) with the model's Verilog-A oscillator
      and XSPICE divider fitted at the corner, from the whole loop's start, for T_SETTLE_RUN;
      phase_err_ps, phase_pp_ps and agree_pct come from it;
  in lock: ten reference cycles on transistors alone, started from the settling run's settled
      state (design review C7): VCTRL and the filter's C1 node as they were 1 ns before its last
      judged reference edge, and the reference placed at the error FB - REF of that edge, after
      a phase run at that VCTRL. It must show N = 15 divider clock edges in every feedback
      cycle, its first INLOCK_FIRST errors within the lock row (100 ps), and a correction of the
      right sign: the pump's net charge at each reference edge, read from the filter's charge
      (C1 and C2 of the fit), grows with FB - REF (inlock_charge_slope, in seconds of pulse per
      second of error, near 1). spur_dbc and power_mw come from its ten whole reference cycles.
The output says `two_run_form = 1`; the counts and checks of the run in lock print as inlock_*,
the settling run's steps and times as settle_*.

    python3 benches/loop.py --ab 16p 25p 16p:trtol=10 ...

(with the SIGNOFF_* variables of a run set) is the A/B of the step bound and options, started
in lock; see step_ab.
"""
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from alaquad import WaveformError  # noqa: E402
from alaquad.edges import crossings  # noqa: E402
from alaquad.measure import frequency, peak_to_peak, power, spur_dbc, worst_abs  # noqa: E402
from alaquad.loopresp import agree_pct, edge_phase_errors  # noqa: E402
from alaquad.pumptable import pump_bits, read_pump_table  # noqa: E402
from alaquad.tapbuf_start import start_ic  # noqa: E402
from alaquad.waveform import read_wrdata  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 15
F_OUT = F_REF * N_DIV
VCTRL_OFFSET = 0.050    # start VCTRL this far above the fitted curve's lock point
PHASE_OFFSET = 2e-9     # the reference arrives this long after the feedback edge
# The whole loop's run (tt): 1.4 us. After its fast settling the error creeps to its static value
# (first-cut buffers: from 2 to 16 ps between 0.56 and 0.92 us, a51f39b's circuits; this
# release's buffers: from +1.5 to -20.5 ps between 0.62 and 1.08 us, band 1, 2026-12-21), and
# a 1.25 us run left that creep in its last 20 cycles: a 10.8 ps spread against 10 (2.2 ps at
# 1.4 us).
T_LOCK = float(os.environ.get("ALAQUAD_LOOP_US", "1.4")) * 1e-6
# The two-run form's settling run: at ff it settled into 5 ps by 0.80 us of 1.25 us (0.04 us
# before its last 20 cycles, 2026-12-21); it is a small circuit, so it runs longer.
T_SETTLE_RUN = 1.5e-6
# The step bound of every run: model/alaquad_model.py's step_bound of the corner (16 ps at tt and
# ss, 14 ps at ff; its A/B there), which the fit's ring runs take too, so that the fitted curve
# near lock carries the whole top's trapezoidal error. Set in main.
TMAX = None
# Options of the whole top: rshunt lets gmin stepping find its operating point (at tt 6 s against
# 38 s of failed gmin steps and source stepping without it; 10 Gohm leaks 60 pA at VCTRL).
TOP_OPTIONS = "rshunt=1e10"
FB_AFTER = 20e-9        # the feedback edge the reference is placed on: the first after 20 ns, when
                        # the ring's start has settled within 0.05 % (tt: 753.51 / 753.43 MHz in
                        # the 6 ns windows from 18 and 24 ns, 753.42 from 30 ns; 2026-12-21)
T_PROBE = 5e-9          # the phase run's reference edge that gives the buffer's delay
LAST = 20               # reference cycles judged at the end of the run
SPUR_CYCLES = LAST      # the judged reference cycles, in lock, give the spur and the power
PHASE_START_TOL = 25e-12   # the first reference edge within 25 ps of the intended error
VCTRL_START_TOL = 2e-3     # VCTRL at t = 0 within 2 mV of the intended start
SETTLE_BAND = 5e-12        # settling printed as the time into a 5 ps band around the final mean
LOCK_ROW = 100e-12         # the lock row's limit on |FB - REF|
MODEL = ROOT / "model" / "alaquad_model.py"
# Corners where the whole loop takes too long: ss (1,142 s in the CI run of d2cf052, past the
# 15 minutes a run may take) and ff (CI run of c1d39c9: lock run 83,346 steps and 54 minutes).
TWO_RUN_CORNERS = {"ss", "ff"}
# The ring's start as the decks set it: S1P at VDD and S1N at 0 for the operating point, where each
# CSA half inverts, so that S2 sits low, S3 high and S4 low; the tap buffers start from that
# (alaquad/tapbuf_start.py), and the phase run checks the polarity. S2's and S4's buffers are
# tapbuf_tap (the chains alone, no sensor or corrector): start_ic sets only their chains' nodes.
RING_START = {"xpll.xtbi": True, "xpll.xtbq": True, "xpll.xtb2": False, "xpll.xtb4": False}
TAP_ONLY = ("xpll.xtb2", "xpll.xtb4")
RING_NODES = {"xpll.xtbi": "s1", "xpll.xtbq": "s3", "xpll.xtb2": "s2", "xpll.xtb4": "s4"}
# The divider's clock starts at the rail that S2's start gives it (CK low, CKB high): the divider
# has no operating point with its clock near mid-rail, where an AC-coupled buffer rests at DC. At
# ss, with the first-cut buffers started by start_ic, gmin and source stepping both failed and
# ngspice's transient operating point ran past 16 minutes; with CK and CKB held, dynamic gmin
# stepping converged in 7.6 s (2026-12-21).
CLOCK_START = "v(xpll.ck)=0 v(xpll.ckb)={vdd}"

header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
rundir = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
corner = os.environ.get("SIGNOFF_CORNER", "")


def fail(msg):
    print(f"loop: {msg}", file=sys.stderr)
    sys.exit(1)


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def deck(name, body, analysis, options=TOP_OPTIONS, top=None):
    """A deck with the whole top, its loads and the bench's sources; body sets the run's own."""
    b = bits(N_DIV, 5)
    q = bits(16, 5)   # both trim banks at mid code 10000 (the logic's k = 0)
    src = "\n".join(
        [f"vn{i} n{i} 0 {vdd if b[i] else 0}" for i in range(5)]
        + [f"vq{i} q{i} 0 {vdd if q[i] else 0}" for i in range(5)]
        + [f"vi{i} i{i} 0 {vdd if q[i] else 0}" for i in range(5)]
        + ["vqh qh 0 0"])   # half-unit load off, as before the trim's final check
    text = f"""* alaquad loop bench: {name}
.include {header}
.include {netlist}
.include {top or ROOT / 'spice' / 'alaquad_pll.spice'}
.option method=trap klu gmin=1e-11 {options}
vdd vdd 0 {vdd}
.include {ROOT}/benches/loop_fixture.spice
{src}
{body}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{analysis}
.endc
.end
"""
    path = rundir / f"{name}.sp"
    path.write_text(text)
    return path


def child_cpu():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def ngspice(path):
    """Runs one deck; returns its log, wall seconds and CPU seconds."""
    log = path.with_suffix(".log")
    t0, c0 = time.time(), child_cpu()
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", str(path)], cwd=rundir, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    wall, cpu = time.time() - t0, child_cpu() - c0
    text = log.read_text(errors="replace")
    bad = [m for m in ("Timestep too small", "aborted", "Error on line", "could not find",
                       "unknown subckt", "Fatal error", "IC on non-existent node") if m in text]
    if rc != 0 or bad:
        fail(f"ngspice failed on {path.name} (exit {rc}, {', '.join(bad) or 'no message'}); see {log}")
    print(f"{path.stem}_wall_s = {wall:.0f}")
    print(f"{path.stem}_cpu_s = {cpu:.0f}")
    return text, wall


PUMP_TABLE = read_pump_table(ROOT / "rtl" / "pump_table.svh")


def band_sources(band):
    """The band bits, and the pump setting that the logic's table gives that band."""
    icp = pump_bits(PUMP_TABLE[band])
    return "\n".join([f"vb{i} b{i} 0 {vdd if (band >> i) & 1 else 0}" for i in range(3)]
                     + [f"vicp{i} icp{i} 0 {vdd if icp[i] else 0}" for i in range(3)])


def loop_body(band, v0, t_ref, t_en, ring=True, v1=None):
    """The reference, EN, band and pump sources and the start (VCTRL at v0, the filter's C1 node
    at v1, v0 unless given); t_en None keeps EN low."""
    ref = f"vref refsrc 0 pulse(0 {vdd} {t_ref:.9g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})"
    en = ("ven en 0 0" if t_en is None
          else f"ven en 0 pwl(0 0 {t_en:.9g} 0 {t_en + 100e-12:.9g} {vdd})")
    ic = f".ic v(vctrl)={v0:.6f} v(xpll.xlpf.nc1)={v0 if v1 is None else v1:.6f}"
    lines = [ref, en, band_sources(band)]
    if ring:      # a kick that starts the ring in one of its two modes, and the buffers from it
        ic += f" v(xpll.s1p)={vdd} v(xpll.s1n)=0 " + CLOCK_START.format(vdd=vdd)
        lines.append(start_ic(RING_START, corner, vdd, taps=TAP_ONLY))
    return "\n".join(lines + [ic])


def phase_run(band, v0, v1=None, name="phase"):
    """A feedback edge's time and the reference buffer's delay, the pump idle (EN low).

    The loop as in the lock run, VCTRL (and C1) preset: the divided clock's first free-running
    edge after FB_AFTER, and the delay from REF_IN to REF at the PFD from a reference edge at
    T_PROBE. Fails when the ring's operating point does not have RING_START's polarity."""
    t_stop = FB_AFTER + T_REF + 1e-9
    nodes = " ".join(f"v(xpll.{n}p) v(xpll.{n}n)" for n in sorted(set(RING_NODES.values())))
    path = deck(name, loop_body(band, v0, T_PROBE - 50e-12, None, v1=v1),
                f"tran 10p {t_stop:.6g} 0 {TMAX}\nwrdata {name}.txt v(fb) v(ref) v(refin) {nodes}")
    ngspice(path)
    w = read_wrdata(rundir / f"{name}.txt", expect_stop=t_stop)
    for inst, up in RING_START.items():
        n = RING_NODES[inst]
        d = w[f"v(xpll.{n}p)"][0] - w[f"v(xpll.{n}n)"][0]
        if (d > 0) != up or abs(d) < 0.1:
            fail(f"the ring's operating point has {n.upper()}P - {n.upper()}N = {d:.3f} V at t = 0: "
                 f"{inst}'s start assumes it {'high' if up else 'low'}")
    fb = crossings(w["time"], w["v(fb)"], vdd / 2, edge="rise")
    ref = crossings(w["time"], w["v(ref)"], vdd / 2, edge="rise")
    src = crossings(w["time"], w["v(refin)"], vdd / 2, edge="rise")
    if len(ref) < 1 or len(src) < 1:
        fail(f"no reference edge reached the PFD in the {name} run")
    cand = fb[(fb > FB_AFTER) & (fb < t_stop - 0.5e-9)]
    if len(cand) < 1:
        fail(f"the divider gave no feedback edge between {FB_AFTER * 1e9:.0f} and "
             f"{(t_stop - 0.5e-9) * 1e9:.1f} ns")
    return cand[0], ref[0] - src[0]


def judge_settling(w, v0, stop):
    """The settling figures of a closed-loop run's waves (REF and FB at the PFD, VCTRL).

    The run must reach `stop`, VCTRL start within VCTRL_START_TOL of v0, and the first
    reference edge's error FB - REF be -PHASE_OFFSET within PHASE_START_TOL. Prints the figures
    of the last LAST reference cycles and of the LAST before them, and the settling time;
    returns (FB - REF at every paired reference edge, those reference edges)."""
    t = w["time"]
    print(f"sim_stop_us = {t[-1] * 1e6:.4f}")
    if t[-1] < stop * (1 - 1e-6):
        fail(f"the run stopped at {t[-1] * 1e6:.4f} us, before its end at {stop * 1e6:.4f} us")
    if abs(w["v(vctrl)"][0] - v0) > VCTRL_START_TOL:
        fail(f"VCTRL starts at {w['v(vctrl)'][0]:.4f} V, not at the intended {v0:.4f} V")
    ref = crossings(t, w["v(ref)"], vdd / 2, edge="rise")
    fb = crossings(t, w["v(fb)"], vdd / 2, edge="rise")
    # FB - REF at every reference edge from the first; edges whose partner may lie past the
    # end are dropped, and a reference edge with no feedback edge near it fails.
    err = edge_phase_errors(ref, fb, T_REF, t[-1])
    if len(err) < 2 * LAST + 5:
        fail(f"only {len(err)} reference edges with their feedback edge; {2 * LAST + 5} are needed")
    print(f"init_phase_err_ps = {err[0] * 1e12:.1f}")
    if abs(err[0] + PHASE_OFFSET) > PHASE_START_TOL:
        fail(f"the first reference edge's error is {err[0] * 1e12:.1f} ps, not the intended "
             f"{-PHASE_OFFSET * 1e12:.0f} ps (FB - REF) within {PHASE_START_TOL * 1e12:.0f} ps")
    last = err[-LAST:]
    prev = err[-2 * LAST:-LAST]
    print(f"phase_err_ps = {abs(worst_abs(last)) * 1e12:.2f}")
    print(f"phase_pp_ps = {peak_to_peak(last) * 1e12:.3f}")
    print(f"phase_mean_ps = {np.mean(last) * 1e12:.2f}")
    print(f"phase_mean_prev_ps = {np.mean(prev) * 1e12:.2f}")
    print(f"phase_pp_prev_ps = {peak_to_peak(prev) * 1e12:.3f}")
    settle = settling_edge(err)
    if settle < len(err):
        print(f"settle_within_{int(SETTLE_BAND * 1e12)}ps_us = {(ref[settle] - ref[0]) * 1e6:.3f}")
        print(f"settle_margin_us = {(ref[len(err) - LAST] - ref[settle]) * 1e6:.3f}")
    else:         # the last edge is still outside the band: no settling time to print
        print(f"# not within {SETTLE_BAND * 1e12:.0f} ps of the final mean at the run's last edge")
    return err, ref[:len(err)]


def in_lock_figures(w, t_begin, t_end):
    """Spur at the I output, frequency, power and VCTRL over whole reference cycles in lock."""
    t = w["time"]
    sel = (t >= t_begin) & (t <= t_end)
    f_i = frequency(crossings(t[sel], w["v(clki)"][sel], vdd / 2, edge="rise"))
    print(f"f_out_mhz = {f_i / 1e6:.4f}")
    print(f"spur_dbc = {spur_dbc(t, w['v(clki)'], F_REF, F_OUT, t_start=t_begin, t_stop=t_end):.1f}")
    p = power(t, -w["i(vdd)"], vdd, t_start=t_begin, t_stop=t_end)
    print(f"power_mw = {p * 1e3:.3f}")
    print(f"vctrl_final_v = {w['v(vctrl)'][sel].mean():.4f}")


def main():
    rundir.mkdir(parents=True, exist_ok=True)
    t_start, c_start = time.time(), child_cpu()
    two_run = corner in TWO_RUN_CORNERS or "--two-run" in sys.argv
    model = load_model()
    if model is None:
        fail(f"the band choice and the agreement need the fitted model, {MODEL.relative_to(ROOT)}")
    set_step_bound(model)
    params = fit_model(model)
    band, v_lock = params["band"], lock_point(model, params)
    print(f"band = {band}")
    print(f"vctrl_lock_est_v = {v_lock:.4f}")
    if two_run:
        main_two_run(model, params, band, v_lock)
    else:
        main_whole(model, params, band, v_lock)
    wall_all = time.time() - t_start
    print(f"bench_wall_s = {wall_all:.0f}")
    print(f"bench_cpu_s = {child_cpu() - c_start:.0f}")
    print(f"bench_core_min = {wall_all / 60:.1f}")
    return 0


def main_whole(model, params, band, v_lock):
    """The whole loop on transistors, from VCTRL_OFFSET above the lock point and PHASE_OFFSET."""
    v0 = v_lock + VCTRL_OFFSET
    print(f"vctrl_start_v = {v0:.4f}")
    t_fb, d_refbuf = phase_run(band, v0)
    t_ref = t_fb + PHASE_OFFSET - d_refbuf - 50e-12   # source crosses vdd/2 50 ps after its start
    t_en = t_fb - 6e-9
    print(f"refbuf_delay_ps = {d_refbuf * 1e12:.1f}")

    # The closed loop, every block as transistors.
    analysis = (f"save v(ref) v(fb) v(clki) v(vctrl) vdd#branch\n"
                f"tran 10p {T_LOCK:.6g} 0 {TMAX}\n"
                "let steps = length(time)\n"
                "echo \"steps = $&steps\"\n"
                "rusage all\n"
                "wrdata lock.txt v(ref) v(fb) v(clki) v(vctrl) i(vdd)")
    path = deck("lock", loop_body(band, v0, t_ref, t_en), analysis)
    log, wall = ngspice(path)
    steps = [line.split("=")[1].strip() for line in log.splitlines() if line.startswith("steps =")]
    if not steps:
        fail("the lock run printed no step count")
    acct = rusage(log)
    w = read_wrdata(rundir / "lock.txt")
    err, ref = judge_settling(w, v0, T_LOCK)
    # The last 20 reference cycles (the judged ones, in lock): spur, frequency and power.
    in_lock_figures(w, ref[-1] - SPUR_CYCLES * T_REF, ref[-1])
    print(f"sim_steps = {steps[-1]}")
    for key, name in RUSAGE.items():
        print(f"lock_{name} = {acct[key]:.6g}")
    print(f"lock_ms_per_step = {1e3 * wall / float(steps[-1]):.2f}")
    sys.stdout.flush()

    # Agreement with the fitted model on the same phase step (section 9, agreement).
    agreement(model, params, band, v0, -err)


def main_two_run(model, params, band, v_lock):
    """The two runs that serve in place of the whole loop at a corner where it takes too long."""
    print("two_run_form = 1")
    print("loop: two runs: spur_dbc, power_mw, f_out_mhz from the run in lock on transistors; "
          "phase_* and agree_pct from the settling run (fitted oscillator and divider)",
          file=sys.stderr)
    # Run 1: the settling run, behavioural oscillator and divider fitted at the corner.
    w, steps, v0 = settle_run(params, band)
    print(f"settle_vctrl_start_v = {v0:.4f}")
    err, ref = judge_settling(w, v0, T_SETTLE_RUN)
    print(f"settle_steps = {steps}")
    agreement(model, params, band, v0, -err)
    sys.stdout.flush()
    # Run 2: ten reference cycles on transistors alone, from the settling run's settled state.
    v_end, v1_end, err_end = settled_state(w, err, ref)
    t_fb, d_refbuf = phase_run(band, v_end, v1_end)
    print(f"refbuf_delay_ps = {d_refbuf * 1e12:.1f}")
    w, ref = inlock_run(params, band, v_end, v1_end, err_end, t_fb, d_refbuf)
    in_lock_figures(w, ref[0], ref[0] + INLOCK_CYCLES * T_REF)


def settling_edge(err):
    """The first reference edge from which |FB - REF| stays within SETTLE_BAND of its final mean."""
    final = np.mean(err[-LAST:])
    out = np.flatnonzero(np.abs(err - final) > SETTLE_BAND)
    return 0 if out.size == 0 else int(out[-1]) + 1


def load_model():
    """model/alaquad_model.py as a module, or None while it is not in the tree."""
    if not MODEL.exists():
        return None
    import importlib.util
    sys.path.insert(0, str(MODEL.parent))
    spec = importlib.util.spec_from_file_location("alaquad_model", MODEL)
    model = importlib.util.module_from_spec(spec)
    sys.modules["alaquad_model"] = model
    spec.loader.exec_module(model)
    return model


def set_step_bound(model):
    global TMAX
    try:
        TMAX = model.step_bound(corner)
    except Exception as exc:
        fail(str(exc))
    print(f"step_bound_ps = {TMAX * 1e12:g}")


def fit_model(model):
    """The loop's model fitted at this corner (fit_near_lock, its block runs in model_fit/)."""
    run_dir = rundir / "model_fit"
    run_dir.mkdir(exist_ok=True)
    t0 = time.time()
    try:
        params = model.fit_near_lock(run_dir)
    except Exception as exc:     # the model's own errors: what needs it cannot be measured
        fail(f"the model failed to fit ({type(exc).__name__}: {exc}); see {run_dir}")
    print(f"model_fit_wall_s = {time.time() - t0:.0f}")
    print(f"model_fit_cpu_s = {sum(params['run_cpu'].values()):.0f}")
    for k, f in params["near_lock"]["search_f_mid"].items():
        print(f"ring_band{k}_search_mhz = {f / 1e6:.2f}")
    print(f"ring_search_level_v = {params['near_lock']['search_vmid']:.4f}")
    b = params["band"]
    for v, f in zip((params["vlo"], 0.5 * (params["vlo"] + params["vhi"]), params["vhi"]), params["f_band"][b]):
        print(f"ring_band{b}_at_{int(round(v * 1000))}mv_mhz = {f / 1e6:.3f}")
    print(f"model_refbuf_delay_ps = {params['t_refbuf'] * 1e12:.1f}")
    return params


def lock_point(model, params):
    """VCTRL where the fitted curve of the kept band gives N * fREF, and its Kvco there."""
    try:
        v = model.loop_gain.lock_vctrl(params)
        kvco = model.loop_gain.band_kvco(params, params["band"], v)
    except ValueError as exc:
        fail(f"the fitted curve has no lock point: {exc}")
    print(f"kvco_at_lock_mhz_per_v = {kvco / 1e6:.1f}")
    return v


def agreement(model, params, band, v0, loop_resp):
    """loop.agree_pct: the fitted model on the same phase step as the loop.

    loop_resp is REF - FB at every paired reference edge of the loop, edge 0 the first. A model
    that fails to run fails the bench.
    """
    t0 = time.time()
    try:
        resp = np.asarray(model.phase_step_response(params, band, v0, PHASE_OFFSET,
                                                    len(loop_resp), rundir / "model_step"),
                          dtype=float)
    except Exception as exc:
        fail(f"the model failed to run ({type(exc).__name__}: {exc}); see {rundir / 'model_step'}")
    if resp.ndim != 1 or resp.size < len(loop_resp):
        fail(f"the model gave {resp.size} reference edges, fewer than the loop's {len(loop_resp)}")
    resp = resp[:len(loop_resp)]    # the model may run past the loop's last paired edge
    lag_file = rundir / "model_step" / "osc_lag.txt"
    if lag_file.exists():
        print(f"model_osc_lag_pct = {float(lag_file.read_text()) * 100:.4f}")
    pct = agree_pct(loop_resp, resp, PHASE_OFFSET)
    k = int(np.argmax(np.abs(loop_resp - resp)))
    np.savetxt(rundir / "agreement.txt", np.column_stack([loop_resp, resp]),
               header="REF - FB (s) at each reference edge: loop, model")
    print(f"agree_pct = {pct:.1f}")
    print(f"agree_worst_edge = {k}")
    print(f"model_step_wall_s = {time.time() - t0:.0f}")


RUSAGE = {"Transient iterations": "iterations", "Accepted timepoints": "accepted_steps",
          "Rejected timepoints": "rejected_steps", "Transient analysis time": "analysis_s",
          "Transient load time": "load_s", "Transient factor time": "factor_s",
          "Transient solve time": "solve_s", "Transient trunc time": "trunc_s"}


def rusage(log):
    """ngspice's `rusage all` counts of the run: iterations, steps, and where its time went."""
    found = {}
    for line in log.splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() in RUSAGE:
            found[key.strip()] = float(value.split()[0])
    missing = [k for k in RUSAGE if k not in found]
    if missing:
        fail(f"the run printed no {', '.join(missing)} (rusage)")
    return found


# ----------------------------------------------------------------------------- two runs
# Specification, section 8: where the whole loop would take over 30 minutes a corner, two runs
# serve in its place: the settling run with the behavioural oscillator and divider fitted at
# that corner, and ten reference cycles on transistors alone, started in lock.
INLOCK_CYCLES = 10      # reference cycles of the transistor run started in lock
INLOCK_FIRST = 3        # its first reference edges, each within the lock row
INLOCK_MIN_SPREAD = 2e-12   # the correction's sign is judged on errors spread at least this much
CORE_CELLS = {"bias", "refbuf", "pfd", "cp", "lpf", "vwin"}   # transistors in the settling run


def core_top():
    """The top with only the PFD side as transistors: the subcircuit alaquad_pll of
    spice/alaquad_pll.spice with the instances of CORE_CELLS and the wire loads on their nets;
    the oscillator, its V-to-I, the tap buffers, the divider and the quadrature blocks are left
    out (the settling run drives FB and reads VCTRL at the ports)."""
    text = (ROOT / "spice" / "alaquad_pll.spice").read_text()
    text = text.replace("\n+", " ")
    lines = [ln.split(" $")[0].rstrip() for ln in text.splitlines()]   # inline comments off
    head = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt alaquad_pll"))
    tail = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    ports = lines[head].split()[2:]
    kept, nets, dropped = [], set(), []
    for ln in lines[head + 1:tail]:
        tok = ln.split()
        if tok and tok[0].lower().startswith("x"):
            if tok[-1].lower() in CORE_CELLS:
                kept.append(ln)
                nets.update(t.upper() for t in tok[1:-1])
            else:
                dropped.append(tok[0])
    if {ln.split()[-1].lower() for ln in kept} != CORE_CELLS:
        fail("the top lacks one of the settling run's transistor cells: "
             + ", ".join(sorted(CORE_CELLS)))
    for ln in lines[head + 1:tail]:
        tok = ln.split()
        if tok and tok[0].lower().startswith("c") and all(t.upper() in nets for t in tok[1:3]):
            kept.append(ln)
    return "\n".join([f"* the top's PFD side alone (benches/loop.py, core_top); left out: {' '.join(dropped)}",
                       lines[head], *kept, ".ends alaquad_pll", ""])


def settle_run(params, band):
    """The settling run: behavioural oscillator (model/vco.va) and divider (XSPICE) fitted at
    the corner by the model, every other block of the loop's PFD side as transistors.

    Starts as the whole loop does: VCTRL 50 mV above the fitted curve's locked value, the
    reference 2 ns after the divided clock at the PFD (placed with the fit's reference-buffer
    delay), EN rising 0.5 ns after t = 0. Returns (waves, steps, start VCTRL).
    """
    sys.path.insert(0, str(ROOT / "model"))
    import run_model
    from alaquad_model import compile_va, with_band, with_lag
    p = with_band(params, band)
    p["vctrl_offset"] = VCTRL_OFFSET
    p["ref_offset"] = PHASE_OFFSET
    p["t_stop"] = T_SETTLE_RUN
    v, v_lock = run_model.deck_params(p)
    # the oscillator's trapezoidal lag at this run's step, divided out of its curve (with_lag)
    lag = model_lag(p, band, v_lock)
    v = with_lag(v, p, lag)
    compile_va(rundir)
    (rundir / "core_top.spice").write_text(core_top())
    t_fb = v["t_ref0"] - PHASE_OFFSET + 25e-12    # FB at the PFD: the divider's event + half an edge
    t_ref = t_fb + PHASE_OFFSET - params["t_refbuf"] - 50e-12
    f = " ".join(f"flo{k}={v[f'flo{k}']:.6g} fmid{k}={v[f'fmid{k}']:.6g} fhi{k}={v[f'fhi{k}']:.6g}"
                 for k in range(8))
    body = f"""* behavioural oscillator and divider, fitted at this corner (model/alaquad_model.py)
nvco vctrl b0 b1 b2 vco_i vco_q ckv 0 vco_fit
.model vco_fit vco vdd={vdd} vlo={v['vlo']} vhi={v['vhi']} phi0={v['phi0']} nstep={v['nstep']}
+ {f}
.model adc_th adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
ackd [ckv] [ckd] adc_th
adiv ckd fbd div_n
.model div_n d_fdiv(div_factor={v['ndiv']} high_cycles={v['hcycles']} i_count={v['icount']}
+ rise_delay={v['t_div']} fall_delay={v['t_div']} freq_in_load=0)
afb [fbd] [fb] dac_fb
.model dac_fb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=0
+ t_rise=50p t_fall=50p)
rvco_i vco_i 0 1meg
rvco_q vco_q 0 1meg
{loop_body(band, v['v_init'], t_ref, 0.5e-9, ring=False)}
"""
    analysis = (f"pre_osdi {rundir / 'vco.osdi'}\n"
                f"save v(ref) v(fb) v(vctrl) v(xpll.xlpf.nc1) v(ckv)\n"
                f"tran 10p {T_SETTLE_RUN:.6g} 0 {TMAX}\n"
                "let steps = length(time)\n"
                "echo \"steps = $&steps\"\n"
                "wrdata settle.txt v(ref) v(fb) v(vctrl) v(xpll.xlpf.nc1)")
    path = deck("settle", body, analysis, "rshunt=1e12", top=rundir / "core_top.spice")
    log, _ = ngspice(path)
    steps = [line.split("=")[1].strip() for line in log.splitlines() if line.startswith("steps =")]
    if not steps:
        fail("the settling run printed no step count")
    return read_wrdata(rundir / "settle.txt", expect_stop=T_SETTLE_RUN), steps[-1], v["v_init"]


def model_lag(p, band, v_lock):
    """The behavioural oscillator's lag at the settling run's step bound (alaquad_model)."""
    from alaquad_model import oscillator_lag
    try:
        lag = oscillator_lag(p, band, v_lock, rundir / "settle_lag", TMAX)
    except Exception as exc:
        fail(f"the oscillator's lag could not be measured ({type(exc).__name__}: {exc})")
    print(f"settle_osc_lag_pct = {lag * 100:.4f}")
    return lag


def settled_state(w, err, ref):
    """The settling run's settled state (design review C7): VCTRL and the filter's C1 node 1 ns
    before its last paired reference edge, and the error FB - REF at that edge."""
    t = w["time"]
    t_s = ref[len(err) - 1] - 1e-9
    v, v1 = (float(np.interp(t_s, t, w[n])) for n in ("v(vctrl)", "v(xpll.xlpf.nc1)"))
    print(f"settle_end_vctrl_v = {v:.5f}")
    print(f"settle_end_c1_v = {v1:.5f}")
    print(f"settle_end_phase_err_ps = {err[-1] * 1e12:.2f}")
    return v, v1, float(err[-1])


def charge_slope(width, err):
    """Least-squares slope of the pump's net pulse width at each reference edge (s) against that
    edge's error FB - REF (s), with its standard error and the correlation: a loop that corrects
    with the right sign gives a slope near +1 (UP for as long as FB lags)."""
    e = np.asarray(err, float)
    x = np.asarray(width, float)
    if e.size != x.size or e.size < 3:
        raise WaveformError(f"charge_slope: {x.size} widths and {e.size} errors; three or more of each")
    de = e - e.mean()
    if not np.ptp(e) > 0:
        raise WaveformError("charge_slope: the errors do not vary")
    slope = float(np.sum(de * (x - x.mean())) / np.sum(de * de))
    resid = x - x.mean() - slope * de
    se = float(np.sqrt(np.sum(resid ** 2) / max(e.size - 2, 1) / np.sum(de * de)))
    r = float(np.corrcoef(e, x)[0, 1]) if np.ptp(x) > 0 else 0.0
    return slope, se, r


def inlock_run(params, band, v_end, v1_end, err_end, t_fb, d_refbuf):
    """Ten reference cycles on transistors alone, from the settling run's settled state: VCTRL
    and C1 as it left them, EN rising 6 ns before the feedback edge at t_fb (from the phase run
    at that state), the reference placed so that FB - REF at the PFD starts at err_end.

    Checks the count (N ring edges at the divider's clock per reference cycle), the start (the
    first error within PHASE_START_TOL of err_end and the first INLOCK_FIRST within the lock
    row) and the correction's sign (charge_slope: the net pump charge at each reference edge,
    from the filter's charge C1 v(C1) + C2 v(VCTRL) 1 ns before it and before the next, over the
    fitted pump current, against that edge's error); returns the waves and the paired
    reference edges for the spur and the power."""
    t_ref = t_fb - err_end - d_refbuf - 50e-12
    t_stop = t_fb + INLOCK_CYCLES * T_REF + 1e-9
    analysis = ("save v(ref) v(fb) v(clki) v(vctrl) v(xpll.xlpf.nc1) v(xpll.ck) vdd#branch\n"
                f"tran 10p {t_stop:.9g} 0 {TMAX}\n"
                "let steps = length(time)\n"
                "echo \"steps = $&steps\"\n"
                "rusage all\n"
                "wrdata inlock.txt v(ref) v(fb) v(clki) v(vctrl) v(xpll.xlpf.nc1) v(xpll.ck) i(vdd)")
    path = deck("inlock", loop_body(band, v_end, t_ref, t_fb - 6e-9, v1=v1_end), analysis)
    log, wall = ngspice(path)
    acct = rusage(log)
    w = read_wrdata(rundir / "inlock.txt", expect_stop=t_stop)
    t = w["time"]
    ref = crossings(t, w["v(ref)"], vdd / 2, edge="rise")
    fb = crossings(t, w["v(fb)"], vdd / 2, edge="rise")
    ck = crossings(t, w["v(xpll.ck)"], vdd / 2, edge="rise")
    err = edge_phase_errors(ref, fb, T_REF, t[-1])
    ref = ref[:len(err)]
    fbk = fb[(fb > ref[0] - T_REF / 2) & (fb < t[-1])]
    counts = [int(np.count_nonzero((ck > a) & (ck <= b))) for a, b in zip(fbk[:-1], fbk[1:])]
    print(f"inlock_cycles = {len(counts)}")
    print(f"inlock_count_min = {min(counts) if counts else 0}")
    print(f"inlock_count_max = {max(counts) if counts else 0}")
    if len(counts) < INLOCK_CYCLES or min(counts) != N_DIV or max(counts) != N_DIV:
        fail(f"the run in lock gave {counts} divider clock edges a feedback cycle, not {N_DIV} "
             f"in each of {INLOCK_CYCLES} or more")
    if len(err) < INLOCK_CYCLES:
        fail(f"the run in lock paired {len(err)} reference edges, fewer than {INLOCK_CYCLES}")
    ck_i = crossings(t, w["v(clki)"], vdd / 2, edge="rise")
    first = ck_i[(ck_i >= ref[0]) & (ck_i <= ref[1])]
    print(f"inlock_init_phase_err_ps = {err[0] * 1e12:.1f}")
    print(f"inlock_first_cycle_mhz = {frequency(first) / 1e6:.3f}")
    print(f"inlock_first_err_ps = {np.max(np.abs(err[:INLOCK_FIRST])) * 1e12:.1f}")
    print(f"inlock_phase_err_ps = {np.max(np.abs(err)) * 1e12:.1f}")
    print(f"inlock_phase_pp_ps = {np.ptp(err) * 1e12:.2f}")
    print(f"inlock_last_phase_err_ps = {err[-1] * 1e12:.1f}")
    if abs(err[0] - err_end) > PHASE_START_TOL:
        fail(f"the run in lock starts with FB - REF = {err[0] * 1e12:.1f} ps, not the settling "
             f"run's {err_end * 1e12:.1f} ps within {PHASE_START_TOL * 1e12:.0f} ps")
    if np.max(np.abs(err[:INLOCK_FIRST])) > LOCK_ROW:
        fail(f"the run in lock is not in lock: its first {INLOCK_FIRST} errors FB - REF are "
             + ", ".join(f"{e * 1e12:.1f}" for e in err[:INLOCK_FIRST])
             + f" ps, against the lock row's {LOCK_ROW * 1e12:.0f} ps")
    # the correction's sign: the pump's net charge at each paired reference edge
    c1, c2 = params["c1"], params["c2"]
    icp = 0.5 * (params["icp_up"] + params["icp_dn"])
    q = lambda ts: c1 * np.interp(ts, t, w["v(xpll.xlpf.nc1)"]) + c2 * np.interp(ts, t, w["v(vctrl)"])
    width = (q(ref + T_REF - 1e-9) - q(ref - 1e-9)) / icp
    print("inlock_pulse_width_ps = " + " ".join(f"{x * 1e12:.2f}" for x in width))
    print("inlock_errors_ps = " + " ".join(f"{e * 1e12:.2f}" for e in err))
    if np.ptp(err) < INLOCK_MIN_SPREAD:
        fail(f"the run in lock held FB - REF within {np.ptp(err) * 1e12:.2f} ps: too little error "
             f"to show the correction's sign (at least {INLOCK_MIN_SPREAD * 1e12:.0f} ps)")
    slope, se, r = charge_slope(width, err)
    print(f"inlock_charge_slope = {slope:.3f}")
    print(f"inlock_charge_slope_se = {se:.3f}")
    print(f"inlock_charge_r = {r:.3f}")
    if not (slope > 3 * se and slope > 0.25):
        fail(f"the correction in lock has not the right sign: the pump's net pulse width grows "
             f"by {slope:.3f} +/- {se:.3f} s a second of FB - REF (a corrective loop gives about +1)")
    for key, name in RUSAGE.items():
        print(f"inlock_{name} = {acct[key]:.6g}")
    print(f"inlock_ms_per_step = {1e3 * wall / acct['Accepted timepoints']:.2f}")
    return w, ref


AB_CYCLES = 5           # reference cycles of an A/B run, after its first reference edge


def step_ab(variants):
    """A/B of the step bound (or of other ngspice options), started in lock.

    variants: ["16p", "25p", "16p:trtol=10", ...], each a step bound with optional options. The
    loop starts in lock: VCTRL at the fitted curve's lock point, the reference's first edge on a
    feedback edge, the pump on; each variant runs AB_CYCLES reference cycles from the same
    deck. Prints each variant's steps, wall time and ngspice counts, and the largest difference
    of its FB (at the PFD) and CLK_I rising edge times from the first variant's.
    """
    model = load_model()
    if model is None:
        fail(f"the band choice needs the fitted model, {MODEL.relative_to(ROOT)}")
    set_step_bound(model)
    params = fit_model(model)
    band, v_lock = params["band"], lock_point(model, params)
    t_fb, d_refbuf = phase_run(band, v_lock, name="ab_phase")
    t_ref = t_fb - d_refbuf - 50e-12
    t_stop = t_fb + AB_CYCLES * T_REF + 1e-9
    edges = []
    for k, var in enumerate(variants):
        tmax_s, _, opts = var.partition(":")
        tmax = float(tmax_s.lower().rstrip("ps").rstrip("p")) * 1e-12
        name = f"ab{k}"
        analysis = (f"save v(ref) v(fb) v(clki) v(vctrl)\n"
                    f"tran 10p {t_stop:.9g} 0 {tmax:.6g}\n"
                    "let steps = length(time)\n"
                    "echo \"steps = $&steps\"\n"
                    "rusage all\n"
                    f"wrdata {name}.txt v(ref) v(fb) v(clki) v(vctrl)")
        path = deck(name, loop_body(band, v_lock, t_ref, t_fb - 6e-9), analysis,
                    TOP_OPTIONS + " " + opts.replace(",", " "))
        log, wall = ngspice(path)
        acct = rusage(log)
        w = read_wrdata(rundir / f"{name}.txt", expect_stop=t_stop)
        t = w["time"]
        fb = crossings(t, w["v(fb)"], vdd / 2, edge="rise")
        ck = crossings(t, w["v(clki)"], vdd / 2, edge="rise")
        ref = crossings(t, w["v(ref)"], vdd / 2, edge="rise")
        err = edge_phase_errors(ref, fb, T_REF, t[-1])
        edges.append((fb[fb > t_fb - 1e-9], ck[ck > t_fb - 1e-9]))
        print(f"loop: {name} is {var}", file=sys.stderr)
        print(f"{name}_tmax_ps = {tmax * 1e12:g}")
        for key, nm in RUSAGE.items():
            print(f"{name}_{nm} = {acct[key]:.6g}")
        print(f"{name}_ms_per_step = {1e3 * wall / acct['Accepted timepoints']:.2f}")
        print(f"{name}_phase_err_ps = " + " ".join(f"{e * 1e12:.2f}" for e in err))
        print(f"{name}_vctrl_end_v = {w['v(vctrl)'][-1]:.5f}")
        print(f"{name}_ring_mhz = {frequency(edges[k][1]) / 1e6:.4f}")
        if k:
            (fb0, ck0), (fb1, ck1) = edges[0], edges[k]
            n = min(fb0.size, fb1.size)
            # each FB edge against variant 0's, and each CLK_I edge against its nearest
            print(f"{name}_fb_diff_ps = " + " ".join(f"{d * 1e12:.2f}" for d in fb1[:n] - fb0[:n]))
            j = np.clip(np.searchsorted(ck0, ck1), 1, ck0.size - 1)
            near = np.where(np.abs(ck0[j] - ck1) < np.abs(ck0[j - 1] - ck1), ck0[j], ck0[j - 1])
            d = ck1 - near
            print(f"{name}_clki_diff_first_ps = {d[0] * 1e12:.3f}")
            print(f"{name}_clki_diff_max_ps = {np.max(np.abs(d)) * 1e12:.3f}")
            f0, f1 = frequency(ck0), frequency(ck1)
            print(f"{name}_ring_ppm = {(f1 / f0 - 1) * 1e6:.0f}")
        sys.stdout.flush()
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2 and sys.argv[1] == "--ab":
            sys.exit(step_ab(sys.argv[2:]))
        sys.exit(main())
    except WaveformError as exc:
        fail(f"a waveform could not be measured: {exc}")
