"""Lock time of the fitted behavioural loop with the logic through d_cosim (row lock_time).

    run(p, runner) -> {"lock_us", "locked_us", "phase_us", "band", "icp_code", "n", "trim_k"}

The loop of model/pll_model.sp, with the logic closing it: rtl/alaquad_ctrl_cosim.sv, compiled
by Icarus into the run folder and run by ngspice's d_cosim (one input vector din[5:0], one output
vector dout[31:0], layout in the wrapper). Its parts, each the fitted model of a block:

    oscillator  model/vco.va, the fitted f(VCTRL, band) of every band, band bits from the
                logic; off until PD falls, then its frequency rises with the measured bias
                settling (tbias = 1 % settling / ln 100)
    divider     XSPICE d_fdiv, N = 15 (the logic's N output is checked to be 15), fitted delay
    PFD         two XSPICE flip-flops with the fitted clock-to-output delay, reset by AND(UP, DN)
                through the fitted reset pulse, and held in reset while EN is low
    pump        the fitted up and down currents of the ICP code that the logic sets, each with
                its fitted window corners
    filter      the fitted R, C1, C2; PRESET connects VCTRL and C1 to 8/17 of vdd (the lpf's
                divider) through 1 kohm
    vwin        HI above vwin_hi, LO below vwin_lo (the window detector's ladder taps, measured)
    qcmp        a part whose quadrature is right at an I-Q spacing of -0.4 units (QTRIM + QHALF/2
                - ITRIM, the logic's k with its half unit): QCMP = 1 above it

The reference starts at 10 ns and rst_n rises at T_RST. lock_us is the time from rst_n's rise
to the moment from which |REF - FB| at the PFD stays within 100 ps at every reference edge and
`locked` stays 1, both to the end of the run. Raises ModelError when the loop does not lock
within the run, or when the logic's outputs are not what the model assumes.
"""

from __future__ import annotations

import math
import subprocess
from pathlib import Path

import numpy as np

import alaquad

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
RTL = ROOT / "rtl"
COSIM_TOP = RTL / "alaquad_ctrl_cosim.sv"

T_REF0 = 10e-9            # first reference edge
T_RST = 100e-9            # rst_n rises
T_RUN = 32e-6             # after rst_n: the row's 30 us and 2 us to show that lock stays
NSTEP = 30                # oscillator steps a cycle (frequency to 0.4 %; edges refined to 1 ps)
Q_RIGHT = -0.4            # I-Q spacing (units) at which the model part's quadrature is right
LOCK_WINDOW = 100e-12
T_TRIM = 9 * 11 + 10      # REF cycles from `locked` to the trim's end: 9 decisions of 11, and margin
DIN = ["rst_n", "ref", "fb", "hi", "lo", "qcmp"]
DOUT = (["en", "pd", "preset", "settle", "b0", "b1", "b2", "n0", "n1", "n2", "n3", "n4",
         "q0", "q1", "q2", "q3", "q4", "qhalf", "i0", "i1", "i2", "qclk", "locked",
         "loss_of_lock", "band_fail", "qcal_fail", "ref_lost", "it0", "it1", "it2", "it3", "it4"])


class ModelError(RuntimeError):
    pass


def compile_logic(run_dir: Path, table) -> Path:
    """ctl.vvp in run_dir from rtl/*.sv, the pump table packed for Icarus beside it."""
    if not COSIM_TOP.exists():
        raise ModelError(f"{COSIM_TOP} is missing: the logic's d_cosim wrapper is needed for lock_us")
    packed = "{" + ", ".join(f"3'd{c}" for c in reversed(table)) + "}"
    (run_dir / "pump_table_icarus.svh").write_text(
        "// the pump table of rtl/pump_table.svh, packed for Icarus (band 7 first)\n"
        f"localparam logic [23:0] PUMP_PACKED = {packed};\n")
    srcs = sorted(str(f) for f in RTL.glob("*.sv"))
    vvp = run_dir / "ctl.vvp"
    res = subprocess.run(["iverilog", "-g2012", "-DALAQUAD_ICARUS", "-I", str(run_dir), "-I", str(RTL),
                          "-s", "alaquad_ctrl_cosim", "-o", str(vvp), *srcs],
                         capture_output=True, text=True)
    if res.returncode != 0 or not vvp.exists():
        raise ModelError(f"iverilog failed on the logic:\n{res.stdout}{res.stderr}")
    return vvp


