#!/usr/bin/env python3
"""loop: the closed transistor loop of Alaquad at one corner (a sign-off command bench).

Every analog block is transistors (the deck includes the corner's cell netlist, $SIGNOFF_NETLIST,
the top spice/alaquad_pll.spice and the bench fixture benches/loop_fixture.spice). First the
model is fitted at the corner (model/alaquad_model.py, fit_corner, in model_fit/; it serves the
band choice and the agreement), then three ngspice runs on the whole top:

1. bands (from the fit): each band's frequency at mid-window from the fitted ring curves; the
   band nearest 750 MHz there is the one a search keeps (see band_from_fit).
2. curve: the pump idle (EN low), that band at five control voltages across the window; VCTRL
   for 750 MHz is interpolated.
3. phase: the loop as in 4 but with EN low, VCTRL preset 50 mV above its locked value, short:
   it gives the divided clock's free-running edge times and the reference buffer's delay, so
   that the reference can be placed 2 ns after a feedback edge at the PFD.
4. lock: EN rises 6 ns before that feedback edge, the reference arrives 2 ns after it (phase
   error 2 ns, VCTRL 50 mV high), and the loop runs T_LOCK, until settled.

Checks of the lock run: it must reach its stop time (sim_stop_us), VCTRL must start within
2 mV of the intended value, and the first reference edge's error FB - REF must be the intended
-2 ns within 25 ps (init_phase_err_ps); every reference edge up to half a period before the end
must have its feedback edge.

Figures (specification, section 9): phase_err_ps and phase_pp_ps over the last 20 reference
cycles at the PFD, with phase_mean_ps and, for the 20 cycles before them, phase_mean_prev_ps
and phase_pp_prev_ps (a drift shows as a difference); spur_dbc at the I output and power_mw
over those last 20 whole reference cycles in lock; the settling time into a 5 ps band; the lock
run's steps, ngspice's counts (iterations, rejected steps, load, factor, solve and truncation
time), wall time and core-minutes. agree_pct: the
fitted model at the same corner on the same phase step (fit_corner, phase_step_response), and
the largest difference of the two phase-error responses at each reference edge, as a
percentage of the step. Exits non-zero when a simulation fails, a check fails, or a figure
cannot be measured.

Two-run form (specification, section 8), at the corners in TWO_RUN_CORNERS (ff), where the
whole loop would take over 30 minutes: runs 1 to 3 as above at the locked VCTRL, then
  in lock: 12 reference cycles on transistors alone, VCTRL at its locked value and the
      reference 100 ps after a feedback edge: it must show N = 15 divider clock edges in every
      feedback cycle, a first pump pulse that lowers VCTRL and an error that shrinks; spur_dbc
      and power_mw come from its last 10 whole reference cycles;
  settle: the loop's PFD side as transistors (refbuf, PFD, pump with its bias, filter, window
      detector: the top with the other cells left out) with the model's Verilog-A oscillator
      and XSPICE divider fitted at the corner (model/alaquad_model.py, fit_corner), from the
      same start as the whole loop's; phase_err_ps, phase_pp_ps and agree_pct come from it.
The output says `two_run_form = 1`; the counts and checks of the run in lock print as inlock_*,
the settling run's steps and wall time as settle_*.

    python3 benches/loop.py --ab 25p 40p 25p:trtol=10 ...

(with the SIGNOFF_* variables of a run set) is the A/B of the step bound and options, started
in lock; see step_ab.
"""
import os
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
from alaquad.waveform import read_wrdata  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 15
F_OUT = F_REF * N_DIV
LEVELS = [0.35, 0.60, 0.85, 1.10, 1.35]  # control voltages across the lock window (vwin's 3/18..14/18 of VDD)
HOLD = 12e-9            # each level of the ring runs
FIT_FROM = 6e-9         # measure frequency over the last 6 ns of each level (4 to 5 cycles)
VCTRL_OFFSET = 0.050    # start VCTRL this far above its locked value
PHASE_OFFSET = 2e-9     # the reference arrives this long after the feedback edge
# 1.25 us: the loop settles into 5 ps of its final error by 0.72 us at tt (1.4 us run,
# 2026-12-20), so the last 20 cycles (0.85 to 1.25 us) are settled; about 57,000 steps at tt,
# inside the lock run's budget of 60,000.
T_LOCK = float(os.environ.get("ALAQUAD_LOOP_US", "1.25")) * 1e-6
# At most 25 ps a step (about 50 a 750 MHz cycle). The A/B started in lock (tt, 150 ns): 40 or
# 60 ps cut the accepted steps by 11 % but added 60 % rejected ones and 5 % iterations, so no
# time; 10 ps took 2.15 times the steps and 1.4 times the wall time.
TMAX = 25e-12
LAST = 20               # reference cycles judged at the end of the run
SPUR_CYCLES = LAST      # the judged reference cycles, in lock, give the spur and the power
PHASE_START_TOL = 25e-12   # the first reference edge within 25 ps of the intended error
VCTRL_START_TOL = 2e-3     # VCTRL at t = 0 within 2 mV of the intended start
SETTLE_BAND = 5e-12        # settling printed as the time into a 5 ps band around the final mean
MODEL = ROOT / "model" / "alaquad_model.py"
# Corners where the whole loop would take over 30 minutes: ff (CI run of c1d39c9: lock run
# 83,346 steps and 54 minutes for 1.4 us; 1.25 us would still be about 74,000 steps).
TWO_RUN_CORNERS = {"ff"}

