#!/usr/bin/env python3
"""quad: quadrature error before and after the trim search, driven by the comparator.

Rows quad_after_trim, quad_stretch (quad.after_deg) and quad_before_trim (quad.before_deg), at
tt, ss and ff with ten mismatch samples each (specification section 9; design review D3, D4, F3,
F5).

Run by the sign-off tool from the project root, once per corner and sample, with
    SIGNOFF_HEADER   models, .temp, `.param vdd=` and the sample's mismatch
    SIGNOFF_NETLIST  every listed cell's subcircuit (bias, vref, v2i, csa_ring, tapbuf, div, qdet, qcmp)
    SIGNOFF_DIR      this run's folder: decks, logs and waveforms go there
    SIGNOFF_VDD, SIGNOFF_CORNER
The circuit is the top's clock path as in the duty bench (benches/duty.py), with the divider on
S2's CK at N = 15, the detector on I, IB, Q, QB and the comparator on VX, VXB as in
spice/alaquad_pll.spice. The comparator's clock is the divider's output FB: a 50 MHz reference
derived from the ring and so locked to it (no reference loop: the ring is held at 750 MHz by its
control voltage, found as in the duty bench).

The trim search runs inside one transient (ngspice stop / alter / resume), by the logic's rule:
SAR over QTRIM[4:0], MSB first, from 10000; at each decision QCMP = 1 (VX > VXB: Q late) clears
the bit on trial, else it stays; each decision is read 7 REF cycles (140 ns) after the code
changed, so the comparator's last decision before it was taken at least six REF cycles after
the change. Then the final check:
the codes one below and two above the result (limited to 0..31) must decide opposite ways, else
qcal_fail = 1 is printed; then the result with HALF on. The duty loops start near their settled
state (as in the duty bench) and the detector's filters at vdd/2; the first decision comes after
T_FIRST, which the duty loops need at ss.
Figures (`name = number`): before_deg (mid code, the 24 cycles before the first decision),
after_deg (the 24 cycles after HALF goes on), dq_minus_di_pct (after), ripple_mv (peak-to-peak of
VX - VXB over the REF cycle before the sixth read-out, the comparator's kickback included), code, qcal_fail, the decisions, f_mhz,
vctrl_v, band, search_steps and steps (budget 35,000: over it the bench fails).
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
STEP_BUDGET = 35000
T_FIRST = 240e-9           # first decision: the duty loops' settling (duty bench)
T_WAIT = 140e-9            # code change to read-out: 7 REF cycles, so the last decision before it
                           # was taken at least 6 REF cycles after the change, whatever FB's phase
T_AFTER = 40e-9            # HALF on -> end: 5 ns, then 26 cycles
MEAS_CYCLES = 24
STEPS_RUN = 24             # time steps a cycle (maximum step T/24; edges get more from the error control)

CIRCUIT = duty.CIRCUIT.replace(
    "xtq s3p s3n t0 t0 t0 t0 t1 t0 pd qp qn vdd 0 tapbuf",
    "xtq s3p s3n q0 q1 q2 q3 q4 qh pd qp qn vdd 0 tapbuf").replace(
    "cl5 ck2p 0 10f\n",
    "cl5 ck2p 0 4f\n")
if "q0 q1 q2 q3 q4 qh" not in CIRCUIT or "cl5 ck2p 0 4f" not in CIRCUIT:
    raise RuntimeError("quad: the duty bench's circuit changed; update the substitutions")

DECK = """quad: trim search on the comparator's decisions, band {band}, VCTRL {vctrl:.5f} V
""" + CIRCUIT + """vct vctrl 0 {vctrl:.6f}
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
* the detector's filters at vdd/2 (90 degrees)
.ic v(vx)={{vdd/2}} v(vxb)={{vdd/2}} v(xqd.fx)={{vdd/2}} v(xqd.fxb)={{vdd/2}}
.control
set wr_singlescale
set wr_vecnames
{stops}
tran {step}p {stop}n 0 {step}p
* SAR, MSB first: the bit on trial is cleared when QCMP = 1 (Q late)
let code = 16
let trial = 16
let k = 0
let nd = 7
let dec = vector(7)
let res = 0
while k < nd
  let n = length(time)
  let q = v(qc)[n-1]
  let d = 0
  if q > {half}
    let d = 1
  end
  let dec[k] = d
  if k < 5
    if d = 1
      let code = code - trial
    end
    let trial = trial / 2
    if k < 4
      let code = code + trial
    end
    if k = 4
      let res = code
      let code = res - 1
      if code < 0
        let code = 0
      end
    end
  end
  if k = 5
    let code = res + 2
    if code > 31
      let code = 31
    end
  end
  if k = 6
    let code = res
  end
  let b4 = floor(code / 16)
  let r = code - 16 * b4
  let b3 = floor(r / 8)
  let r = r - 8 * b3
  let b2 = floor(r / 4)
  let r = r - 4 * b2
  let b1 = floor(r / 2)
  let b0 = r - 2 * b1
  let v4 = {vdd} * b4
  let v3 = {vdd} * b3
  let v2 = {vdd} * b2
  let v1 = {vdd} * b1
  let v0 = {vdd} * b0
  alter vq4 dc = $&v4
  alter vq3 dc = $&v3
  alter vq2 dc = $&v2
  alter vq1 dc = $&v1
  alter vq0 dc = $&v0
  if k = 6
    alter vqh dc = {vdd}
  end
  echo "decision $&k: qcmp $&d, next code $&code"
  let k = k + 1
  resume
