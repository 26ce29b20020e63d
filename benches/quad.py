#!/usr/bin/env python3
"""quad: quadrature error before and after the trim search, driven by the comparator.

Rows quad_after_trim, quad_stretch (quad.after_deg) and quad_before_trim (quad.before_deg), at
tt, ss and ff with ten mismatch samples each (specification section 9; design review D3, D4, F3,
F5).

Run by the sign-off tool from the project root, once per corner and sample, with
    SIGNOFF_HEADER   models, .temp, `.param vdd=` and the sample's mismatch
    SIGNOFF_NETLIST  every listed cell's subcircuit (bias, vref, v2i, csa_ring, tapbuf, div,
                     qdet, qcmp; div for its input gates only)
    SIGNOFF_DIR      this run's folder: decks, logs and waveforms go there
    SIGNOFF_VDD, SIGNOFF_CORNER
The circuit is the top's clock path as in the duty bench (benches/duty.py: ring, V-to-I, bias,
bandgap, four tap buffers, spine loads), the detector on I, IB, Q, QB and the comparator on VX,
VXB as in spice/alaquad_pll.spice. No reference loop: the ring is held at 750 MHz by its
control voltage, found as in the duty bench. The comparator's clock is QCLK as the logic gives
it (rtl/qtrim.sv): low while the detector settles after a code change, one rising edge on a REF
edge for each decision, falling where the code changes; 100 ps edges through 100 ohm. The
StrongARM's kickback into the detector's 63 kohm output goes with QCLK's edges: a free-running
50 MHz pulse source on the comparator moved VX - VXB by 16 mV at the first decision (0.8 degree
at the detector's 20 mV a degree) against the divider's FB, a 50 MHz clock too, on the same
sample (ff, sample 1, 2026-12-21), and turned its trim into qcal_fail; so the bench clocks the
comparator only as the logic does. The
divider is left out: in the top it makes FB for the PFD, which this bench does not have; S2's
CK carries the divider's input gates as dummy instances (div_inv_s, div_inv_l and 4 fF, the
top's replica of the divider's clock load), so S2 is loaded as in the top.

The trim search runs inside one transient (ngspice stop / alter / resume) by the logic's rule
(rtl/qtrim.sv): SAR over QTRIM[4:0], MSB first, from 10000, QCMP = 1 (Q late) clearing the bit
on trial; a result of 0 or 31 fails; then the check: QCMP must read 0 at r - 1 and 1 at r + 2
(31 at most), else qcal_fail and the mid code with HALF off; then HALF on at r, kept when QCMP
reads 0. The deck's codes are replayed here by the same rule and must agree.
QCLK rises every N_WAIT REF cycles (qclk_rises); the deck stops T_READ after each rising edge,
checks that QCLK rose there, reads QCMP and changes the code, so the detector has N_WAIT REF
cycles less T_READ to settle before the comparator's next decision is latched. N_WAIT rests
on the detector's settling (its block bench: 106 ns from a 2.4 degree step, the MSB's size, to within 0.1 degree
at ss; the slower pole scales with the corner's RC, about 0.75x at tt and 0.56x at ff): 5
cycles at ss (98 ns), 4 at tt (78 ns), 3 at ff (58 ns); margin_mv_k and drift_mv_k show what was
left at each decision. The logic itself waits longer (8 REF cycles low and 3 high).
The duty loops start near their settled state (buffer_start: the nodes follow the buffer in the
top), the ring from its first stage held apart and the detector's filters at vdd/2; QCLK first
rises on the first REF edge at or after T_FIRST - 20 ns, as late as the step budget allows.
The deck saves only the vectors it and the measurement read (KLU, tried with an A/B, is not
used: about 7 % less CPU time, within the machine's noise, and 0.055 degree on after_deg).
Figures (`name = number`): before_deg (mid code, the MEAS_CYCLES cycles before the first
decision), after_deg (the MEAS_CYCLES cycles from 5 ns after the last decision, in the final
state), dq_minus_di_pct (after), ripple_mv (peak-to-peak of VX - VXB over the REF cycle before
the last decision's QCLK edge), code, half, qcal_fail, the decisions (decision_k), and for
each decision the mean of VX - VXB over the REF cycle before its QCLK edge (margin_mv_k) and
its change from the cycle before (drift_mv_k), f_mhz, vctrl_v, band,
search_steps, steps (budget 35,000: over it the bench fails), the steps of each phase
(steps_first: start to first decision; steps_search: the decisions; steps_after), and the duty
loops' state: loop_start_mv (the largest distance of a loop node's start from its mean in the
after window) and loop_settle_mv (the largest move of a loop node's mean from the before window
to the after window; before_deg is settled only where this is small).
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
T_REF = 20e-9              # REF period, 50 MHz: QCLK's edges lie on REF's
STEP_BUDGET = 35000
T_FIRST = {"tt": 220e-9, "ss": 240e-9, "ff": 200e-9}   # QCLK first rises by then: the duty
                           # loops' settling, as long as the step budget allows (160 ns at ff
                           # moved before_deg by 0.27 degree on sample 1)
N_WAIT = {"tt": 4, "ss": 5, "ff": 3}   # REF cycles from one QCLK rise to the next
T_READ = 2e-9              # QCLK edge to read-out: the comparator's latch has settled
T_AFTER = 5e-9             # last decision to the after window
MEAS_CYCLES = 24           # at least 20 (section 9)
STEPS_RUN = 24             # time steps a cycle (maximum step T/24; edges get more from the error control)
MAX_DECISIONS = 8          # 5 SAR bits, the two checks, HALF
T_EDGE = 100e-12           # QCLK's edges (through 100 ohm)
# the vectors the deck and the measurement read (saving every node held 1 GB a run at ff)
SAVE = ("ip", "in", "qp", "qn", "vx", "vxb", "qclk", "qc", "s1p", "s1n")

_xtq = re.compile(r"^xtq (\S+) (\S+)( \S+){6} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) tapbuf$", re.M)
if len(_xtq.findall(duty.CIRCUIT)) != 1 or len(re.findall(r"^cl5 ck2p 0 10f$", duty.CIRCUIT, re.M)) != 1:
    raise RuntimeError("quad: the duty bench's circuit changed; update the substitutions")
CIRCUIT = _xtq.sub(r"xtq \1 \2 q0 q1 q2 q3 q4 qh \4 \5 \6 \7 \8 \9 tapbuf", duty.CIRCUIT)
CIRCUIT = re.sub(r"^cl5 ck2p 0 10f$", "cl5 ck2p 0 4f", CIRCUIT, flags=re.M)

BODY = CIRCUIT + """vct vctrl 0 {vctrl:.6f}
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
* QCLK as the logic gives it: one pulse a decision on REF's edges, 100 ps edges through 100 ohm
vqclk qcks 0 pwl({qclk})
rqclk qcks qclk 100
cwqclk qclk 0 2f
xqd ip in qp qn vx vxb vdd 0 qdet
xqc vx vxb qclk qc vdd 0 qcmp
cwvx vx 0 2f
cwvxb vxb 0 2f
cwqc qc 0 5f
{ic}
* the detector's filters at vdd/2 (90 degrees); the ring's first stage held apart for the
* operating point, as in the loop bench
.ic v(vx)={{vdd/2}} v(vxb)={{vdd/2}} v(xqd.fx)={{vdd/2}} v(xqd.fxb)={{vdd/2}}
.ic v(s1p)={{vdd}} v(s1n)=0
* only what the deck and the measurement read
.save {save}
"""

DECK = """quad: trim search on the comparator's decisions, band {band}, VCTRL {vctrl:.5f} V
""" + BODY + """.control
set wr_singlescale
set wr_vecnames
let half = {half}
let vhi = {vdd}
let tafter = {tafter}
let tmeas = {tmeas}
* the read-outs: T_READ after each QCLK rising edge (the pulses of the QCLK source)
compose treads values {treads}
let nreads = length(treads)
stop when time = {tread0}
tran {step}p {tmax}n 0 {step}p
let code = 16
let hf = 0
let trial = 16
let res = 0
let dlo = 0
let fail = 0
let st = 0
let done = 0
let bad = 0
let after = 0
while done = 0
  let n = length(time)
  let tv = time
  let tnow = tv[n-1]
  if after = 1
    * the after window has run: the end
    let done = 1
  else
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
    * a read-out: QCMP latched at QCLK's last edge
    let q = v(qc)[n-1]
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
    if after = 1
      let tnext = tnow + tafter + tmeas
    else
      if st >= nreads
        echo "quad_error: the trim wants a decision past the last QCLK pulse"
        let bad = 1
      else
        let tnext = treads[st]
      end
    end
    if bad = 1
      let done = 1
    end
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
wrdata run.txt {save}
.endc
.end
"""


# The tap buffers' duty loops start near their settled state: the duty bench's loop_ic (its
# table of the first-cut buffer's settled correctors, measured on this bench), checked against
# the listed buffer's nodes.


def subckt_nodes(netlist: str, name: str) -> set[str]:
    """Every word (lower case) in the body of subcircuit `name` of a netlist's text."""
    m = re.search(rf"^\.subckt\s+{name}\s(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not m:
        raise duty.BenchError(f"the netlist has no subcircuit {name}")
    return set(m.group(1).lower().split())


def buffer_start(corner: str, vdd: float, netlist: str) -> tuple[str, str]:
    """(deck lines that start the four tap buffers' duty loops near their settled state, whose
    start it is): the duty bench's loop_ic, which follows the buffer in the top. netlist is the
    cells' text; fails when that start names a node the listed tap buffer does not have."""
    have = subckt_nodes(netlist, "tapbuf")
    line = duty.loop_ic(corner, vdd)
    if not all(n.lower() in have for n in re.findall(r"v\(x\w+\.(\w+)\)", line)):
        raise duty.BenchError("the duty bench's loop_ic names nodes the tap buffer does not have")
    return line, "the duty bench's loop_ic"


def qclk_rises(t_first: float, n_wait: int) -> list[float]:
    """QCLK's rising edges, one for each decision the rule may take: the first on the first REF
    edge at or after t_first - T_REF, then every n_wait REF cycles."""
    k0 = int(np.ceil((t_first - T_REF) / T_REF - 1e-9))
    return [(k0 + k * n_wait) * T_REF for k in range(MAX_DECISIONS)]


def qclk_pwl(rises: list[float], vdd: float) -> str:
    """PWL points of QCLK as the logic gives it: low while the detector settles, high from each
    rising edge to its read-out T_READ later (where the code changes and QCLK falls)."""
    pts = ["0 0"]
    for r in rises:
        pts += [f"{r:.6g} 0", f"{r + T_EDGE:.6g} {vdd:.4f}", f"{r + T_READ:.6g} {vdd:.4f}",
                f"{r + T_READ + T_EDGE:.6g} 0"]
    return " ".join(pts)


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
    rises = qclk_rises(t_first, n_wait)
    reads = [r + T_READ for r in rises]
    t_max = reads[-1] + T_AFTER + t_meas + 20e-9
    step = 1e12 / (STEPS_RUN * F_TARGET)
    ic, source = buffer_start(corner, vdd, Path(netlist).read_text())
    print(f"duty loops started from {source}")
    watch = sorted(set(re.findall(r"v\((x\w+\.\w+)\)=", ic)))
    save = list(SAVE) + watch
    deck = rundir / "quad_run.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, band=band, vctrl=vctrl, ic=ic,
                                save=" ".join(f"v({n})" for n in save),
                                qclk=qclk_pwl(rises, vdd),
                                treads=" ".join(f"{r:.6g}" for r in reads),
                                tread0=f"{reads[0]:.6g}", step=f"{step:.2f}",
                                tmax=f"{t_max * 1e9:.3f}", half=f"{half:.4f}", vdd=f"{vdd:.4f}",
                                tafter=f"{T_AFTER:.4g}",
                                tmeas=f"{t_meas:.6g}", **duty.bits(band)))
    log = duty.run_ngspice(deck, rundir)
    # ngspice only warns on an .ic of a node that is not there (a buffer whose loop nodes changed)
    for line in re.findall(r"^Warning ?: IC on non-existent node.*$", log, re.M):
        raise duty.BenchError(f"{line.strip()}: buffer_start names nodes the buffer does not have")
    for line in re.findall(r"^quad_error: .*$", log, re.M):
        raise duty.BenchError(line)
    if value_of(log, "bad_run") != 0:
        raise duty.BenchError("the deck could not finish the trim search")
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
    for tr, te in zip(reads, edges):
        if not 0.5 * T_READ <= tr - te <= T_READ + 1e-9:
            raise duty.BenchError(f"read-out at {tr:.4g} s is {tr - te:.3g} s after QCLK's edge, "
                                  f"not about {T_READ:.3g} s")

    d = read_wrdata(rundir / "run.txt", expect_stop=t_end)
    t = d["time"]
    v = {n: d[f"v({n})"] for n in ("ip", "in", "qp", "qn")}
    period = 1 / F_TARGET
    t1 = reads[0]
    before, _ = quad_in(t, v, half, t1 - (MEAS_CYCLES + 0.5) * period, t1)
    after, duties = quad_in(t, v, half, reads[-1] + T_AFTER, t_end)
    dx = d["v(vx)"] - d["v(vxb)"]
    m = (t >= edges[-1] - T_REF) & (t <= edges[-1])
    ripple = float(np.ptp(dx[m])) * 1e3
    # the duty loops: how far each node moved from the start and from the before window to the after window
    t_b0, t_a0 = t1 - (MEAS_CYCLES + 0.5) * period, reads[-1] + T_AFTER
    loop_start = loop_settle = 0.0
    for n in watch:
        x = d[f"v({n})"]
        end = cycle_mean(t, x, t_a0, t_end)
        loop_start = max(loop_start, abs(x[0] - end))
        loop_settle = max(loop_settle, abs(cycle_mean(t, x, t_b0, t1) - end))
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
        # VX - VXB over the QCLK cycle before the decision's edge, and its drift from the cycle before
        now = cycle_mean(t, dx, te - T_REF, te)
        fig[f"margin_mv_{k}"] = 1e3 * now
        fig[f"drift_mv_{k}"] = 1e3 * (now - cycle_mean(t, dx, te - 2 * T_REF, te - T_REF))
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
        "loop_start_mv": 1e3 * loop_start,
        "loop_settle_mv": 1e3 * loop_settle,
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