header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
rundir = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])


def fail(msg):
    print(f"loop: {msg}", file=sys.stderr)
    sys.exit(1)


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def deck(name, body, analysis, options="", top=None):
    """A deck with the whole top, its loads and the bench's sources; body sets the run's own."""
    b = bits(N_DIV, 5)
    q = bits(16, 5)   # Q trim at mid code 10000
    src = "\n".join(
        [f"vn{i} n{i} 0 {vdd if b[i] else 0}" for i in range(5)]
        + [f"vq{i} q{i} 0 {vdd if q[i] else 0}" for i in range(5)]
        + ["vqh qh 0 0"])   # half-LSB load off, as before the trim's final check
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


def ngspice(path):
    log = path.with_suffix(".log")
    t0 = time.time()
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", str(path)], cwd=rundir, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    wall = time.time() - t0
    text = log.read_text(errors="replace")
    bad = [m for m in ("Timestep too small", "aborted", "Error on line", "could not find",
                       "unknown subckt", "Fatal error") if m in text]
    if rc != 0 or bad:
        fail(f"ngspice failed on {path.name} (exit {rc}, {', '.join(bad) or 'no message'}); see {log}")
    return text, wall


PUMP_TABLE = read_pump_table(ROOT / "rtl" / "pump_table.svh")


def band_sources(band):
    """The band bits, and the pump setting that the logic's table gives that band."""
    icp = pump_bits(PUMP_TABLE[band])
    return "\n".join([f"vb{i} b{i} 0 {vdd if (band >> i) & 1 else 0}" for i in range(3)]
                     + [f"vicp{i} icp{i} 0 {vdd if icp[i] else 0}" for i in range(3)])


