#!/usr/bin/env python3
"""quad: quadrature error before and after the trim search, driven by the comparator.

Rows quad_after_trim, quad_stretch (quad.after_deg) and quad_before_trim (quad.before_deg), at
tt, ss and ff with ten mismatch samples each (specification section 9; design review C1, C4,
D3, D4, F5).

Run by the sign-off tool from the project root, once per corner and sample, with
    SIGNOFF_HEADER   models, .temp, `.param vdd=` and the sample's mismatch
    SIGNOFF_NETLIST  every listed cell's subcircuit (bias, vref, v2i, csa_ring, tapbuf, div,
                     qdet, qcmp; div for its input gates only)
    SIGNOFF_DIR      this run's folder: decks, logs and waveforms go there
    SIGNOFF_VDD, SIGNOFF_CORNER
The circuit is the duty bench's clock path (benches/duty.py: ring, V-to-I, bias, bandgap, four
tap buffers, spine loads), the detector on I, IB, Q, QB and the comparator on VX, VXB as in
spice/alaquad_pll.spice. S2's CK carries the divider's input gates as dummy instances (div_inv_s,
div_inv_l and 4 fF, the top's replica of the divider's clock load). No reference loop: the ring
is held at 750 MHz by its control voltage. The comparator's clock is QCLK as the logic gives it
(rtl/qtrim.sv): low while the detector settles, one rising edge on a REF edge (a 20 ns grid) for
each decision, falling at the read-out; 100 ps edges through 100 ohm. (A free-running 50 MHz
QCLK moved VX - VXB by 16 mV through the StrongARM's kickback, ff sample 1, 2026-12-21.)

One transient (quad_run.sp):
1. The start of the duty bench (benches/duty.py, `control_start`): VCTRL's search and settling
   windows. The detector's filters start at vdd/2 (90 deg), the ring latched, the buffers from
   alaquad/tapbuf_start.py (S2's and S4's are the duty bench's load replicas). Unsettled by
   T_MAX, the deck runs no search: the bench prints before_unsettled_deg and fails.
2. before_deg over the settled window (the last 25 cycles), at mid code.
3. The trim search by the logic's rule (rtl/qtrim.sv), inside the transient (stop / alter /
   resume): SAR over QTRIM[4:0], MSB first, from 10000, QCMP = 1 (Q late) clearing the bit on
   trial; a result of 0 or 31 fails; then the check: QCMP must read 0 at r - 1 and 1 at r + 2
   (31 at most), else qcal_fail and the mid code with HALF off; then HALF on at r, kept when
   QCMP reads 0. Each decision's QCLK edge lies on a REF edge, the first 0.5 ns or more after the
   settling and at most N_MAX[0] REF cycles from time 0, each later one N_MIN to N_MAX[k] REF
   cycles after the last one's: the earliest at which the detector's output can no longer cross
   zero before it settles (see TAU_DET); the
   deck reads QCMP T_READ after each rising edge and changes the code there. The deck's codes
   are replayed here by the same rule and must agree; margin_mv_k and drift_mv_k show what was
   left at each decision. Past the step budget after a decision, the search stops there and the
   bench fails (a run that fails costs no more than it must: design review C4).
4. After the last decision, settling windows again (duty loops and ring, no VCTRL move); after_deg
   over the last 25 cycles once settled.
Figures (`name = number`): before_deg, after_deg, drift_before_deg and drift_after_deg (each
over its window's second half less its first; the bench fails beyond DRIFT_DEG), dq_minus_di_pct
(after), ripple_mv (peak-to-peak of VX - VXB over the REF cycle before the last decision's QCLK
edge), code, half, qcal_fail, decision_k, margin_mv_k (mean of VX - VXB over the REF cycle
before decision k's QCLK edge) and drift_mv_k (its change from the cycle before), wait_k (REF
cycles before decision k) and early_k (1 where the margin rule let it go before N_MAX),
ref_cycles_waited, f_mhz,
vctrl_v, band, steps (budget STEP_BUDGET at the corner: over it the bench fails), steps_start,
steps_search, steps_after, cpu_start_s, cpu_search_s, cpu_after_s (ngspice's analysis time),
t_first_ns, t_end_ns.
Exits non-zero when a simulation fails, a figure cannot be measured or has not settled.
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from alaquad import (WaveformError, crossings, duty_cycle, frequency, quadrature_error,  # noqa: E402
                     read_wrdata)
import duty  # noqa: E402  (the duty bench's clock path, start and helpers)

F_TARGET = duty.F_TARGET
T_RING = duty.T_RING
T_REF = 20e-9              # REF period, 50 MHz: QCLK's edges lie on REF's
STEP_BUDGET = {"tt": 35000, "ss": 35000, "ff": 43000}   # ff: tt's simulated time (1.23x the steps a ns)
# The waits (design review D4, C4). The detector's settling (its block bench: 106 ns from a
# 2.4 degree step to within 0.1 degree at ss; the slower pole scales with the corner's RC,
# about 0.75x at tt and 0.56x at ff) fits two equal poles of TAU_DET. After the code change of
# decision k the next decision waits at most N_MAX REF cycles from k's QCLK edge: the time in
# which that step (STEPS_LSB, in trim LSBs) settles to a third of an LSB, (1 + x) e^-x =
# 1 / (3 step), plus the read-out's T_READ. It goes earlier, from N_MIN cycles on, at a REF
# edge where VX - VXB cannot cross zero before it settles: x, the last REF cycle's mean plus
# half its change from the cycle before (the slope), is at least M0 from zero and either moves
# away from zero or is at least M0 + K_RES x |slope| from it (K_RES = 2 TAU / T_REF bounds the
# residual of a two-pole settling by its slope a cycle).
TAU_DET = {"tt": 16.0e-9, "ss": 21.3e-9, "ff": 11.9e-9}
STEPS_LSB = [8, 4, 2, 1, 2, 3, 1.5]   # the code's moves after decisions 0..6 (at most)
N_MIN = 2
M0 = 8e-3                  # V: 3.6 sigma of the comparator's offset (2.2 mV, spice/qcmp.spice)
T_READ = 2e-9              # QCLK edge to read-out: the comparator's latch has settled
N_REREAD = 4               # a read-out at neither rail is read again T_READ later, this often at most
T_MARGIN = 0.5e-9          # settled to the first QCLK edge, at least
T_AFTER_MAX = 100e-9       # the after phase's settling, at most
DRIFT_DEG = 0.05           # settled: before_deg and after_deg move less over their window's halves
MAX_DECISIONS = 8          # 5 SAR bits, the two checks, HALF
T_EDGE = 100e-12           # QCLK's edges (through 100 ohm)
# the vectors the deck and the measurement read
SAVE = ("ip", "in", "qp", "qn", "ck2p", "ck2n", "ck4p", "ck4n", "vx", "vxb", "qclk", "qc", "s1p",
        "s1n")

_xtq = re.compile(r"^xtq (\S+) (\S+)( \S+){6} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) tapbuf$", re.M)
# the duty bench's stand-in for the detector's gates (cd1..cd4): this bench has the detector
_cdet = re.compile(r"^(\* the quadrature detector's gates .*\n\* \(cin_ff .*\n)?cd[1-4] (ip|in|qp|qn) 0 23f\n",
                   re.M)
if (len(_xtq.findall(duty.CIRCUIT)) != 1 or len(_cdet.findall(duty.CIRCUIT)) != 4
        or len(re.findall(r"^cl5 ck2p 0 10f$", duty.CIRCUIT, re.M)) != 1):
    raise RuntimeError("quad: the duty bench's circuit changed; update the substitutions")
CIRCUIT = _xtq.sub(r"xtq \1 \2 q0 q1 q2 q3 q4 qh \4 \5 \6 \7 \8 \9 tapbuf", duty.CIRCUIT)
CIRCUIT = _cdet.sub("", CIRCUIT)
CIRCUIT = re.sub(r"^cl5 ck2p 0 10f$", "cl5 ck2p 0 4f", CIRCUIT, flags=re.M)

DECK = """quad: trim search on the comparator's decisions, band {band}
""" + CIRCUIT + """vct vctrl 0 {vctrl:.6f}
* the Q buffer's trim (mid code 10000) and half-LSB load, from the logic's outputs
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 {{vdd}}
vqh qh 0 0
* S2's CK into the divider's input gates (the top's replica of the divider's clock load:
* div's xck1 and xck2 and cki's 4 fF; cl5 is CK's 4 fF of wire)
xdl1 ck2p dck1 vdd 0 div_inv_s
xdl2 dck1 dck2 vdd 0 div_inv_l
cwdck2 dck2 0 4f
* QCLK as the logic gives it: low until the deck sets each pulse on REF's grid; 100 ps edges
* through 100 ohm
vqclk qcks 0 pwl(0 0 1 0)
rqclk qcks qclk 100
cwqclk qclk 0 2f
xqd ip in qp qn vx vxb vdd 0 qdet
xqc vx vxb qclk qc vdd 0 qcmp
cwvx vx 0 2f
cwvxb vxb 0 2f
cwqc qc 0 5f
{ic}
* the ring latched as in the duty bench (its start lines above); the detector's filters at vdd/2 (90 degrees)
.ic v(vx)={{vdd/2}} v(vxb)={{vdd/2}} v(xqd.fx)={{vdd/2}} v(xqd.fxb)={{vdd/2}}
.save {save}
.control
set wr_singlescale
set wr_vecnames
{start}
let half = {half}
let vhi = {vdd}
* settled (1): the search runs; not settled by T_MAX (2): the bench fails, so the search is
* not run (design review C4: a run that fails costs no more than it must)
let h_go0 = 0
if h_state = 1
  let h_go0 = 1
end
if h_go0 = 0
  let h_n1 = length(time) - 1
  echo "search_skipped = 1"
  echo "unsettled_steps = $&h_n1"
end
if h_go0 = 1
  compose h_nmax values {nmax}
  let h_rp = 0
  let h_r = (floor((h_tnow + {margin}) / {tref}) + 1) * {tref}
  let code = 16
  let hf = 0
  let trial = 16
  let res = 0
  let dlo = 0
  let fail = 0
  let st = 0
  let done = 0
  let bad = 0
  while done = 0
    * the wait: QCLK rises on the first REF edge, N_MIN or more REF cycles after the last
    * decision's, at which VX - VXB cannot cross zero before it settles, or at N_MAX
    let h_go = 0
    while h_go = 0
      stop when time = $&h_r
      resume
      let h_wn = floor((h_r - h_rp) / {tref} + 0.5)
      let h_t1 = h_r - {tref}
      let h_t0 = h_r - 2 * {tref}
      let h_a1 = -10
      let h_b1 = -10
      let h_a0 = -10
      let h_b0 = -10
      meas tran h_a1 avg v(vx) from=$&h_t1 to=$&h_r
      meas tran h_b1 avg v(vxb) from=$&h_t1 to=$&h_r
      meas tran h_a0 avg v(vx) from=$&h_t0 to=$&h_t1
      meas tran h_b0 avg v(vxb) from=$&h_t0 to=$&h_t1
      let h_m1 = h_a1 - h_b1
      let h_sl = h_m1 - (h_a0 - h_b0)
      let h_x = h_m1 + h_sl / 2
      let h_safe = 0
      if h_x * h_sl >= 0
        if abs(h_x) >= {m0}
          let h_safe = 1
        end
      else
        if abs(h_x) - {kres} * abs(h_sl) >= {m0}
          let h_safe = 1
        end
      end
      let h_why = 0
      if h_wn >= h_nmax[st]
        let h_go = 1
        let h_why = 2
      end
      if h_wn >= {nmin}
        if h_safe = 1
          let h_go = 1
          let h_why = 1
        end
      end
      if h_go = 0
        let h_r = h_r + {tref}
      end
    end
    echo "wait $&st: $&h_wn REF cycles, rule $&h_why, x $&h_x, slope $&h_sl"
    let h_e1 = h_r + {tedge}
    let h_e2 = h_r + {tread}
    let h_e3 = h_e2 + {tedge}
    alter @vqclk[pwl] = [ $&h_r 0 $&h_e1 $&vhi $&h_e2 $&vhi $&h_e3 0 ]
    stop when time = $&h_e2
    resume
    let n = length(time)
    let tv = time
    let tnow = tv[n-1]
    * QCLK's last rising edge before now
    let ckv = v(qclk)
    let e0 = -1
    let j = n - 1
    while j > 0
      if ckv[j] > half
        if ckv[j-1] <= half
          let e0 = tv[j-1] + (half - ckv[j-1]) * (tv[j] - tv[j-1]) / (ckv[j] - ckv[j-1])
          let j = 0
        end
      end
      let j = j - 1
    end
    if e0 < 0
      echo "quad_error: no QCLK edge before $&tnow"
      let bad = 1
    end
    * a read-out: QCMP latched at QCLK's last edge; a latch still resolving (an input near
    * zero) is read again with QCLK held high, every T_READ, up to {nread} times (the logic
    * reads it through two flops, cycles later)
    let q = v(qc)[n-1]
    let h_nr = 0
    while h_nr < {nread}
      let h_nr = h_nr + 1
      if q > 0.2 * vhi
        if q < 0.8 * vhi
          let h_e2 = tnow + {tread}
          let h_e3 = h_e2 + {tedge}
          alter @vqclk[pwl] = [ $&tnow $&vhi $&h_e2 $&vhi $&h_e3 0 ]
          stop when time = $&h_e2
          resume
          let n = length(time)
          let tv = time
          let tnow = tv[n-1]
          let q = v(qc)[n-1]
          echo "reread $&st: at $&tnow, qcmp $&q"
        end
      end
    end
    echo "readout $&st: at $&tnow, QCLK edge $&e0, qcmp $&q"
    if q > 0.8 * vhi
      let d = 1
    else
      let d = 0
      if q >= 0.2 * vhi
        echo "quad_error: QCMP at $&q V at the read-out $&st, neither 0 nor 1"
        let bad = 1
      end
    end
    let stn = st
    let last = 0
    if st < 5
      * SAR: bit 4 - st on trial
      if d = 1
        let code = code - trial
      end
      let res = code
      let trial = trial / 2
      if st < 4
        let code = code + trial
      else
        if res = 0
          let fail = 1
        end
        if res = 31
          let fail = 1
        end
        if fail = 0
          let code = res - 1
        end
      end
    end
    if st = 5
      let dlo = d
      let code = res + 2
      if res >= 30
        let code = 31
      end
    end
    if st = 6
      if dlo = 0
        if d = 1
          let code = res
          let hf = 1
        else
          let fail = 1
        end
      else
        let fail = 1
      end
    end
    if st = 7
      let hf = 1 - d
      let last = 1
    end
    if fail = 1
      let code = 16
      let hf = 0
      let last = 1
    end
    echo "decision $&stn: qcmp $&d, code $&code, half $&hf, fail $&fail"
    let b4 = floor(code / 16)
    let r = code - 16 * b4
    let b3 = floor(r / 8)
    let r = r - 8 * b3
    let b2 = floor(r / 4)
    let r = r - 4 * b2
    let b1 = floor(r / 2)
    let b0 = r - 2 * b1
    let v4 = vhi * b4
    let v3 = vhi * b3
    let v2 = vhi * b2
    let v1 = vhi * b1
    let v0 = vhi * b0
    let vh = vhi * hf
    alter vq4 dc = $&v4
    alter vq3 dc = $&v3
    alter vq2 dc = $&v2
    alter vq1 dc = $&v1
    alter vq0 dc = $&v0
    alter vqh dc = $&vh
    let h_e0 = tnow + {tedge}
    alter @vqclk[pwl] = [ $&tnow $&vhi $&h_e0 0 ]
    if last = 1
      let done = 1
    else
      let h_rp = h_r
      let h_r = h_r + {nmin} * {tref}
    end
    let st = st + 1
    if bad = 1
      let done = 1
    end
    * over the step budget (the bench fails there): the search stops at this decision
    let h_nb = length(time) - 1
    if h_nb > {budget}
      echo "over_budget = $&h_nb at decision $&st"
      let bad = 2
      let done = 1
    end
  end
  echo "result_code = $&code"
  echo "result_half = $&hf"
  echo "result_fail = $&fail"
  echo "bad_run = $&bad"
  echo "t_last = $&tnow"
  let h_n2 = length(time) - 1
  echo "phase search"
  rusage trantime
  if bad = 0
    let h_tnext = tnow + {back}
    stop when time = $&h_tnext
    resume
    let h_tv = time
    let h_tnow = h_tv[length(h_tv) - 1]
{after}
    echo "after_state = $&h_state"
  end
  let h_n3 = length(time) - 1
  echo "phase after"
  rusage trantime
  echo "end_time = $&h_tnow"
  echo "steps_to_last = $&h_n2"
  echo "run_steps = $&h_n3"