end
let steps = length(time) - 1
echo "run_steps = $&steps"
echo "result_code = $&res"
let d5 = dec[5]
let d6 = dec[6]
echo "check_low = $&d5"
echo "check_high = $&d6"
wrdata run.txt v(ip) v(in) v(qp) v(qn) v(vx) v(vxb) v(fb) v(qc) v(s1p) v(s1n)
.endc
.end
"""


def value_of(log: str, name: str) -> float:
    m = re.findall(rf"^{name} = (\S+)", log, re.M)
    if len(m) != 1:
        raise duty.BenchError(f"the deck did not print {name} once")
    return float(m[0])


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


def main() -> int:
    header, netlist = duty.env("SIGNOFF_HEADER"), duty.env("SIGNOFF_NETLIST")
    rundir = Path(duty.env("SIGNOFF_DIR"))
    vdd = float(duty.env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    half = vdd / 2

    band, vctrl, search_steps = duty.find_vctrl(rundir, header, netlist, vdd, corner)

    t_dec = [T_FIRST + k * T_WAIT for k in range(7)]
    t_half = t_dec[-1]
    stop = t_half + T_AFTER
    ic = duty.loop_ic(corner)
    step = 1e12 / (STEPS_RUN * F_TARGET)
    deck = rundir / "quad_run.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, band=band, vctrl=vctrl, ic=ic,
                                stops="\n".join(f"stop when time = {t * 1e9:.3f}n" for t in t_dec),
                                step=f"{step:.2f}", stop=f"{stop * 1e9:.3f}", half=f"{half:.4f}",
                                vdd=f"{vdd:.4f}", **duty.bits(band)))
    log = duty.run_ngspice(deck, rundir)
    steps = int(value_of(log, "run_steps"))
    code = int(value_of(log, "result_code"))
    lo, hi = value_of(log, "check_low"), value_of(log, "check_high")
    decisions = [int(x) for x in re.findall(r"^decision \d+: qcmp (\d)", log, re.M)]
    if len(decisions) != 7:
        raise duty.BenchError(f"{len(decisions)} decisions were made, not 7")

    d = read_wrdata(rundir / "run.txt", expect_stop=stop)
    t = d["time"]
    v = {n: d[f"v({n})"] for n in ("ip", "in", "qp", "qn")}
    period = 1 / F_TARGET
    t1 = t_dec[0] - 1e-9
    before, _ = quad_in(t, v, half, t1 - (MEAS_CYCLES + 0.5) * period, t1)
    after, duties = quad_in(t, v, half, t_half + 5e-9, stop)
    m = (t >= t_dec[-2] - 20e-9) & (t <= t_dec[-2])
    ripple = float(np.ptp((d["v(vx)"] - d["v(vxb)"])[m])) * 1e3
    m = t >= t_half
    f_ring = frequency(crossings(t[m], (d["v(s1p)"] - d["v(s1n)"])[m], 0.0, edge="rise"), min_cycles=20)

    fig = {
        "before_deg": before["worst_deg"],
        "after_deg": after["worst_deg"],
        "dq_minus_di_pct": duties["qp"] - duties["ip"],
        "ripple_mv": ripple,
        "code": code,
        "qcal_fail": 0 if lo != hi else 1,
        "after_i_q_deg": after["i_q_deg"],
        "after_q_ib_deg": after["q_ib_deg"],
        "after_ib_qb_deg": after["ib_qb_deg"],
        "after_qb_i_deg": after["qb_i_deg"],
        "f_mhz": f_ring / 1e6,
        "vctrl_v": vctrl,
        "band": band,
        "search_steps": search_steps,
        "steps": steps,
    }
    for k, x in enumerate(decisions):
        fig[f"decision_{k}"] = x
    if abs(f_ring / F_TARGET - 1) > 0.01:
        raise duty.BenchError(f"the ring ran at {f_ring / 1e6:.1f} MHz, not within 1 % of 750 MHz")
    for k, x in fig.items():
        print(f"{k} = {x:.6g}")
    if fig["qcal_fail"]:
        print("qcal_fail: the codes one below and two above the result decided alike")
    if steps > STEP_BUDGET:
        raise duty.BenchError(f"the quad run took {steps} time steps, over the budget of {STEP_BUDGET}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (duty.BenchError, WaveformError, OSError, ValueError) as e:
        print(f"quad bench: {e}", file=sys.stderr)
        sys.exit(1)
