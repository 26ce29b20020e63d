#!/usr/bin/env python3
"""loop: the closed transistor loop of Alaquad at one corner (a sign-off command bench).

Every analog block is transistors (the deck includes the corner's cell netlist, $SIGNOFF_NETLIST,
the top spice/alaquad_pll.spice and the bench fixture benches/loop_fixture.spice). Four ngspice
runs, all on the whole top:

1. bands: the pump idle (EN low), VCTRL held at mid-window, the band bits stepped 0..7 in one
   transient; the band whose frequency there is nearest 750 MHz is the one a search keeps.
2. curve: that band at five control voltages across the window; VCTRL for 750 MHz is
   interpolated.
3. phase: the loop as in 4 but with EN low, VCTRL preset 50 mV above its locked value, short:
   it gives the divided clock's free-running edge times and the reference buffer's delay, so
   that the reference can be placed 2 ns after a feedback edge at the PFD.
4. lock: EN rises 6 ns before that feedback edge, the reference arrives 2 ns after it (phase
   error 2 ns, VCTRL 50 mV high), and the loop runs 1.4 us, until settled.

Figures (specification, section 9): phase_err_ps and phase_pp_ps over the last 20 reference
cycles at the PFD, spur_dbc at the I output and power_mw over whole reference cycles in lock,
plus the run's simulated time, step count and wall time. Exits non-zero when a simulation fails
or a figure cannot be measured.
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
from alaquad.measure import frequency, peak_to_peak, phase_error, power, spur_dbc, worst_abs  # noqa: E402
from alaquad.pumptable import pump_bits, read_pump_table  # noqa: E402
from alaquad.waveform import read_wrdata  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 15
F_OUT = F_REF * N_DIV
LEVELS = [0.45, 0.65, 0.85, 1.05, 1.25]  # control voltages across the pump's window
HOLD = 12e-9            # each level of the ring runs
FIT_FROM = 6e-9         # measure frequency over the last 6 ns of each level (4 to 5 cycles)
VCTRL_OFFSET = 0.050    # start VCTRL this far above its locked value
PHASE_OFFSET = 2e-9     # the reference arrives this long after the feedback edge
T_LOCK = float(os.environ.get("ALAQUAD_LOOP_US", "1.4")) * 1e-6
TMAX = 25e-12           # at most 25 ps a step: about 50 steps a 750 MHz cycle
LAST = 20               # reference cycles judged at the end of the run
SPUR_CYCLES = 40        # whole reference cycles for the spur and the power

header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
rundir = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])


def fail(msg):
    print(f"loop: {msg}", file=sys.stderr)
    sys.exit(1)


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def deck(name, body, analysis):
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
.include {ROOT}/spice/alaquad_pll.spice
.option method=trap klu gmin=1e-11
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


def ring_run():
    """The band a search keeps and its VCTRL for 750 MHz, pump idle and VCTRL held.

    Run A: VCTRL at mid-window, the band stepped 0..7 in one transient; the band whose
    frequency there is nearest 750 MHz is the one a band search keeps. Run B: that band at
    five control voltages across the window; VCTRL for 750 MHz is interpolated.
    """
    vmid = LEVELS[len(LEVELS) // 2]
    common = ["ven en 0 0", "vref refsrc 0 0",
              f".ic v(xpll.s1p)={vdd} v(xpll.s1n)=0"]
    # run A: band k from k*HOLD to (k+1)*HOLD, 100 ps edges on the band bits
    srcs = []
    for i in range(3):
        pts = []
        for k in range(8):
            level = vdd if (k >> i) & 1 else 0
            t_on = k * HOLD + (0.1e-9 if k else 0)
            pts += [f"{t_on:.4g} {level}", f"{(k + 1) * HOLD:.4g} {level}"]
        srcs.append(f"vb{i} b{i} 0 pwl({' '.join(pts)})")
    body = "\n".join(common + [f"vforce vctrl 0 {vmid}"] + srcs)
    path = deck("bands", body, f"tran 10p {8 * HOLD:.4g} 0 {TMAX}\nwrdata bands.txt v(clki)")
    ngspice(path)
    w = read_wrdata(rundir / "bands.txt")
    t, v = w["time"], w["v(clki)"]
    f_mid = []
    for k in range(8):
        t1 = (k + 1) * HOLD
        sel = (t >= t1 - FIT_FROM) & (t <= t1)
        f_mid.append(frequency(crossings(t[sel], v[sel], vdd / 2, edge="rise")))
    for k, f in enumerate(f_mid):
        print(f"ring_band{k}_mid_mhz = {f / 1e6:.1f}")
    band = int(np.argmin([abs(f - F_OUT) for f in f_mid]))

    # run B: the chosen band over the window
    pwl, t0 = [], 0.0
    for lv in LEVELS:
        pwl += [f"{t0:.4g} {lv}", f"{t0 + HOLD - 0.2e-9:.4g} {lv}"]
        t0 += HOLD
    body = "\n".join(common + [f"vforce vctrl 0 pwl({' '.join(pwl)})", band_sources(band)])
    path = deck("curve", body, f"tran 10p {t0:.4g} 0 {TMAX}\nwrdata curve.txt v(clki)")
    ngspice(path)
    w = read_wrdata(rundir / "curve.txt")
    t, v = w["time"], w["v(clki)"]
    f = []
    for k, _ in enumerate(LEVELS):
        t1 = (k + 1) * HOLD - 0.2e-9
        sel = (t >= t1 - FIT_FROM) & (t <= t1)
        f.append(frequency(crossings(t[sel], v[sel], vdd / 2, edge="rise")))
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


def loop_body(band, v0, t_ref, t_en):
    ref = f"vref refsrc 0 pulse(0 {vdd} {t_ref:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})"
    en = f"ven en 0 pwl(0 0 {t_en:.6g} 0 {t_en + 100e-12:.6g} {vdd})"
    ic = f".ic v(vctrl)={v0:.5f} v(xpll.xlpf.nc1)={v0:.5f} v(xpll.s1p)={vdd} v(xpll.s1n)=0"
    return "\n".join([ref, en, band_sources(band), ic])


def main():
    rundir.mkdir(parents=True, exist_ok=True)
    t_start = time.time()

    band, v_lock = ring_run()
    v0 = v_lock + VCTRL_OFFSET
    print(f"band = {band}")
    print(f"vctrl_lock_est_v = {v_lock:.4f}")
    print(f"vctrl_start_v = {v0:.4f}")

    # Run 2: the free-running feedback edges from the same start, pump idle, and the
    # reference buffer's delay from one reference edge late in the run.
    t_probe = 55e-9
    path = deck("phase", loop_body(band, v0, t_probe, 1.0), f"tran 10p 70n 0 {TMAX}\n"
                "wrdata phase.txt v(fb) v(ref) v(refin)")
    ngspice(path)
    w = read_wrdata(rundir / "phase.txt")
    fb = crossings(w["time"], w["v(fb)"], vdd / 2, edge="rise")
    ref = crossings(w["time"], w["v(ref)"], vdd / 2, edge="rise")
    src = crossings(w["time"], w["v(refin)"], vdd / 2, edge="rise")
    if len(ref) < 1 or len(src) < 1:
        fail("no reference edge reached the PFD in the phase run")
    d_refbuf = ref[0] - src[0]
    cand = fb[(fb > 25e-9) & (fb < t_probe - 5e-9)]
    if len(cand) < 1:
        fail(f"the divider gave no feedback edge between 25 ns and {t_probe * 1e9:.0f} ns")
    t_fb = cand[0]
    t_ref = t_fb + PHASE_OFFSET - d_refbuf - 50e-12   # source crosses vdd/2 50 ps after its start
    t_en = t_fb - 6e-9
    print(f"refbuf_delay_ps = {d_refbuf * 1e12:.1f}")

    # Run 3: the closed loop.
    analysis = (f"tran 10p {T_LOCK:.6g} 0 {TMAX}\n"
                "let steps = length(time)\n"
                "echo \"steps = $&steps\"\n"
                "wrdata lock.txt v(ref) v(fb) v(clki) v(vctrl) i(vdd)")
    path = deck("lock", loop_body(band, v0, t_ref, t_en), analysis)
    t0 = time.time()
    log, wall = ngspice(path)
    steps = [line.split("=")[1].strip() for line in log.splitlines() if line.startswith("steps =")]
    if not steps:
        fail("the lock run printed no step count")

    w = read_wrdata(rundir / "lock.txt")
    t = w["time"]
    ref = crossings(t, w["v(ref)"], vdd / 2, edge="rise")
    fb = crossings(t, w["v(fb)"], vdd / 2, edge="rise")
    if len(ref) < LAST + 5:
        fail(f"only {len(ref)} reference edges reached the PFD")
    print(f"init_phase_err_ps = {phase_error(ref[:1], fb, T_REF)[0] * 1e12:.1f}")
    last = phase_error(ref[-LAST:], fb, T_REF)
    if len(last) != LAST:
        fail(f"only {len(last)} of the last {LAST} reference edges have a feedback edge near them")
    print(f"phase_err_ps = {abs(worst_abs(last)) * 1e12:.2f}")
    print(f"phase_pp_ps = {peak_to_peak(last) * 1e12:.3f}")
    print(f"phase_mean_ps = {np.mean(last) * 1e12:.2f}")

    # Whole reference cycles in lock at the end of the run: spur, frequency and power.
    t_end = ref[-1]
    t_begin = t_end - SPUR_CYCLES * T_REF
    sel = (t >= t_begin) & (t <= t_end)
    f_i = frequency(crossings(t[sel], w["v(clki)"][sel], vdd / 2, edge="rise"))
    print(f"f_out_mhz = {f_i / 1e6:.4f}")
    print(f"spur_dbc = {spur_dbc(t, w['v(clki)'], F_REF, F_OUT, t_start=t_begin, t_stop=t_end):.1f}")
    p = power(t, -w["i(vdd)"], vdd, t_start=t_begin, t_stop=t_end)
    print(f"power_mw = {p * 1e3:.3f}")
    print(f"vctrl_final_v = {w['v(vctrl)'][sel].mean():.4f}")
    print(f"sim_time_us = {T_LOCK * 1e6:.2f}")
    print(f"sim_steps = {steps[-1]}")
    print(f"lock_run_wall_s = {wall:.0f}")
    print(f"bench_wall_s = {time.time() - t_start:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WaveformError as exc:
        fail(f"a waveform could not be measured: {exc}")
