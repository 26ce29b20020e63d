#!/usr/bin/env python3
"""quad: quadrature error before and after the trim search, driven by the comparator.

Rows quad_after_trim, quad_stretch (quad.after_deg) and quad_before_trim (quad.before_deg), at
tt, ss and ff with ten mismatch samples each (specification section 9; design review D3, D4, F3,
F5).

Run by the sign-off tool from the project root, once per corner and sample, with
    SIGNOFF_HEADER   models, .temp, `.param vdd=` and the sample's mismatch
    SIGNOFF_NETLIST  every listed cell's subcircuit (bias, vref, v2i, csa_ring, tapbuf, div,
                     qdet, qcmp)
    SIGNOFF_DIR      this run's folder: decks, logs and waveforms go there
    SIGNOFF_VDD, SIGNOFF_CORNER
The circuit is the top's clock path as in the duty bench (benches/duty.py), with the divider on
S2's CK at N = 15, the detector on I, IB, Q, QB and the comparator on VX, VXB as in
spice/alaquad_pll.spice. The comparator's clock is the divider's output FB: a 50 MHz reference
derived from the ring and so locked to it (no reference loop: the ring is held at 750 MHz by its
control voltage, found as in the duty bench).

The trim search runs inside one transient (ngspice stop / alter / resume) by the logic's rule
(rtl/qtrim.sv): SAR over QTRIM[4:0], MSB first, from 10000, QCMP = 1 (Q late) clearing the bit
on trial; a result of 0 or 31 fails; then the check: QCMP must read 0 at r - 1 and 1 at r + 2
(31 at most), else qcal_fail and the mid code with HALF off; then HALF on at r, kept when QCMP
reads 0. The deck's codes are replayed here by the same rule and must agree.
Every read-out is aligned to FB: the deck finds FB's last rising edge, reads QCMP T_READ after
it and changes the code there, so the detector has N_WAIT FB cycles less T_READ to settle
before the comparator's next decision is latched. N_WAIT rests on the detector's settling (its
block bench: 106 ns from a 2.4 degree step, the MSB's size, to within 0.1 degree at ss; the
slower pole scales with the corner's RC, about 0.75x at tt and 0.56x at ff): 5 cycles at ss
(98 ns), 4 at tt (78 ns), 3 at ff (58 ns); margin_mv_k and drift_mv_k show what was left at
each decision. The logic itself waits longer (8 REF cycles and 3 of QCLK).
The duty loops start near their settled state (the duty bench's loop_ic), the ring from its
first stage held apart and the detector's filters at vdd/2; the first read-out comes at FB's
first edge after T_FIRST - 20 ns, as late as the step budget allows.
Figures (`name = number`): before_deg (mid code, the MEAS_CYCLES cycles before the first
decision), after_deg (the MEAS_CYCLES cycles from 5 ns after the last decision, in the final
state), dq_minus_di_pct (after), ripple_mv (peak-to-peak of VX - VXB over the FB cycle before
the last decision, the comparator's kickback included), code, half, qcal_fail, the decisions
(decision_k), and for each decision the mean of VX - VXB over the FB cycle before its edge
(margin_mv_k) and its change from the cycle before (drift_mv_k), f_mhz, vctrl_v, band,
search_steps, steps (budget 35,000: over it the bench fails) and the steps of each phase
(steps_first: start to first decision; steps_search: the decisions; steps_after).
Exits non-zero when a simulation fails or a figure cannot be measured.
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
import duty  # noqa: E402  (the duty bench's clock path, VCTRL search and helpers)

F_TARGET = duty.F_TARGET
T_FB = 15 / F_TARGET       # FB period, 20 ns
STEP_BUDGET = 35000
T_FIRST = {"tt": 220e-9, "ss": 240e-9, "ff": 200e-9}   # first read-out by then: the duty loops'
                           # settling, as long as the step budget allows
N_WAIT = {"tt": 4, "ss": 5, "ff": 3}   # FB cycles from a code change to the next read-out
T_READ = 2e-9              # FB edge to read-out: the comparator's latch has settled
T_AFTER = 5e-9             # last decision to the after window
MEAS_CYCLES = 24           # at least 20 (section 9)
STEPS_RUN = 24             # time steps a cycle (maximum step T/24; edges get more from the error control)
MAX_DECISIONS = 8          # 5 SAR bits, the two checks, HALF

_xtq = re.compile(r"^xtq (\S+) (\S+)( \S+){6} (\S+) (\S+) (\S+) (\S+) (\S+) tapbuf$", re.M)
if len(_xtq.findall(duty.CIRCUIT)) != 1 or len(re.findall(r"^cl5 ck2p 0 10f$", duty.CIRCUIT, re.M)) != 1:
    raise RuntimeError("quad: the duty bench's circuit changed; update the substitutions")
CIRCUIT = _xtq.sub(r"xtq \1 \2 q0 q1 q2 q3 q4 qh \4 \5 \6 \7 \8 tapbuf", duty.CIRCUIT)
CIRCUIT = re.sub(r"^cl5 ck2p 0 10f$", "cl5 ck2p 0 4f", CIRCUIT, flags=re.M)

BODY = CIRCUIT + """vct vctrl 0 {vctrl:.6f}
* the Q buffer's trim (mid code 10000) and half-LSB load, from the logic's outputs
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 {{vdd}}
vqh qh 0 0
* S2's CK into the divider (N = 15 = 01111, plus 4 fF of wire); FB clocks the comparator
vn4 n4 0 0
vn3 n3 0 {{vdd}}
vn2 n2 0 {{vdd}}
vn1 n1 0 {{vdd}}
vn0 n0 0 {{vdd}}
xdiv ck2p n0 n1 n2 n3 n4 fb vdd 0 div
cwfb fb 0 2f
xqd ip in qp qn vx vxb vdd 0 qdet
xqc vx vxb fb qc vdd 0 qcmp
cwvx vx 0 2f
cwvxb vxb 0 2f
cwqc qc 0 5f
{ic}
* the detector's filters at vdd/2 (90 degrees); the ring's first stage held apart for the
* operating point, as in the loop bench (with the ring at its symmetric point the buffers' outputs
* sit at a rail and the divider's dynamic nodes leave no operating point)
.ic v(vx)={{vdd/2}} v(vxb)={{vdd/2}} v(xqd.fx)={{vdd/2}} v(xqd.fxb)={{vdd/2}}
.ic v(s1p)={{vdd}} v(s1n)=0
"""

DECK = """quad: trim search on the comparator's decisions, band {band}, VCTRL {vctrl:.5f} V
""" + BODY + """.control
set wr_singlescale
set wr_vecnames
let half = {half}
let vhi = {vdd}
let nwait = {nwait}
let tread = {tread}
let tafter = {tafter}
let tmeas = {tmeas}
stop when time = {tprobe}
tran {step}p {tmax}n 0 {step}p
let code = 16
let hf = 0
let trial = 16
let res = 0
let dlo = 0
let fail = 0
let st = 0
let k = 0
let done = 0
let bad = 0
let after = 0
let tend = 0
while done = 0
  let n = length(time)
  let tv = time
  let tnow = tv[n-1]
  if tend > 0
    * the after window has run: the end
    let done = 1
    let bad = 2
  end
  * FB's last two rising edges before now
  let fbv = v(fb)
  let e0 = -1
  let e1 = -1
  let j = n - 1
  if bad = 2
    let j = 0
    let e1 = 0
  end
  while j > 0
    if fbv[j] > half
      if fbv[j-1] <= half
        let te = tv[j-1] + (half - fbv[j-1]) * (tv[j] - tv[j-1]) / (fbv[j] - fbv[j-1])
        if e0 < 0
          let e0 = te
        else
          let e1 = te
          let j = 0
        end
      end
    end
    let j = j - 1
  end
  if e1 < 0
    echo "quad_error: fewer than two FB edges before $&tnow"
    let bad = 1
    let done = 1
  end
  if bad = 0
    let tfb = e0 - e1
    if k = 0
      * the probe: the first read-out at the next FB edge
      let tnext = e0 + tfb + tread
      let k = 1
    else
      * a read-out: QCMP latched at FB's last edge
      let q = v(qc)[n-1]
      echo "readout $&st: at $&tnow, FB edge $&e0, period $&tfb, qcmp $&q"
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
        let after = 1
      end
      if fail = 1
        let code = 16
        let hf = 0
        let after = 1
      end
      echo "decision $&stn: qcmp $&d, code $&code, half $&hf, fail $&fail"
      let st = st + 1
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
      let tnext = e0 + nwait * tfb + tread
      if after = 1
        let tnext = tnow + tafter + tmeas
        let tend = tnext
      end
    end
  end
  if bad = 1
    let done = 1
  end
  if bad = 2
    let bad = 0
  end
  if done = 0
    echo "next stop $&tnext"
    stop when time = $&tnext
    resume
  end
end
let steps = length(time) - 1
echo "run_steps = $&steps"
echo "bad_run = $&bad"
echo "result_code = $&code"
echo "result_half = $&hf"
echo "result_fail = $&fail"
echo "end_time = $&tnow"
wrdata run.txt v(ip) v(in) v(qp) v(qn) v(vx) v(vxb) v(fb) v(qc) v(s1p) v(s1n)
.endc
.end
"""


def value_of(log: str, name: str) -> float:
    m = re.findall(rf"^{name} = (\S+)", log, re.M)
    if len(m) != 1:
        raise duty.BenchError(f"the deck did not print {name} once")
    return float(m[0])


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


def quad_in(t, v, half, t0, t1):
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
    q = quadrature_error(rise["ip"], rise["qp"], rise["in"], rise["qn"], min_cycles=20)
    d = {n: duty_cycle(rise[n], fall[n], min_cycles=20) for n in rise}
    return q, d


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

    band, vctrl, search_steps = duty.find_vctrl(rundir, header, netlist, vdd, corner)

    t_first = T_FIRST.get(corner, max(T_FIRST.values()))
    t_meas = (MEAS_CYCLES + 1.5) / F_TARGET
    n_wait = N_WAIT.get(corner, max(N_WAIT.values()))
    t_max = t_first + (MAX_DECISIONS * n_wait + 2) * T_FB + T_AFTER + t_meas + 20e-9
    step = 1e12 / (STEPS_RUN * F_TARGET)
    ic = duty.loop_ic(corner, vdd)
    deck = rundir / "quad_run.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, band=band, vctrl=vctrl, ic=ic,
                                tprobe=f"{(t_first - T_FB) * 1e9:.3f}n", step=f"{step:.2f}",
                                tmax=f"{t_max * 1e9:.3f}", half=f"{half:.4f}", vdd=f"{vdd:.4f}",
                                nwait=n_wait, tread=f"{T_READ:.4g}", tafter=f"{T_AFTER:.4g}",
                                tmeas=f"{t_meas:.6g}", **duty.bits(band)))
    log = duty.run_ngspice(deck, rundir)
    for line in re.findall(r"^quad_error: .*$", log, re.M):
        raise duty.BenchError(line)
    if value_of(log, "bad_run") != 0:
        raise duty.BenchError("the deck could not finish the trim search")
    steps = int(value_of(log, "run_steps"))
    code, hf, fail = (int(value_of(log, n)) for n in ("result_code", "result_half", "result_fail"))
    t_end = value_of(log, "end_time")
    dec = re.findall(r"^decision (\d+): qcmp (\d), code (\d+), half (\d), fail (\d)", log, re.M)
    reads = [float(x) for x in re.findall(r"^readout \d+: at (\S+),", log, re.M)]
    edges = [float(x) for x in re.findall(r"^readout \d+: at \S+, FB edge (\S+),", log, re.M)]
    decisions = [int(x[1]) for x in dec]
    if [int(x[0]) for x in dec] != list(range(len(dec))) or len(reads) != len(dec):
        raise duty.BenchError("the deck's decisions are out of order or unmatched")
    codes, r_code, r_half, r_fail, finished = replay(decisions)
    if not finished:
        raise duty.BenchError(f"the deck stopped after {len(decisions)} decisions, before the rule's end")
    if codes != [int(x[2]) for x in dec] or (r_code, r_half, r_fail) != (code, hf, fail):
        raise duty.BenchError("the deck's trim codes differ from the logic's rule on the same decisions")
    for tr, te in zip(reads, edges):
        if not 0.5 * T_READ <= tr - te <= T_READ + 1e-9:
            raise duty.BenchError(f"read-out at {tr:.4g} s is {tr - te:.3g} s after FB's edge, "
                                  f"not about {T_READ:.3g} s")

    d = read_wrdata(rundir / "run.txt", expect_stop=t_end)
    t = d["time"]
    v = {n: d[f"v({n})"] for n in ("ip", "in", "qp", "qn")}
    period = 1 / F_TARGET
    t1 = reads[0]
    before, _ = quad_in(t, v, half, t1 - (MEAS_CYCLES + 0.5) * period, t1)
    after, duties = quad_in(t, v, half, reads[-1] + T_AFTER, t_end)
    dx = d["v(vx)"] - d["v(vxb)"]
    m = (t >= edges[-1] - T_FB) & (t <= edges[-1])
    ripple = float(np.ptp(dx[m])) * 1e3
    m = t >= reads[-1]
    f_ring = frequency(crossings(t[m], (d["v(s1p)"] - d["v(s1n)"])[m], 0.0, edge="rise"), min_cycles=20)

    fig = {
        "before_deg": before["worst_deg"],
        "after_deg": after["worst_deg"],
        "dq_minus_di_pct": duties["qp"] - duties["ip"],
        "ripple_mv": ripple,
        "code": code,
        "half": hf,
        "qcal_fail": fail,
        "before_i_q_deg": before["i_q_deg"],
        "after_i_q_deg": after["i_q_deg"],
        "after_q_ib_deg": after["q_ib_deg"],
        "after_ib_qb_deg": after["ib_qb_deg"],
        "after_qb_i_deg": after["qb_i_deg"],
    }
    for k, (x, te) in enumerate(zip(decisions, edges)):
        fig[f"decision_{k}"] = x
        # VX - VXB over the FB cycle before the decision's edge, and its drift from the cycle before
        now = cycle_mean(t, dx, te - T_FB, te)
        fig[f"margin_mv_{k}"] = 1e3 * now
        fig[f"drift_mv_{k}"] = 1e3 * (now - cycle_mean(t, dx, te - 2 * T_FB, te - T_FB))
    n_first = int(np.searchsorted(t, reads[0]))
    n_search = int(np.searchsorted(t, reads[-1])) - n_first
    fig.update({
        "f_mhz": f_ring / 1e6,
        "vctrl_v": vctrl,
        "band": band,
        "search_steps": search_steps,
        "steps": steps,
        "steps_first": n_first,
        "steps_search": n_search,
        "steps_after": steps - n_first - n_search,
        "t_first_ns": reads[0] * 1e9,
        "t_end_ns": t_end * 1e9,
    })
    if abs(f_ring / F_TARGET - 1) > 0.01:
        raise duty.BenchError(f"the ring ran at {f_ring / 1e6:.1f} MHz, not within 1 % of 750 MHz")
    for k, x in fig.items():
        print(f"{k} = {x:.6g}")
    if fig["qcal_fail"]:
        print("qcal_fail: the check at r - 1 and r + 2 did not decide low and high, or r reached 0 or 31")
    if steps > STEP_BUDGET:
        raise duty.BenchError(f"the quad run took {steps} time steps, over the budget of {STEP_BUDGET}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (duty.BenchError, WaveformError, OSError, ValueError) as e:
        print(f"quad bench: {e}", file=sys.stderr)
        sys.exit(1)