def deck(p: dict, vvp: Path, ton: float) -> str:
    vdd = p["vdd"]
    fb = p["f_band"]
    t_stop = T_RST + T_RUN
    curve = " ".join(f"flo{k}={fb[k][0]:.6g} fmid{k}={fb[k][1]:.6g} fhi{k}={fb[k][2]:.6g}" for k in range(8))
    up = ", ".join(f"{k}, {p['icp_up_codes'][k]:.6g}" for k in range(8))
    dn = ", ".join(f"{k}, {p['icp_dn_codes'][k]:.6g}" for k in range(8))
    tbias = max(p["t_bias_settle"], 1e-9) / math.log(100)
    vpre = vdd * 8 / 17
    # d_cosim (ivlng) lists a vector's bits MSB first: din[5] first, dout[31] first
    dins = " ".join(reversed(DIN))
    douts = " ".join(reversed(DOUT))
    return f"""model: lock from reset, the fitted loop with the logic through d_cosim
.param vdd = {vdd}
vref refa 0 pulse(0 {vdd} {T_REF0} 1p 1p {0.5 / p['fref'] - 1e-12:.6g} {1 / p['fref']:.6g})
vrst rsta 0 pwl(0 0 {T_RST} 0 {T_RST + 1e-12} {vdd})
.model adc_th adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
aref [refa rsta hia loa qa] [ref rst_n hi lo qcmp] adc_th

* window flags and the quadrature comparator (model parts)
bhi hia 0 v = v(vctrl) > {p['vwin_hi']:.5f} ? {vdd} : 0
blo loa 0 v = v(vctrl) < {p['vwin_lo']:.5f} ? {vdd} : 0
bq qa 0 v = (v(a_q0) + 2*v(a_q1) + 4*v(a_q2) + 8*v(a_q3) + 16*v(a_q4) + 0.5*v(a_qhalf)
+ - v(a_it0) - 2*v(a_it1) - 4*v(a_it2) - 8*v(a_it3) - 16*v(a_it4)) > {Q_RIGHT} ? {vdd} : 0

* the logic: din[5:0] = {{qcmp, lo, hi, fb, ref, rst_n}}, dout[31:0] (rtl/alaquad_ctrl_cosim.sv),
* each listed MSB first
actl [{dins}] [{douts}] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1e-12
adac [{' '.join(DOUT)}] [{' '.join('a_' + d for d in DOUT)}] dac01
.model dac01 dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=0 t_rise=1e-11 t_fall=1e-11)
* the logic's levels, 0..1
{chr(10).join(f'r_{d} a_{d} 0 1meg' for d in DOUT)}
bband0 vb0 0 v = {vdd}*v(a_b0)
bband1 vb1 0 v = {vdd}*v(a_b1)
bband2 vb2 0 v = {vdd}*v(a_b2)

* oscillator: fitted curves, off until PD falls (ton), then the bias settling
nvco vctrl vb0 vb1 vb2 vi vq ck 0 vco_fit
.model vco_fit vco vdd={vdd} vlo={p['vlo']} vhi={p['vhi']} phi0=0 nstep={NSTEP} tbias={tbias:.6g} ton={ton:.6g}
+ {curve}

* divider by 15, fitted delay
ackd [ck] [ckd] adc_th
adiv ckd fb div_n
.model div_n d_fdiv(div_factor={p['n']} high_cycles={p['n'] // 2} i_count=0
+ rise_delay={p['t_div']:.6g} fall_delay={p['t_div']:.6g} freq_in_load=0)

* PFD: flip-flops with the fitted clock-to-output delay, reset by AND(UP, DN) through the fitted
* reset pulse, or by EN low
aone one one_m
.model one_m d_pullup(load=0)
aup one ref nul rstx up upb dff_pfd
adn one fb nul rstx dn dnb dff_pfd
.model dff_pfd d_dff(clk_delay={p['t_clk_q']:.6g} set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12 data_load=0 clk_load=0 set_load=0 reset_load=0)
arst [up dn] rsta2 and_rst
.model and_rst d_and(rise_delay={max(p['t_reset'] - 2e-12, 1e-12):.6g} fall_delay=1e-12 input_load=0)
aenb en enb inv1
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
aor [rsta2 enb] rstx or1
.model or1 d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=0)

* pump: the fitted currents of the ICP code that the logic sets, with the window corners
acp [up dn] [upa dna] dac_sw
.model dac_sw dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=0 t_rise=2e-11 t_fall=2e-11)
bcode icode 0 v = v(a_i0) + 2*v(a_i1) + 4*v(a_i2)
bcp 0 vctrl i = v(upa)*pwl(v(icode), {up})*pwl(v(vctrl), -5, 1, {p['cp_up_knee']:.6g}, 1, {p['cp_up_zero']:.6g}, 0, 5, 0)
+ - v(dna)*pwl(v(icode), {dn})*pwl(v(vctrl), -5, 0, {p['cp_dn_zero']:.6g}, 0, {p['cp_dn_knee']:.6g}, 1, 5, 1)

* filter, and the preset to 8/17 of vdd through 1 kohm on VCTRL and C1
rlpf vctrl vz {p['r']:.6g}
clpf1 vz 0 {p['c1']:.6g}
clpf2 vctrl 0 {p['c2']:.6g}
bpre1 vctrl 0 i = v(a_preset)*(v(vctrl) - {vpre:.6g})/1k
bpre2 vz 0 i = v(a_preset)*(v(vz) - {vpre:.6g})/1k
.ic v(vctrl)={vpre:.6g} v(vz)={vpre:.6g}

* analog copies of REF and FB at the PFD, for the edge measurement, through a digital buffer
* (1 ps on both): a dac_bridge straight on a node that d_cosim reads stops the logic (ngspice 45)
amb1 ref refc mbuf
amb2 fb fbc mbuf
.model mbuf d_buffer(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
amon [refc fbc] [refm fbm] dac_mon
.model dac_mon dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=0 t_rise=1e-11 t_fall=1e-11)
rmon1 refm 0 1meg
rmon2 fbm 0 1meg

.option method=trap
.tran 1n {t_stop:.6g} 0 1n
.control
pre_osdi vco.osdi
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata lock.txt v(refm) v(fbm) v(vctrl) v(a_locked) v(a_pd) v(a_en) v(icode) v(a_b0) v(a_b1) v(a_b2) v(a_n0) v(a_n1) v(a_n2) v(a_n3) v(a_n4) v(a_band_fail) v(a_qcal_fail) v(a_q0) v(a_q1) v(a_q2) v(a_q3) v(a_q4) v(a_qhalf) v(a_it0) v(a_it1) v(a_it2) v(a_it3) v(a_it4)
.endc
.end
"""