def band_from_fit(params):
    """The band a search keeps: each band's frequency at mid-window (LEVELS' middle) from the
    fitted model's ring runs (fit_corner in model_fit/: the ring with its V-to-I, bias, vref and
    four tap buffers, each band at the bottom, middle and top of the pump's window, through the
    quadratic of model/vco.va); the band nearest 750 MHz there is the one a search keeps.

    This stands in for a sweep of the eight bands on the whole top, which took 452 s of the
    bench's 2,116 at tt: in the CI run of d512a52 (2026-12-21) the fitted curves gave the swept
    frequencies at 0.85 V within 0.5 MHz in the bands near 750 MHz (tt band 2: 796.2 against
    796.4; ss band 3: 740.4 against 742.7; ff bands 0 and 1: 667.7 and 832.0 against 667.4 and
    831.7), so the same bands.
    """
    vmid = LEVELS[len(LEVELS) // 2]
    f_band = np.asarray(params["f_band"], dtype=float)
    levels = [params["vlo"], 0.5 * (params["vlo"] + params["vhi"]), params["vhi"]]
    if f_band.ndim != 2 or f_band.shape[1] != 3 or not np.all(np.isfinite(f_band)):
        fail(f"the fitted model gave no usable band curves ({f_band.shape})")
    f_mid = [float(np.polyval(np.polyfit(levels, f_band[k], 2), vmid)) for k in range(len(f_band))]
    for k, f in enumerate(f_mid):
        print(f"ring_band{k}_mid_mhz = {f / 1e6:.1f}")
    return int(np.argmin([abs(f - F_OUT) for f in f_mid]))


def ring_run(params):
    """The band a search keeps (band_from_fit) and its VCTRL for 750 MHz on the whole top, pump
    idle and VCTRL held: that band at five control voltages across the window, after one
    unmeasured HOLD at the first level in which the ring's start from its initial condition
    settles; VCTRL for 750 MHz is interpolated.
    """
    common = ["ven en 0 0", "vref refsrc 0 0",
              f".ic v(xpll.s1p)={vdd} v(xpll.s1n)=0"]
    band = band_from_fit(params)

    pwl, t0 = [f"0 {LEVELS[0]}"], HOLD
    for lv in LEVELS:
        pwl += [f"{t0:.4g} {lv}", f"{t0 + HOLD - 0.2e-9:.4g} {lv}"]
        t0 += HOLD
    body = "\n".join(common + [f"vforce vctrl 0 pwl({' '.join(pwl)})", band_sources(band)])
    path = deck("curve", body, f"tran 10p {t0:.4g} 0 {TMAX}\nwrdata curve.txt v(xpll.s1p) v(xpll.s1n)")
    ngspice(path)
    w = read_wrdata(rundir / "curve.txt", expect_stop=t0)
    t, v = w["time"], w["v(xpll.s1p)"] - w["v(xpll.s1n)"]
    f = []
    for k, _ in enumerate(LEVELS):
        t1 = (k + 2) * HOLD - 0.2e-9
        sel = (t >= t1 - FIT_FROM) & (t <= t1)
        f.append(frequency(crossings(t[sel], v[sel], 0.0, edge="rise")))
    f = np.array(f)
    for lv, fk in zip(LEVELS, f):
        print(f"ring_band{band}_at_{int(round(lv * 1000))}mv_mhz = {fk / 1e6:.1f}")
    if not (np.all(np.diff(f) > 0) and f[0] <= F_OUT <= f[-1]):
        fail(f"band {band} does not cover 750 MHz monotonically over the window: "
             + ", ".join(f"{x / 1e6:.0f}" for x in f) + " MHz")
    v_lock = float(np.interp(F_OUT, f, LEVELS))
    i = int(np.searchsorted(f, F_OUT))
    kvco = (f[i] - f[i - 1]) / (LEVELS[i] - LEVELS[i - 1])
    print(f"kvco_at_lock_mhz_per_v = {kvco / 1e6:.1f}")
    return band, v_lock


def loop_body(band, v0, t_ref, t_en, ring=True):
    """The reference, EN, band and pump sources and the start; t_en None keeps EN low."""
    ref = f"vref refsrc 0 pulse(0 {vdd} {t_ref:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})"
    en = ("ven en 0 0" if t_en is None
          else f"ven en 0 pwl(0 0 {t_en:.6g} 0 {t_en + 100e-12:.6g} {vdd})")
    ic = f".ic v(vctrl)={v0:.5f} v(xpll.xlpf.nc1)={v0:.5f}"
    if ring:      # a kick that starts the ring in one of its two modes
        ic += f" v(xpll.s1p)={vdd} v(xpll.s1n)=0"
    return "\n".join([ref, en, band_sources(band), ic])


def phase_run(band, v0, name="phase"):
    """A feedback edge's time and the reference buffer's delay, the pump idle (EN low).

    The loop as in the lock run, VCTRL preset to v0: the divided clock's free-running edge
    times, and the delay from REF_IN to REF at the PFD from one reference edge late in the run.
    """
    t_probe = 55e-9
    path = deck(name, loop_body(band, v0, t_probe, None), f"tran 10p 70n 0 {TMAX}\n"
                f"wrdata {name}.txt v(fb) v(ref) v(refin)")
    ngspice(path)
    w = read_wrdata(rundir / f"{name}.txt", expect_stop=70e-9)
    fb = crossings(w["time"], w["v(fb)"], vdd / 2, edge="rise")
    ref = crossings(w["time"], w["v(ref)"], vdd / 2, edge="rise")
    src = crossings(w["time"], w["v(refin)"], vdd / 2, edge="rise")
    if len(ref) < 1 or len(src) < 1:
        fail(f"no reference edge reached the PFD in the {name} run")
    cand = fb[(fb > 25e-9) & (fb < t_probe - 5e-9)]
    if len(cand) < 1:
        fail(f"the divider gave no feedback edge between 25 ns and {t_probe * 1e9:.0f} ns")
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
    t_start = time.time()
    two_run = os.environ.get("SIGNOFF_CORNER", "") in TWO_RUN_CORNERS or "--two-run" in sys.argv
    model = load_model()
    if model is None:
        fail(f"the band choice and the agreement need the fitted model, {MODEL.relative_to(ROOT)}")
    params = fit_model(model)

    band, v_lock = ring_run(params)
    print(f"band = {band}")
    print(f"vctrl_lock_est_v = {v_lock:.4f}")
    if two_run:
        return main_two_run(model, params, band, v_lock, t_start)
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
    print(f"lock_run_wall_s = {wall:.0f}")
    sys.stdout.flush()

    # Agreement with the fitted model on the same phase step (section 9, agreement).
    agreement(model, params, band, v0, -err)
    wall_all = time.time() - t_start
    print(f"bench_wall_s = {wall_all:.0f}")
    print(f"bench_core_min = {wall_all / 60:.1f}")
    return 0


def main_two_run(model, params, band, v_lock, t_start):
    """The two runs that serve in place of the whole loop at a corner where it takes too long."""
    print("two_run_form = 1")
    print("loop: two runs: spur_dbc, power_mw, f_out_mhz from the run in lock on transistors; "
          "phase_* and agree_pct from the settling run (fitted oscillator and divider)",
          file=sys.stderr)
    t_fb, d_refbuf = phase_run(band, v_lock)
    print(f"refbuf_delay_ps = {d_refbuf * 1e12:.1f}")
    # Run 1: ten reference cycles and more on transistors alone, started in lock.
    w, ref = inlock_run(band, v_lock, t_fb, d_refbuf)
    # spur, power: the last ten whole reference cycles of that run
    in_lock_figures(w, ref[-1] - 10 * T_REF, ref[-1])
    sys.stdout.flush()
    # Run 2: the settling run, behavioural oscillator and divider fitted at the corner.
    w, steps, wall, v0 = settle_run(params, band, d_refbuf)
    print(f"settle_vctrl_start_v = {v0:.4f}")
    err, _ = judge_settling(w, v0, T_LOCK)
    print(f"settle_steps = {steps}")
    print(f"settle_wall_s = {wall:.0f}")
    agreement(model, params, band, v0, -err)
    wall_all = time.time() - t_start
    print(f"bench_wall_s = {wall_all:.0f}")
    print(f"bench_core_min = {wall_all / 60:.1f}")
    return 0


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


def fit_model(model):
    """The model's parameters fitted at this corner (its block runs in model_fit/)."""
    run_dir = rundir / "model_fit"
    run_dir.mkdir(exist_ok=True)
    t0 = time.time()
    try:
        # the phase step needs no bias start-up: that run is left out (t_bias_settle is nan)
        params = model.fit_corner(run_dir, with_startup=False)
    except Exception as exc:     # the model's own errors: what needs it cannot be measured
        fail(f"the model failed to fit ({type(exc).__name__}: {exc}); see {run_dir}")
    print(f"model_fit_wall_s = {time.time() - t0:.0f}")
    return params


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
INLOCK_CYCLES = 12      # reference cycles of the transistor run started in lock
INLOCK_OFFSET = 100e-12  # its reference arrives this long after the feedback edge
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


def settle_run(params, band, d_refbuf):
    """The settling run: behavioural oscillator (model/vco.va) and divider (XSPICE) fitted at
    the corner by the model, every other block of the loop's PFD side as transistors.

    Starts as the whole loop does: VCTRL 50 mV above the fitted curve's locked value, the
    reference 2 ns after the divided clock at the PFD, EN rising 0.5 ns after t = 0.
    Returns (waves, steps, wall, start VCTRL).
    """
    sys.path.insert(0, str(ROOT / "model"))
    import run_model
    from alaquad_model import compile_va, with_band
    p = with_band(params, band)
    p["vctrl_offset"] = VCTRL_OFFSET
    p["ref_offset"] = PHASE_OFFSET
    p["t_stop"] = T_LOCK
    v, _ = run_model.deck_params(p)
    compile_va(rundir)
    (rundir / "core_top.spice").write_text(core_top())
    t_fb = v["t_ref0"] - PHASE_OFFSET + 25e-12    # FB at the PFD: the divider's event + half an edge
    t_ref = t_fb + PHASE_OFFSET - d_refbuf - 50e-12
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
                f"save v(ref) v(fb) v(vctrl) v(ckv)\n"
                f"tran 10p {T_LOCK:.6g} 0 {TMAX}\n"
                "let steps = length(time)\n"
                "echo \"steps = $&steps\"\n"
                "wrdata settle.txt v(ref) v(fb) v(vctrl)")
    path = deck("settle", body, analysis, "rshunt=1e12", top=rundir / "core_top.spice")
    log, wall = ngspice(path)
    steps = [line.split("=")[1].strip() for line in log.splitlines() if line.startswith("steps =")]
    if not steps:
        fail("the settling run printed no step count")
    return read_wrdata(rundir / "settle.txt", expect_stop=T_LOCK), steps[-1], wall, v["v_init"]