end
wrdata run.txt {save}
.endc
.end
"""


def unsettled(rundir: Path, log: str, half: float, tmax: float, spent: int) -> None:
    """A start not settled by T_MAX: print what was measured (before_deg over the last window,
    unjudged, and the steps) and fail; the deck ran no search."""
    if value_of(log, "search_skipped") != 1:
        raise duty.BenchError("the start did not settle, yet the deck did not say it skipped the search")
    t_now = value_of(log, "t_settled")
    d = read_wrdata(rundir / "run.txt")
    t = d["time"]
    v = {n: d[f"v({n})"] for n in ("ip", "in", "qp", "qn")}
    try:
        before, _, drift = settled_quad(t, v, half, t_now)
        print(f"before_unsettled_deg = {before['worst_deg']:.6g}")
        print(f"drift_before_unsettled_deg = {drift:.6g}")
    except (WaveformError, duty.BenchError) as e:
        print(f"quad: before_deg of the unsettled start not measured: {e}")
    print(f"steps_start = {int(value_of(log, 'unsettled_steps')) + spent}")
    raise duty.BenchError(f"the outputs had not settled by {tmax * 1e9:.0f} ns, before the search; "
                          "the search was not run")


value_of = duty.value_of     # a figure the deck printed once (the duty bench's reader)


def replay(decisions: list[int]) -> tuple[list[int], int, int, int, bool]:
    """The logic's trim rule (rtl/qtrim.sv) on a list of QCMP decisions (1: Q late).

    Returns (the code after each decision, code, HALF, qcal_fail, finished): SAR MSB first
    from 16, a result of 0 or 31 failing; the check at r - 1 (must read 0) and r + 2 (31 at
    most, must read 1); HALF on at r, kept when it reads 0; a failure leaves 16 with HALF off.
    Raises BenchError on a decision past the rule's end."""
    codes, code, trial, res, half, fail, d_lo = [], 16, 16, 0, 0, 0, 0
    for k, d in enumerate(decisions):
        if fail or k == 8:
            raise duty.BenchError(f"{len(decisions)} decisions, but the rule ends after {k}")
        if k < 5:
            if d:
                code -= trial
            res, trial = code, trial // 2
            if k < 4:
                code += trial
            elif res in (0, 31):
                fail = 1
            else:
                code = res - 1
        elif k == 5:
            d_lo, code = d, min(res + 2, 31)
        elif k == 6:
            if d_lo == 0 and d == 1:
                code, half = res, 1
            else:
                fail = 1
        else:
            half = 1 - d
        if fail:
            code, half = 16, 0
        codes.append(code)
    return codes, code, half, fail, bool(fail) or len(decisions) == 8