def run(p: dict, runner) -> dict:
    """Build, run and measure the lock run in runner's folder; runner.stats gets 'lock'."""
    import alaquad_model as am
    from alaquad.pumptable import read_pump_table
    d = runner.dir
    am.compile_va(d)
    vvp = compile_logic(d, read_pump_table(am.PUMP_TABLE))
    # the bias starts when PD falls, or at the release of reset if PD is low through reset; the
    # run checks the assumed time against the logic's own PD and reruns once with the measured one
    edges = T_REF0 + np.arange(0, 100) / p["fref"]
    ton = float(edges[edges > T_RST][2])          # the third reference edge after the release
    for attempt in range(2):
        runner.run("lock", deck(p, vvp, ton), ["lock.txt"])
        w = alaquad.read_wrdata(d / "lock.txt", expect_stop=T_RST + T_RUN)
        t = w["time"]
        pd = w["v(a_pd)"]
        pd_fall = alaquad.crossings(t, pd, 0.5, edge="fall")
        if pd_fall.size == 0:
            if pd.max() > 0.5:
                raise ModelError("the logic never releases PD")
            # PD low through reset: the bias starts at the release of reset (the conservative
            # case: a chip whose supply comes up at that moment)
            pd_fall = np.array([T_RST])
        if abs(pd_fall[0] - ton) < 0.05 / p["fref"]:
            break
        ton = float(pd_fall[0])
    else:
        raise ModelError(f"PD falls at {pd_fall[0] * 1e6:.3f} us, not where the oscillator assumed")
    return measure(w, p)