def inlock_run(band, v_lock, t_fb, d_refbuf):
    """Ten reference cycles and more on transistors alone, started in lock: VCTRL at its
    locked value, the reference INLOCK_OFFSET after a feedback edge, the pump on.

    Checks the count (N ring edges at the divider's clock per reference cycle) and the
    correction's sign (the first pump pulse moves VCTRL against the error, and the error
    shrinks); returns the waves for the spur and the power."""
    t_ref = t_fb + INLOCK_OFFSET - d_refbuf - 50e-12
    t_stop = t_fb + INLOCK_CYCLES * T_REF + 1e-9
    analysis = ("save v(ref) v(fb) v(clki) v(vctrl) v(xpll.ck) vdd#branch\n"
                f"tran 10p {t_stop:.9g} 0 {TMAX}\n"
                "let steps = length(time)\n"
                "echo \"steps = $&steps\"\n"
                "rusage all\n"
                "wrdata inlock.txt v(ref) v(fb) v(clki) v(vctrl) v(xpll.ck) i(vdd)")
    path = deck("inlock", loop_body(band, v_lock, t_ref, t_fb - 6e-9), analysis)
    log, wall = ngspice(path)
    acct = rusage(log)
    w = read_wrdata(rundir / "inlock.txt", expect_stop=t_stop)
    t = w["time"]
    ref = crossings(t, w["v(ref)"], vdd / 2, edge="rise")
    fb = crossings(t, w["v(fb)"], vdd / 2, edge="rise")
    ck = crossings(t, w["v(xpll.ck)"], vdd / 2, edge="rise")
    err = edge_phase_errors(ref, fb, T_REF, t[-1])
    fbk = fb[(fb > ref[0] - T_REF / 2) & (fb < t[-1])]
    counts = [int(np.count_nonzero((ck > a) & (ck <= b))) for a, b in zip(fbk[:-1], fbk[1:])]
    print(f"inlock_cycles = {len(counts)}")
    print(f"inlock_count_min = {min(counts)}")
    print(f"inlock_count_max = {max(counts)}")
    if len(counts) < 10 or min(counts) != N_DIV or max(counts) != N_DIV:
        fail(f"the run in lock gave {counts} divider clock edges a feedback cycle, not {N_DIV} "
             "in each of ten or more")
    dv = (np.interp(ref[0] + 1e-9, t, w["v(vctrl)"]) - np.interp(ref[0] - 1e-9, t, w["v(vctrl)"]))
    print(f"inlock_init_phase_err_ps = {err[0] * 1e12:.1f}")
    print(f"inlock_vctrl_step_mv = {dv * 1e3:.3f}")
    print(f"inlock_last_phase_err_ps = {err[-1] * 1e12:.1f}")
    if abs(err[0] + INLOCK_OFFSET) > PHASE_START_TOL:
        fail(f"the run in lock starts with FB - REF = {err[0] * 1e12:.1f} ps, not "
             f"{-INLOCK_OFFSET * 1e12:.0f} ps")
    if not (dv < -0.2e-3 and abs(err[-1]) < abs(err[0])):
        fail("the correction in lock has the wrong sign: the feedback led, so the first pump "
             f"pulse must lower VCTRL (it moved {dv * 1e3:.2f} mV) and the error must shrink "
             f"({err[0] * 1e12:.1f} ps to {err[-1] * 1e12:.1f} ps)")
    for key, name in RUSAGE.items():
        print(f"inlock_{name} = {acct[key]:.6g}")
    print(f"inlock_ms_per_step = {1e3 * wall / acct['Accepted timepoints']:.2f}")
    print(f"inlock_wall_s = {wall:.0f}")
    return w, ref[:len(err)]


AB_CYCLES = 5           # reference cycles of an A/B run, after its first reference edge


def step_ab(variants):
    """A/B of the step bound (or of other ngspice options), started in lock.

    variants: ["25p", "50p", "25p:trtol=10", ...], each a step bound with optional options. The
    loop starts in lock: VCTRL at its estimated locked value, the reference's first edge on a
    feedback edge, the pump on; each variant runs AB_CYCLES reference cycles from the same
    deck. Prints each variant's steps, wall time and ngspice counts, and the largest difference
    of its FB (at the PFD) and CLK_I rising edge times from the first variant's.
    """
    model = load_model()
    if model is None:
        fail(f"the band choice needs the fitted model, {MODEL.relative_to(ROOT)}")
    band, v_lock = ring_run(fit_model(model))
    t_fb, d_refbuf = phase_run(band, v_lock, "ab_phase")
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
                    opts.replace(",", " "))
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
        print(f"{name}_wall_s = {wall:.1f}")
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