def settle_x(step_lsb: float) -> float:
    """x = t / TAU at which two equal poles leave 1 / (3 step) of a step: (1 + x) e^-x."""
    target, x = 1 / (3 * step_lsb), 1.0
    for _ in range(60):                   # Newton on (1 + x) e^-x - target; its slope is -x e^-x
        x += ((1 + x) * np.exp(-x) - target) / (x * np.exp(-x))
    return float(x)


def n_max(corner: str) -> list[int]:
    """The most REF cycles before each decision: the first's from time 0 (the detector's
    filters start at 90 degrees and may have to settle the whole trim range, 16 LSB, once the
    ring runs), each later one's from the last decision's QCLK edge; from TAU_DET at the corner."""
    tau = TAU_DET.get(corner, max(TAU_DET.values()))
    first = int(np.ceil((settle_x(16) * tau + duty.T_RING_START) / T_REF - 1e-9))
    return [first] + [int(np.ceil((settle_x(d) * tau + T_READ) / T_REF - 1e-9)) for d in STEPS_LSB]


def first_rise(t_settled: float) -> float:
    """QCLK's first rising edge: the first REF edge at least T_MARGIN after the settling (as the
    deck computes it)."""
    return (np.floor((t_settled + T_MARGIN) / T_REF) + 1) * T_REF