def not_locked(p: dict, why: str, n: int) -> dict:
    """The loop did not lock within the run: a result, not a failure of the bench. lock_us is then
    the run's length after reset, a lower bound, which the lock_time row (30 us) fails."""
    print(f"# model: not locked within {T_RUN * 1e6:.0f} us of reset ({why}); lock_us below is the "
          "run's length, a lower bound")
    return {"lock_us": T_RUN * 1e6, "locked_us": float("nan"), "phase_us": float("nan"),
            "band": -1, "icp_code": -1, "n": n, "locked": False}


def measure(w, p) -> dict:
    t = w["time"]
    vdd = p["vdd"]
    last = t[-1]
    period = 1 / p["fref"]
    # N as the logic sets it must be the divider's 15
    n = sum(int(round(w[f"v(a_n{i})"][-1])) << i for i in range(5))
    if n != p["n"]:
        raise ModelError(f"the logic sets N = {n}; the model's divider is {p['n']}")
    if w["v(a_band_fail)"][-1] > 0.5:
        return not_locked(p, "the logic raised band_fail", n)
    ref = alaquad.crossings(t, w["v(refm)"], vdd / 2, edge="rise")
    fb = alaquad.crossings(t, w["v(fbm)"], vdd / 2, edge="rise")
    ref = ref[(ref > T_RST) & (ref < last - period / 2)]
    if ref.size < 10 or fb.size < 2:
        raise ModelError(f"{ref.size} reference and {fb.size} divided-clock edges: the loop is dead")
    err = np.full(ref.size, period / 2)
    j = np.searchsorted(fb, ref)
    for k, e in enumerate(ref):
        cands = fb[max(j[k] - 1, 0):j[k] + 1]
        if cands.size:
            d = cands[np.argmin(np.abs(cands - e))] - e
            if abs(d) < period / 2:
                err[k] = d
    bad = np.flatnonzero(np.abs(err) > LOCK_WINDOW)
    if bad.size and bad[-1] == err.size - 1:
        return not_locked(p, f"phase error {err[-1] * 1e12:.0f} ps at the end of the run", n)
    t_phase = ref[bad[-1] + 1] if bad.size else ref[0]
    lk = w["v(a_locked)"]
    if lk[-1] < 0.5:
        return not_locked(p, "the logic's locked is 0 at the end of the run", n)
    falls = alaquad.crossings(t, lk, 0.5, edge="fall")
    rises = alaquad.crossings(t, lk, 0.5, edge="rise")
    rises = rises[rises > (falls[-1] if falls.size else 0)]
    if rises.size == 0:
        raise ModelError("locked is 1 from the start: the lock detector is not working")
    t_locked = float(rises[0])
    band = sum(int(round(w[f"v(a_b{i})"][-1])) << i for i in range(3))
    # the trim's end: the model part is right at a spacing of Q_RIGHT units, well inside the
    # trim's range, so qcal_fail there is the logic's fault; the spacing QTRIM - ITRIM is k
    qcode = sum(int(round(w[f"v(a_q{i})"][-1])) << i for i in range(5))
    icode = sum(int(round(w[f"v(a_it{i})"][-1])) << i for i in range(5))
    half = int(round(w["v(a_qhalf)"][-1]))
    # judged only when the trim has had its time after `locked` (9 decisions of 11 REF cycles)
    if last - t_locked > T_TRIM * period:
        if w["v(a_qcal_fail)"][-1] > 0.5:
            raise ModelError(f"the logic raised qcal_fail on a part right at {Q_RIGHT} units of spacing")
        if abs(qcode + 0.5 * half - icode - Q_RIGHT) > 0.5:
            raise ModelError(f"the trim ended at Q {qcode} + {half}/2, I {icode}: not within half a unit "
                             f"of the part's {Q_RIGHT}")
    else:
        print("# model: the trim had not ended by the run's end; its codes are not judged")
    return {"lock_us": (max(t_phase, t_locked) - T_RST) * 1e6, "locked_us": (t_locked - T_RST) * 1e6,
            "phase_us": (t_phase - T_RST) * 1e6, "band": band,
            "icp_code": int(round(w["v(icode)"][-1])), "n": n, "trim_k": qcode - icode}