def quad_in(t, v, half, t0, t1, min_cycles=20):
    """Quadrature error (dict of quadrature_error) and duties over [t0, t1]."""
    m = (t >= t0 - 1e-9) & (t <= t1)
    tt = t[m]
    rise = {}
    fall = {}
    for name in ("ip", "in", "qp", "qn"):
        x = v[name][m]
        r = crossings(tt, x, half, edge="rise")
        f = crossings(tt, x, half, edge="fall")
        rise[name] = r[(r >= t0) & (r <= t1)]
        fall[name] = f[(f >= t0) & (f <= t1)]
    q = quadrature_error(rise["ip"], rise["qp"], rise["in"], rise["qn"], min_cycles=min_cycles)
    d = {n: duty_cycle(rise[n], fall[n], min_cycles=min_cycles) for n in rise}
    return q, d


def settled_quad(t, v, half, t_end) -> tuple[dict, dict, float]:
    """(quadrature error over the last duty.JUDGED cycles before t_end, the duties there, the
    worst error's second half less its first)."""
    t0 = t_end - duty.JUDGED * T_RING
    mid = t0 + 0.5 * (t_end - t0)
    q, d = quad_in(t, v, half, t0, t_end)
    a, _ = quad_in(t, v, half, t0, mid, min_cycles=10)
    b, _ = quad_in(t, v, half, mid, t_end, min_cycles=10)
    return q, d, b["worst_deg"] - a["worst_deg"]


def cycle_mean(t, x, t0, t1):
    m = (t >= t0) & (t <= t1)
    if m.sum() < 10:
        raise duty.BenchError(f"too few points between {t0:.4g} and {t1:.4g} s")
    return float(np.trapezoid(x[m], t[m]) / (t[m][-1] - t[m][0]))


def main() -> int:
    header, netlist = duty.env("SIGNOFF_HEADER"), duty.env("SIGNOFF_NETLIST")
    rundir = Path(duty.env("SIGNOFF_DIR"))
    vdd = float(duty.env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    half = vdd / 2
    nmax = n_max(corner)
    kres = 2 * TAU_DET.get(corner, max(TAU_DET.values())) / T_REF
    budget = STEP_BUDGET.get(corner, max(STEP_BUDGET.values()))
    step = 1e12 / (duty.STEPS_RUN * F_TARGET)
    tmax = duty.T_MAX.get(corner, max(duty.T_MAX.values()))
    t_stop = tmax + 2 * T_REF + sum(nmax) * T_REF + 2 * T_READ + T_AFTER_MAX + 4 * duty.WINDOW * T_RING
    clocks = [n for pn in duty.PAIRS.values() for n in pn]
    after = "\n".join("    " + line for line in duty.control_windows(
        vdd, clocks, duty.E_PAIRS, None, f"{T_AFTER_MAX:.6g} + tnow", "after"))

    band, tried, spent = duty.START.get(corner, duty.START["tt"])[0], [], 0
    while True:
        if band in tried or not 0 <= band <= 7 or len(tried) == duty.BANDS_TRIED:
            raise duty.BenchError(f"no band among {tried} reaches {F_TARGET / 1e6:.0f} MHz")
        v0 = duty.START.get(corner, duty.START["tt"])[1] if not tried else vdd / 2
        tried.append(band)
        start = duty.control_start(corner, vdd, clocks, step, t_stop, v0)
        log = duty.run_deck(rundir, header, netlist, band, v0, duty.buffer_ic(corner, vdd),
                            list(SAVE), start, body=DECK, name="quad_run.sp",
                            half=f"{half:.4f}", vdd=f"{vdd:.4f}", nmax=" ".join(map(str, nmax)),
                            nmin=N_MIN, m0=f"{M0:.6g}", kres=f"{kres:.4g}",
                            margin=f"{T_MARGIN:.6g}", tref=f"{T_REF:.6g}", tedge=f"{T_EDGE:.6g}",
                            tread=f"{T_READ:.6g}", back=f"{duty.BACK:.6g}", nread=N_REREAD,
                            after=after, budget=budget - spent)
        state, nxt = duty.started(log, band)
        if nxt is None:
            break
        spent += int(value_of(log, "steps_start"))
        print(f"band {band}: VCTRL for 750 MHz out of its range; band {nxt} next")
        band = nxt
    if state == 5:
        raise duty.BenchError("the VCTRL search found no step to 750 MHz")
    for line in re.findall(r"^quad_error: .*$", log, re.M):
        raise duty.BenchError(line)
    if state == 2:
        # not settled by T_MAX: the deck ran no search; before_deg over the last window, unjudged
        unsettled(rundir, log, half, tmax, spent)
    over = re.findall(r"^over_budget = (\d+) at decision (\d+)", log, re.M)
    if over:
        n, k = int(float(over[0][0])), int(over[0][1])
        raise duty.BenchError(f"the quad run passed its budget of {budget} time steps ({n + spent} at "
                              f"decision {k} of the search, which stopped there)")
    if value_of(log, "bad_run") != 0:
        raise duty.BenchError("the deck could not finish the trim search")
    t_settled = value_of(log, "t_settled")
    steps = int(value_of(log, "run_steps"))
    code, hf, fail = (int(value_of(log, n)) for n in ("result_code", "result_half", "result_fail"))
    t_end = value_of(log, "end_time")
    dec = re.findall(r"^decision (\d+): qcmp (\d), code (\d+), half (\d), fail (\d)", log, re.M)
    reads = [float(x) for x in re.findall(r"^readout \d+: at (\S+),", log, re.M)]
    edges = [float(x) for x in re.findall(r"^readout \d+: at \S+, QCLK edge (\S+),", log, re.M)]
    decisions = [int(x[1]) for x in dec]
    if [int(x[0]) for x in dec] != list(range(len(dec))) or len(reads) != len(dec):
        raise duty.BenchError("the deck's decisions are out of order or unmatched")
    codes, r_code, r_half, r_fail, finished = replay(decisions)
    if not finished:
        raise duty.BenchError(f"the deck stopped after {len(decisions)} decisions, before the rule's end")
    if codes != [int(x[2]) for x in dec] or (r_code, r_half, r_fail) != (code, hf, fail):
        raise duty.BenchError("the deck's trim codes differ from the logic's rule on the same decisions")
    waited = [(int(round(float(n))), int(w)) for n, w in
              re.findall(r"^wait \d+: (\S+) REF cycles, rule (\d)", log, re.M)]
    if len(waited) != len(edges):
        raise duty.BenchError("the deck's waits and decisions are unmatched")
    for k, (tr, te) in enumerate(zip(reads, edges)):
        if not 0.5 * T_READ <= tr - te <= (1 + N_REREAD) * T_READ + 1e-9:
            raise duty.BenchError(f"read-out at {tr:.4g} s is {tr - te:.3g} s after QCLK's edge, "
                                  f"not about {T_READ:.3g} s")
        if k == 0:
            n = te / T_REF
            if abs(n - round(n)) > 0.01 or te < first_rise(t_settled) - 1e-12 or \
                    round(n) > max(nmax[0], round(first_rise(t_settled) / T_REF)) or round(n) != waited[0][0]:
                raise duty.BenchError(f"the first QCLK edge at {te:.6g} s is not a REF edge from the "
                                      f"settling's first to cycle {nmax[0]}")
            on = round(n) * T_REF
        else:
            n = (te - edges[k - 1]) / T_REF
            if abs(n - round(n)) > 0.01 or not N_MIN <= round(n) <= nmax[k] or round(n) != waited[k][0]:
                raise duty.BenchError(f"decision {k}'s QCLK edge {n:.3f} REF cycles after the last, not "
                                      f"{N_MIN}..{nmax[k]} on REF's grid")
            on = edges[k - 1] + round(n) * T_REF
        if abs(te - (on + T_EDGE / 2)) > T_EDGE:
            raise duty.BenchError(f"decision {k}'s QCLK edge at {te:.6g} s, not on its REF edge {on:.6g} s")
    after_state = int(value_of(log, "after_state"))
    cpu = duty.phase_cpu(log)

    d = read_wrdata(rundir / "run.txt", expect_stop=t_end)
    t = d["time"]
    v = {n: d[f"v({n})"] for n in ("ip", "in", "qp", "qn")}
    before, _, drift_before = settled_quad(t, v, half, t_settled)
    after_q, duties, drift_after = settled_quad(t, v, half, t_end)
    dx = d["v(vx)"] - d["v(vxb)"]
    m = (t >= edges[-1] - T_REF) & (t <= edges[-1])
    ripple = float(np.ptp(dx[m])) * 1e3
    m = t >= t_end - duty.JUDGED * T_RING
    f_ring = frequency(crossings(t[m], (d["v(s1p)"] - d["v(s1n)"])[m], 0.0, edge="rise"), min_cycles=20)

    n_start = int(value_of(log, "steps_start"))
    n_last = int(value_of(log, "steps_to_last"))
    fig = {
        "before_deg": before["worst_deg"],
        "after_deg": after_q["worst_deg"],
        "drift_before_deg": drift_before,
        "drift_after_deg": drift_after,
        "dq_minus_di_pct": duties["qp"] - duties["ip"],
        "ripple_mv": ripple,
        "code": code,
        "half": hf,
        "qcal_fail": fail,
        "before_i_q_deg": before["i_q_deg"],
        "after_i_q_deg": after_q["i_q_deg"],
        "after_q_ib_deg": after_q["q_ib_deg"],
        "after_ib_qb_deg": after_q["ib_qb_deg"],
        "after_qb_i_deg": after_q["qb_i_deg"],
    }
    for k, (x, te) in enumerate(zip(decisions, edges)):
        fig[f"decision_{k}"] = x
        if k:
            fig[f"wait_{k}"] = waited[k][0]
            fig[f"early_{k}"] = int(waited[k][1] == 1)
        # VX - VXB over the REF cycle before the decision's edge, and its drift from the cycle before
        now = cycle_mean(t, dx, te - T_REF, te)
        fig[f"margin_mv_{k}"] = 1e3 * now
        fig[f"drift_mv_{k}"] = 1e3 * (now - cycle_mean(t, dx, te - 2 * T_REF, te - T_REF))
    fig.update({
        "f_mhz": f_ring / 1e6,
        "vctrl_v": value_of(log, "search_vctrl"),
        "band": band,
        "search_iter": value_of(log, "search_iter"),
        "steps": steps,
        "steps_start": n_start,
        "steps_search": n_last - n_start,
        "steps_after": steps - n_last,
        "steps_other_bands": spent,
        "ref_cycles_waited": sum(w for w, _ in waited[1:]),
        "cpu_start_s": cpu.get("start", float("nan")),
        "cpu_search_s": cpu.get("search", float("nan")),
        "cpu_after_s": cpu.get("after", float("nan")),
        "t_first_ns": reads[0] * 1e9,
        "t_end_ns": t_end * 1e9,
    })
    for k, x in fig.items():
        print(f"{k} = {x:.6g}")
    if abs(f_ring / F_TARGET - 1) > 0.01:
        raise duty.BenchError(f"the ring ran at {f_ring / 1e6:.1f} MHz, not within 1 % of 750 MHz")
    if fig["qcal_fail"]:
        print("qcal_fail: the check at r - 1 and r + 2 did not decide low and high, or r reached 0 or 31")
    if after_state != 1:
        raise duty.BenchError(f"the outputs had not settled {T_AFTER_MAX * 1e9:.0f} ns after the last decision")
    late = [f"{k} moved {fig[k]:+.4g} deg" for k in ("drift_before_deg", "drift_after_deg")
            if not abs(fig[k]) <= DRIFT_DEG]
    if late:
        raise duty.BenchError("not settled over the judged windows: " + "; ".join(late)
                              + f" (at most {DRIFT_DEG} deg)")
    if steps + spent > budget:
        raise duty.BenchError(f"the quad run took {steps + spent} time steps, over the budget of {budget}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (duty.BenchError, WaveformError, OSError, ValueError) as e:
        print(f"quad bench: {e}", file=sys.stderr)
        sys.exit(1)
