#!/usr/bin/env python3
"""quad: the duty figures and the quadrature before and after the trim search, from one settled
start a sample (design review B1, B3, B5).

Rows quad_after_trim, quad_stretch, quad_yield (quad.after_deg), quad_before_trim
(quad.before_deg), duty_low and duty_high (quad.min_pct, quad.max_pct), duty_match
(quad.pair_duty_pct), pair_rise_skew (quad.rise_skew_ps), pair_skew (quad.skew_ps) and
trim_range (quad.trim_used_pct), at tt, ss and ff with ten mismatch samples each (specification
section 9; design review C1, B1 to B5).

The search takes the logic's nine decisions in the logic's order over the signed code k (the
trim rule of design review B3); it decides before the logic's wait (11 REF cycles a decision in
rtl/qtrim.sv) only where its margin rule shows that the comparator's decision can no longer
change, and waits at most the detector's settling otherwise.

Run by the sign-off tool from the project root, once per corner and sample, with
    SIGNOFF_HEADER   models, .temp, `.param vdd=` and the sample's mismatch (`.option seed=N`)
    SIGNOFF_NETLIST  every listed cell's subcircuit (bias, vref, v2i, csa_ring, tapbuf, div,
                     qdet, qcmp; div for its input gates only)
    SIGNOFF_DIR      this run's folder: decks, logs and waveforms go there
    SIGNOFF_VDD, SIGNOFF_CORNER
The circuit is the top's clock path (spice/alaquad_pll.spice): bias, vref, v2i, csa_ring and
four tap buffers with the top's wire loads; I and Q carry the spine (150 fF each) and the
quadrature detector (qdet) with the comparator (qcmp) on VX, VXB; S2's and S4's buffers are
`tapbuf_tap` (the chains alone, as in the top, design review B2), S2's CK into the divider's
input gates (div_inv_s, div_inv_l and 4 fF, the top's replica of the divider's clock load),
S4's outputs into 10 fF. The I and Q buffers' TRIM4..0 come from sources as the logic drives
them: from the signed code k, Q's bank clamp(16 + ceil(k/2), 0, 31), I's clamp(16 - floor(k/2),
0, 31), QHALF on Q only, I's HALF low. No reference loop: the ring is held at 750 MHz by its
control voltage. The comparator's clock is QCLK as the logic gives it (rtl/qtrim.sv): low while
the detector settles, one rising edge on a REF edge (a 20 ns grid) for each decision, falling at
the read-out; 100 ps edges through 100 ohm.

Three ngspice runs of one deck, one sample (the same instances in the same order, so the same
mismatch; only the start, the saved vectors, the numerics and the .control differ):
0. probe.sp: one time step with every vector saved, for the nodes that `.ic` can name.
1. first_run.sp, the first run (at the measured run's numerics: see FIRST_NUMERICS): the ring latched at its own levels (RING_IC), the I and Q
   buffers from alaquad/tapbuf_start.py, the detector's filters at vdd/2, VCTRL at the
   corner's table value. Windows of 12 ring cycles: each reads the ring's frequency, each clock
   output's mean over its own last 12 cycles and each pair's e; from the second window on a
   frequency more than 0.1 % off 750 MHz moves VCTRL by the secant (or the table's slope; six
   moves at most; a VCTRL outside 0.2..0.8 vdd tries the next band, three at most; the window
   after a move is not read). The run ends once FIRST_N_FLAT windows in a row were flat (each
   clock's mean within FIRST_SETTLE_TOL of vdd, each corrector's VC - OX within FIRST_VC_TOL), or
   fails at T_FIRST. At its
   end it prints every node's value at its last time point (one instant, a window's end), its
   last window's means and e, and VCTRL.
2. quad_run.sp, the measured run, at NUMERICS: from that state by `.ic` on every node (without
   uic; the operating point solves the devices' internal nodes), VCTRL fixed at the first run's.
   Its first window (ending at T_W1) must match the first run's last window within the settling
   tolerances (each clock's mean within SETTLE_TOL of vdd, each corrector's VC - OX within
   FIRST_VC_TOL, 0.05 ps of e): else the deck runs no search and the bench fails. Further
   windows until N_FLAT flat in a row by the same rule and JUDGED cycles run (by T_SETTLE, else
   it fails); the judged window is the last JUDGED cycles there.
   a. the duty figures and before_deg over the judged window (untrimmed: k = 0, HALF off);
      each of them over the window's halves must be flat (DRIFT_TOL, DRIFT_DEG).
   b. the trim search inside the transient (stop / alter / resume), with the logic's rule
      (design review B3): SAR over c = k + 32, MSB first, from c = 32 with bit 5 on trial,
      QCMP = 1 (Q late) clearing it; a result of k = -32 or +31 raises qcal_fail; then the
      check: QCMP must read 0 at k = r - 1 and 1 at min(r + 2, 31), else qcal_fail and k = 0 with
      HALF off; then HALF on at r, kept when QCMP reads 0. Each decision's QCLK edge lies on a
      REF edge, the first one the first at least T_MARGIN after the settling (the code has held
      k = 0 since the first run's start: the detector is settled), each later one N_MIN to
      N_MAX[j] REF cycles after the last one's: the earliest at which VX - VXB can no longer
      cross zero before it settles (see TAU_DET), and at most the detector's settling from the
      code's move. The deck reads QCMP T_READ after each rising edge and changes the code there.
      The deck's codes are replayed here by the same rule and must agree.
   c. after the last decision, settling windows again (no VCTRL move) until N_FLAT flat in a row
      and JUDGED cycles after the last read-out; after_deg over the last JUDGED cycles there.
Figures (`name = number`): before_deg, after_deg, their drifts; the duty figures of the judged
window before the search (alaquad/duty_figures.py): min_pct, max_pct, pair_duty_pct,
rise_skew_ps, skew_ps and their drifts, duty_i_pct, duty_ib_pct, duty_q_pct, duty_qb_pct,
pair_i_pct, pair_q_pct (each pair's mean duty), e_i_ps, e_q_ps, skew_rf_*_ps and skew_fr_*_ps
(each pair's crossing skews), dq_minus_di_pct; after_dq_minus_di_pct, ripple_mv; code (k),
q_code, i_code, half, qcal_fail, trim_used_pct (100 k / 30, signed); decision_j, margin_mv_j,
drift_mv_j, wait_j, early_j; start_move_mv, start_move_vc_mv and start_move_e_ps (the measured run's first window
against the first run's last); f_mhz, vctrl_v, band, search_iter; steps and ngspice's CPU time
of each phase: steps_first / cpu_first_s (the first run, every band tried), steps_settle /
cpu_settle_s, steps_search / cpu_search_s, steps_after / cpu_after_s, steps (the measured run),
cpu_s (all runs); t_first_ns (the hand-over), t_settled_ns, t_end_ns.
Budgets (time steps, at each corner): the first run FIRST_BUDGET, the measured run RUN_BUDGET;
over either the bench fails (a run that fails costs no more than it must: the deck stops its
search at the decision past the budget).
Exits non-zero when a simulation fails, a figure cannot be measured or has not settled.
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

from alaquad import WaveformError, crossings, frequency, quadrature_error, read_wrdata  # noqa: E402
from alaquad import bench_state  # noqa: E402
from alaquad import duty_figures as dfig  # noqa: E402
from alaquad.tapbuf_start import start_ic  # noqa: E402

F_TARGET = dfig.F_RING
T_RING = dfig.T_RING
STEPS_RUN = 24             # the largest time step, T/24; the error control sets the steps
# Time-step control of the measured run (A/B runs on the first-cut buffer at tt, 274 ns from one
# start, against trtol = 1 and chgtol = 1e-16, which agree within 0.005 % of duty and 0.05 ps of
# e): the kit's default chgtol (1e-14 C) leaves the buffers' fF nodes at a charge tolerance ten
# times their charge; at 1e-15 the figures come within 0.02 % of duty, 0.05 ps of e and 0.25 ps
# of crossing skew for 1.9x the steps of the default.
NUMERICS = "method=trap chgtol=1e-15"
# The first run's: the measured run's. Looser runs from one first run's state (tt, nominal,
# 2026-12-22; six windows each) cost 0.54 (chgtol 1e-14) and 0.59 (trtol 15) of the CPU, but their
# e wandered by 0.3 to 1.2 ps a window and the correctors' VC by 1 to 2 mV, so a measured run from
# their state would not match their last window within E_TOL: no cheaper state to hand on.
FIRST_NUMERICS = NUMERICS
# The first run's start at each corner: band, VCTRL (V) and the slope (Hz/V) of a step where no
# secant is at hand; a stale table costs windows, not accuracy.
START = {"tt": (2, 0.421, 165e6), "ss": (3, 0.856, 110e6), "ff": (0, 1.000, 220e6)}
F_TOL = 1e-3               # the search ends within 0.1 % of 750 MHz (the figures need 1 %)
T_RING_START = 5e-9        # the ring's start from its latched state, before the first window
MAX_SEARCH = 6             # VCTRL moves at most
WINDOW = 12                # ring cycles a settling window
BACK = 1.25 * (WINDOW + 1.2) * T_RING   # a window's reach back from its end: 13 rising edges lie
                           # in it with the 13th before its end down to 600 MHz (a search's start)
N_FLAT = 2                 # flat windows in a row that end the settling
SETTLE_TOL = 3e-4          # of vdd: an output's 12-cycle mean moving less is flat (0.03 % duty)
E_TOL = 0.2e-12            # s: a pair's 12-cycle e moving less is flat (2.5 sigma of its noise)
# The judged windows: JUDGED cycles (48 whole I cycles, at least 20), each figure also over its
# halves (24 cycles each) for its drift. With 25 cycles the halves' 12-cycle e carried 0.07 to
# 0.1 ps of window noise each (tt sample 2, 2026-12-22), so |eI| + |eQ| moved about 0.14 ps rms
# between halves against its 0.25 ps drift tolerance, and one of five runs failed by noise
# alone (0.2523 ps); twice the cycles take the noise down by 1.4 and read a drift over twice
# the time.
JUDGED = 49
BANDS_TRIED = 3
# The settling rule of every run (the first, the measured run's start and its after phase): flat
# for N_FLAT windows in a row; flat: each clock's mean within SETTLE_TOL of vdd, and each
# corrector's steering input VC - OX (the slow loop's state; its mean over the window) within
# FIRST_VC_TOL, 0.05 ps of e at the steering's 0.18 ps a mV. The measured run's first window is
# held to the same against the first run's last (e's own 12-cycle reading is printed). Not e
# itself: at ff its 12-cycle reading moved 0.1 to 0.35 ps a window in settled runs (ff samples 1
# and 4, 2026-12-22: one failed the hand-over at 0.243 ps, one never saw two windows within
# 0.2 ps), at tt 0.07 to 0.1 ps; by e at E_TOL the first run ended while e still moved 0.1 to 0.15 ps a window,
# and one of ten measured runs at tt then opened 0.25 ps from it (tt sample 10, 2026-12-22); at
# half E_TOL one of ten at ff never ended, its 12-cycle e moving 0.1 to 0.3 ps a window with VC
# within 0.4 mV (ff sample 1). Nor VC alone: VC and OX settle together in common mode (4 mV a
# window at 140 ns, tt), which e does not see.
FIRST_SETTLE_TOL = SETTLE_TOL
FIRST_VC_TOL = 0.3e-3
FIRST_VC = (("xti.vc", "xti.ox"), ("xtq.vc", "xtq.ox"))
FIRST_N_FLAT = 2
# T_FIRST: 1.2 to 1.5 times the longest first run measured (design runs of ten samples a corner,
# 2026-12-22: 395 / 459 / 299 ns at tt / ss / ff).
T_FIRST = {"tt": 500e-9, "ss": 550e-9, "ff": 450e-9}
# The measured run: its first window ends at T_W1 (13 rising edges of every output from time 0),
# then windows of 12 cycles up to T_SETTLE.
T_W1 = (WINDOW + 2) * T_RING
T_SETTLE = T_W1 + 6 * WINDOW * T_RING
T_JUDGED_MIN = JUDGED * T_RING + 1e-9   # a judged window's reach back from its end, at least
# Budgets in time steps (see the docstring), from the design runs of ten samples a corner
# (2026-12-22, docs/attempts/quad_after_trim_4.md). The first run: T_FIRST at the steps a
# nanosecond measured (77 / 71 / 100 at tt / ss / ff: 38,500 / 39,000 / 45,000), rounded up. The
# measured run: the longest settling, nine times the dearest decision and the longest after
# phase (tt 5,546 + 9 x 4,027 + 5,823 = 47,612; ss 6,927 + 9 x 4,349 + 6,006 = 52,074; ff
# 11,357 + 9 x 4,441 + 8,195 = 59,521), with a quarter more.
FIRST_BUDGET = {"tt": 40000, "ss": 40000, "ff": 50000}
RUN_BUDGET = {"tt": 60000, "ss": 65000, "ff": 75000}
# The ring's start: latched at its own levels. (high, low, mean) of its outputs: the operating
# point's levels with S1 latched (the other stages follow it) and the mean while it runs at
# 750 MHz, nominal, from the duty bench's runs at each corner (2026-12-21).
RING_IC = {"tt": (0.880, 0.106, 0.570), "ss": (0.970, 0.141, 0.618), "ff": (0.818, 0.087, 0.545)}
PAIRS = dfig.PAIRS
E_PAIRS = [PAIRS["I"], PAIRS["Q"]]        # the pairs whose e the settling watches
CLOCKS = [n for pn in PAIRS.values() for n in pn]
# each buffer's instance and whether the ring's latched start puts its INP above its INN
# (S1P high: S2P low, S3P high, S4P low; each CSA half inverts)
BUFFERS = {"xti": True, "xtq": True, "xt2": False, "xt4": False}
TAPS = ("xt2", "xt4")      # tapbuf_tap: the chains alone

T_REF = 20e-9              # REF period, 50 MHz: QCLK's edges lie on REF's
# The waits (design review D4, C4). The detector's settling (its block bench: 106 ns from a
# 2.4 degree step to within 0.1 degree at ss; the slower pole scales with the corner's RC,
# about 0.75x at tt and 0.56x at ff) fits two equal poles of TAU_DET. After the code change of
# decision j the next decision waits at most N_MAX REF cycles from j's QCLK edge: the time in
# which that step (STEPS_UNIT, in units of I-Q spacing) settles to a third of a unit,
# (1 + x) e^-x = 1 / (3 step), plus the read-out's T_READ. It goes earlier, from N_MIN cycles on,
# at a REF edge where VX - VXB cannot cross zero before it settles: x, the last REF cycle's mean
# plus half its change from the cycle before (the slope), is at least M0 from zero and either
# moves away from zero or is at least M0 + K_RES x |slope| from it (K_RES = 2 TAU / T_REF bounds
# the residual of a two-pole settling by its slope a cycle).
TAU_DET = {"tt": 16.0e-9, "ss": 21.3e-9, "ff": 11.9e-9}
STEPS_UNIT = [16, 8, 4, 2, 1, 2, 3, 1.5]   # the code's moves after decisions 0..7 (at most)
N_MIN = 2
M0 = 8e-3                  # V: 3.6 sigma of the comparator's offset (2.2 mV, spice/qcmp.spice)
T_READ = 2e-9              # QCLK edge to read-out: the comparator's latch has settled
N_REREAD = 4               # a read-out at neither rail is read again T_READ later, this often at most
T_MARGIN = 0.5e-9          # settled to the first QCLK edge, at least
T_AFTER_MAX = 130e-9       # the after phase's settling, at most
DRIFT_DEG = 0.05           # settled: before_deg and after_deg move less over their window's halves
MAX_DECISIONS = 9          # 6 SAR bits, the two checks, HALF
K_HALF_RANGE = 30          # units of I-Q spacing: trim_used_pct = 100 k / 30
T_EDGE = 100e-12           # QCLK's edges (through 100 ohm)
# the vectors the measured run's figures read
SAVE = ("ip", "in", "qp", "qn", "vx", "vxb", "qclk", "qc", "s1p", "s1n", "xti.vc", "xti.ox", "xtq.vc", "xtq.ox")
# the first run's vectors written for the record
FIRST_SAVE = ("ip", "in", "qp", "qn", "s1p", "s1n", "xti.vc", "xti.ox", "xtq.vc", "xtq.ox", "vx", "vxb")


class BenchError(RuntimeError):
    pass


def env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"environment variable {name} is not set")
    return v


def run_ngspice(deck: Path, rundir: Path) -> str:
    """Run one deck in batch mode; fail on a non-zero exit or an aborted analysis."""
    log, err = deck.with_suffix(".log"), deck.with_suffix(".err")
    # stdout and stderr apart: ngspice's stop messages on stderr cut the deck's echo lines
    # mid-line when both go to one file
    with open(log, "w") as fh, open(err, "w") as fe:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, stdout=fh, stderr=fe).returncode
    text = log.read_text(errors="replace")
    if rc != 0:
        raise BenchError(f"ngspice exited {rc} on {deck.name} (see {log} and {err})")
    bad = [l for l in (text + "\n" + err.read_text(errors="replace")).splitlines()
           if re.search(r"timestep too small|simulation\(s\) aborted|singular matrix|"
                        r"no such vector|could not find a valid modelname|unknown subckt|"
                        r"^error|failed!|IC on non-existent node", l, re.I)]
    if bad:
        raise BenchError(f"{deck.name}: {bad[0].strip()} (see {log})")
    return text


def value_of(log: str, name: str) -> float:
    """A figure the deck printed once."""
    m = re.findall(rf"^{name} = (\S+)", log, re.M)
    if len(m) != 1:
        raise BenchError(f"the deck did not print {name} once")
    return float(m[0])


def bits(band: int) -> dict[str, str]:
    return {f"b{i}": ("{vdd}" if (band >> i) & 1 else "0") for i in range(3)}


def phase_cpu(log: str) -> dict[str, float]:
    """ngspice's transient analysis time (s) spent in each phase the deck names."""
    out, last = {}, 0.0
    for name, sec in re.findall(r"^phase (\w+)\s*\n\s*Transient analysis time = (\S+)", log, re.M):
        out[name] = float(sec) - last
        last = float(sec)
    return out


# The circuit: the same instances in the same order in every run of a sample.
CIRCUIT = """.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vpd pd 0 0
vset settle 0 0
xb pd nb pb vdd 0 bias
* the bandgap, the V-to-I and the ring on VDD, as in the top
xvr pd vbg vdd 0 vref
xv vctrl settle pd vbg vp vpb nb vdd 0 v2i
vb0 bd0 0 {b0}
vb1 bd1 0 {b1}
vb2 bd2 0 {b2}
xr vp vpb bd0 bd1 bd2 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 csa_ring
* the top's estimated wire loads: ring outputs to the tap buffers 3 fF, bias and control nets 10 fF
cws1p s1p 0 3f
cws1n s1n 0 3f
cws2p s2p 0 3f
cws2n s2n 0 3f
cws3p s3p 0 3f
cws3n s3n 0 3f
cws4p s4p 0 3f
cws4n s4n 0 3f
cwnb nb 0 10f
cwpb pb 0 10f
cwvp vp 0 10f
cwvpb vpb 0 10f
* the I and Q buffers' trims as the logic drives them (TRIM4..0 from the signed code k, QHALF on Q
* only; 100 ps edges through 100 ohm, set by the search); S2's and S4's taps at mid code 10000,
* HALF off, as in the top
vt1 t1 0 {{vdd}}
vt0 t0 0 0
""" + "".join(f"v{b}{j} {b}{j}s 0 pwl(0 {v} 1 {v})\nr{b}{j} {b}{j}s {b}{j} 100\n"
              for b, j, v in [("q", j, "{{vdd}}" if j == 4 else "0") for j in range(5)] + [("q", "h", "0")]
              + [("i", j, "{{vdd}}" if j == 4 else "0") for j in range(5)]) + """xti s1p s1n i0 i1 i2 i3 i4 t0 pd settle ip in vdd 0 tapbuf
xtq s3p s3n q0 q1 q2 q3 q4 qh pd settle qp qn vdd 0 tapbuf
xt2 s2p s2n t0 t0 t0 t0 t1 t0 pd ck2p ck2n vdd 0 tapbuf_tap
xt4 s4p s4n t0 t0 t0 t0 t1 t0 pd ck4p ck4n vdd 0 tapbuf_tap
* I and Q on the spine (150 fF each); S2's CK into the divider's input gates (below) and 4 fF of
* wire, S2's complement and S4's outputs into the top's 10 fF
cl1 ip 0 150f
cl2 in 0 150f
cl3 qp 0 150f
cl4 qn 0 150f
cl5 ck2p 0 4f
cl6 ck2n 0 10f
cl7 ck4p 0 10f
cl8 ck4n 0 10f
* S2's CK into the divider's input gates (the top's replica of the divider's clock load:
* div's xck1 and xck2 and cki's 4 fF)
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
vct vctrl 0 {vctrl:.6f}
"""
# nodes held by a voltage source to ground: no .ic on them
DRIVEN = tuple(sorted(set(re.findall(r"^v\w+ (\S+) 0 ", CIRCUIT, re.M))))

DECK = """quad: {title}, band {band}
""" + CIRCUIT + """.option {numerics}
{ic}
{save}
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def circuit_ic(corner: str, vdd: float) -> str:
    """The first run's start: the ring latched at its own levels (RING_IC), the four buffers from
    alaquad/tapbuf_start.py consistent with it, the detector's filters at vdd/2 (90 degrees)."""
    hi, lo, mean = RING_IC.get(corner, RING_IC["tt"])
    return (f"* the ring latched at its own levels (S1P high, S1N low), as it runs at 750 MHz\n"
            f".ic v(s1p)={hi:.4f} v(s1n)={lo:.4f}\n"
            + start_ic(BUFFERS, corner, vdd, ring=(hi, lo, mean), taps=TAPS)
            + "\n* the detector's filters at vdd/2 (90 degrees)\n"
            + ".ic v(vx)={vdd/2} v(vxb)={vdd/2} v(xqd.fx)={vdd/2} v(xqd.fxb)={vdd/2}")


def save_lines(save: list[str], per_line: int = 20) -> str:
    """`.save` lines for the vectors, a few a line."""
    v = [f"v({n})" for n in save]
    return "\n".join(".save " + " ".join(v[i:i + per_line]) for i in range(0, len(v), per_line))


def write_deck(rundir: Path, name: str, title: str, header: str, netlist: str, band: int,
               vctrl: float, numerics: str, ic: str, save: list[str], control: list[str] | str) -> Path:
    deck = rundir / name
    if not isinstance(control, str):
        control = "\n".join(control)
    deck.write_text(DECK.format(title=title, header=header, netlist=netlist, band=band, vctrl=vctrl,
                                numerics=numerics, ic=ic, save=save_lines(save),
                                control=control, **bits(band)))
    return deck


def control_windows(vdd: float, kv: float | None, t_limit: str, name: str, back: float,
                    e_tol: float | None, settle_tol: float, n_flat: int, first_check: bool = False,
                    vc: tuple[tuple[str, str], ...] = (), vc_tol: float = 0.0,
                    t_min: str | None = None, vc_init: list[float] | None = None) -> list[str]:
    """.control lines: a loop of settling windows, entered at a window's end (h_tnow set; h_p_C
    and h_q_C, each clock's last mean and each pair's last e, set: -1 for none yet).

    Each window (WINDOW ring cycles) reads the ring's frequency (S1P - S1N rising, 12 cycles),
    each clock output's mean over its own last 12 cycles (rising edge to rising edge, so no part
    cycle enters) and each pair's rising-edge error e over the same 12 cycles of its OUTP,
    looking back `back` seconds from the window's end. A window in which no output's mean moved
    by more than settle_tol of vdd, no pair's e by more than e_tol (unless None) and no difference
    of two nodes in `vc` (each a window's mean) by more than vc_tol (V) counts as flat. With kv
    (Hz/V), from the loop's second window on, a frequency more than F_TOL off 750 MHz moves
    VCTRL by (750 MHz - f) / kv (kv: the secant of the last two clean readings, or the table's)
    and restarts the count. Ends at n_flat flat
    windows in a row (h_state 1; with t_min, a control expression, not before it), where the
    next window would end past t_limit (a control
    expression, seconds; h_state 2), at VCTRL below 0.2 vdd (3) or above 0.8 vdd (4), after
    MAX_SEARCH moves (5), or, with first_check, when the first window is not flat (6). Prints each
    window as `NAME window K: ...`."""
    half = vdd / 2
    lines = ["let h_state = 0", "let h_k = 0", "let h_flat = 0", "let h_skip = 0", "let h_vp = -1",
             "let h_fp = 0"] + [f"let h_c{j} = {(vc_init[j] if vc_init else -10):.9g}" for j in range(len(vc))]
    lines += [
        "while h_state = 0",
        f"  let h_td = h_tnow - {back:.6g}",
        "  let h_ra = -1",
        "  let h_rb = -1",
        "  meas tran h_ra when v(s1p)=v(s1n) rise=1 td=$&h_td",
        f"  meas tran h_rb when v(s1p)=v(s1n) rise={WINDOW + 1} td=$&h_td",
        f"  let h_f = {WINDOW} / (h_rb - h_ra)",
        "  let h_dmax = 0",
        "  let h_emax = 0",
    ]
    for c in CLOCKS:
        lines += [
            "  let h_ra = -1",
            "  let h_rb = -1",
            f"  meas tran h_ra when v({c})={half:.5f} rise=1 td=$&h_td",
            f"  meas tran h_rb when v({c})={half:.5f} rise={WINDOW + 1} td=$&h_td",
            "  let h_a = -1",
            f"  meas tran h_a avg v({c}) from=$&h_ra to=$&h_rb",
            f"  if h_p_{c} >= 0",
            f"    let h_d = abs(h_a - h_p_{c})",
            "    if h_d > h_dmax",
            "      let h_dmax = h_d",
            "    end",
            "  else",
            f"    let h_dmax = {vdd:.4f}",
            "  end",
            f"  let h_p_{c} = h_a",
        ]
        pair = [n for p, n in E_PAIRS if p == c]
        if pair:
            # e over the same 12 cycles: N's k-th rising edge after P's first, less P's k-th,
            # less half P's mean period
            n = pair[0]
            lines += ["  let h_es = 0"]
            for k in range(1, WINDOW + 1):
                lines += [
                    "  let h_x = -1",
                    f"  meas tran h_x trig v({c}) val={half:.5f} rise={k} td=$&h_td "
                    f"targ v({n}) val={half:.5f} rise={k} td=$&h_ra",
                    "  let h_es = h_es + h_x",
                ]
            lines += [
                f"  let h_e = h_es / {WINDOW} - (h_rb - h_ra) / {2 * WINDOW}",
                f"  if h_q_{c} > -1",
                f"    let h_d = abs(h_e - h_q_{c})",
                "    if h_d > h_emax",
                "      let h_emax = h_d",
                "    end",
                "  else",
                "    let h_emax = 1",
                "  end",
                f"  let h_q_{c} = h_e",
            ]
    # each difference in vc over the ring's window, and its largest move from the last window's
    lines += ["  let h_cmax = 0",
              "  let h_ra = -1",
              "  let h_rb = -1",
              "  meas tran h_ra when v(s1p)=v(s1n) rise=1 td=$&h_td",
              f"  meas tran h_rb when v(s1p)=v(s1n) rise={WINDOW + 1} td=$&h_td"]
    for j, (a, b) in enumerate(vc):
        lines += [
            "  let h_ya = -10",
            "  let h_yb = -10",
            f"  meas tran h_ya avg v({a}) from=$&h_ra to=$&h_rb",
            f"  meas tran h_yb avg v({b}) from=$&h_ra to=$&h_rb",
            "  let h_x = h_ya - h_yb",
            f"  if abs(h_x - h_c{j}) > h_cmax",
            f"    let h_cmax = abs(h_x - h_c{j})",
            "  end",
            f"  let h_c{j} = h_x",
        ]
    lines += [
        "  let h_k = h_k + 1",
        f"  echo \"{name} window $&h_k: to $&h_tnow, vctrl $&h_vc, f $&h_f, largest move $&h_dmax\"",
        f"  echo \"{name} window $&h_k: largest move of e $&h_emax\"",
        "  let h_flat = h_flat + 1",
        f"  if h_dmax >= {settle_tol * vdd:.6g}",
        "    let h_flat = 0",
        "  end",
    ]
    if e_tol is not None:
        lines += [
            f"  if h_emax >= {e_tol:.6g}",
            "    let h_flat = 0",
            "  end",
        ]
    if vc:
        lines += [
            f"  echo \"{name} window $&h_k: largest move of VC - OX $&h_cmax\"",
            f"  if h_cmax >= {vc_tol:.6g}",
            "    let h_flat = 0",
            "  end",
        ]
    if first_check:
        lines += [
            "  if h_k = 1",
            f"    echo \"{name}_move_mean = $&h_dmax\"",
            f"    echo \"{name}_move_e = $&h_emax\"",
            f"    echo \"{name}_move_vc = $&h_cmax\"",
            "    if h_flat = 0",
            "      let h_state = 6",
            "    end",
            "  end",
        ]
    if kv is not None:
        # VCTRL moves on a clean reading: not the first window (the ring's start) nor the one
        # after a move (the frequency follows VCTRL with a lag of some ns); its slope is the
        # secant through the last two clean readings where they lie 5 mV or more apart and give
        # a third to three times the table's, else the table's
        lines += [
            "  if h_k >= 2",
            "    if h_skip = 1",
            "      let h_skip = 0",
            "      let h_flat = 0",
            "    else",
            "      let h_kv = " + f"{kv:.6g}",
            "      if abs(h_vc - h_vp) >= 0.005",
            "        let h_ks = (h_f - h_fp) / (h_vc - h_vp)",
            f"        if h_ks > {kv / 3:.6g}",
            f"          if h_ks < {3 * kv:.6g}",
            "            let h_kv = h_ks",
            "          end",
            "        end",
            "      end",
            "      let h_vp = h_vc",
            "      let h_fp = h_f",
            f"      if abs(h_f / {F_TARGET:.6g} - 1) > {F_TOL:g}",
            "        let h_flat = 0",
            "        let h_skip = 1",
            f"        let h_vc = h_vc + ({F_TARGET:.6g} - h_f) / h_kv",
            "        let h_it = h_it + 1",
            "        alter vct dc = $&h_vc",
            f"        if h_vc < {0.2 * vdd:.4f}",
            "          let h_state = 3",
            "        end",
            f"        if h_vc > {0.8 * vdd:.4f}",
            "          let h_state = 4",
            "        end",
            f"        if h_it > {MAX_SEARCH}",
            "          let h_state = 5",
            "        end",
            "      end",
            "    end",
            "  else",
            "    let h_flat = 0",
            "  end",
        ]
    lines += [
        "  if h_state = 0",
        f"    if h_flat >= {n_flat}",
        "      let h_state = 1",
    ] + ([f"      if h_tnow < {t_min}",
          "        let h_state = 0",
          "      end"] if t_min else []) + [
        "    end",
        "  end",
        "  if h_state = 0",
        f"    if h_tnow + {WINDOW * T_RING:.6g} > {t_limit}",
        "      let h_state = 2",
        "    end",
        "  end",
        "  if h_state = 0",
        f"    let h_tnext = h_tnow + {WINDOW * T_RING:.6g}",
        "    stop when time = $&h_tnext",
        "    resume",
        "    let h_tv = time",
        "    let h_tnow = h_tv[length(h_tv) - 1]",
        "  end",
        "end",
    ]
    return lines


def first_control(corner: str, vdd: float, v0: float, nodes: list[str]) -> list[str]:
    """The first run's .control: the transient from 0, windows with VCTRL's search until the
    first run's settling (or T_FIRST), then its last window's figures and every node's value."""
    kv = START.get(corner, START["tt"])[2]
    t_first = T_FIRST.get(corner, max(T_FIRST.values()))
    step = 1e12 / (STEPS_RUN * F_TARGET)
    lines = [f"let h_vc = {v0:.6f}", "let h_it = 0"]
    lines += [f"let h_p_{c} = -1" for c in CLOCKS] + [f"let h_q_{p} = -1" for p, _ in E_PAIRS]
    lines += [
        f"let h_tnext = {T_RING_START + BACK:.6g}",
        "stop when time = $&h_tnext",
        f"tran {step:.4g}p {(t_first + 2 * WINDOW * T_RING) * 1e9:.4f}n 0 {step:.4g}p",
        "let h_tv = time",
        "let h_tnow = h_tv[length(h_tv) - 1]",
    ]
    lines += control_windows(vdd, kv, f"{t_first:.6g}", "first", BACK, None, FIRST_SETTLE_TOL,
                             FIRST_N_FLAT, vc=FIRST_VC, vc_tol=FIRST_VC_TOL)
    lines += [
        "echo \"search_iter = $&h_it\"",
        "echo \"search_vctrl = $&h_vc\"",
        "let h_n1 = length(time) - 1",
        "echo \"steps_first = $&h_n1\"",
        "echo \"t_first = $&h_tnow\"",
        "echo \"first_state = $&h_state\"",
    ]
    lines += [f"print h_p_{c}" for c in CLOCKS] + [f"print h_q_{p}" for p, _ in E_PAIRS]
    lines += [f"print h_c{j}" for j in range(len(FIRST_VC))]
    lines += ["echo \"phase first\"", "rusage trantime"]
    lines += bench_state.control_dump(nodes)
    lines += ["wrdata first.txt " + " ".join(f"v({n})" for n in FIRST_SAVE)]
    return lines


def search_control(nmax: list[int], vdd: float, kres: float, budget: int) -> list[str]:
    """The trim search of the measured run's .control (design review B3), entered settled
    (h_tnow at the settling's end): QCLK's edges on REF's grid by the margin rule, QCMP read
    T_READ after each, the code moved by the logic's rule; prints each wait, read-out and
    decision, the result and the steps."""
    half = vdd / 2
    L = [
        f"compose h_nmax values {' '.join(map(str, nmax))}",
        "let h_rp = 0",
        f"let h_r = (floor((h_tnow + {T_MARGIN:.6g}) / {T_REF:.6g}) + 1) * {T_REF:.6g}",
        f"let vhi = {vdd:.4f}",
        "let cc = 32",
        "let hf = 0",
        "let trial = 32",
        "let res = 0",
        "let dlo = 0",
        "let fail = 0",
        "let st = 0",
        "let done = 0",
        "let bad = 0",
        "let kk = 0",
        "* the trim bits' last levels (mid code: bit 4 high)",
    ] + [f"let p{b}{j} = {vdd if j == 4 else 0:.4f}" for b in "qi" for j in range(5)] + [
        "let pqh = 0",
        "while done = 0",
        "  * the wait: QCLK rises on the first REF edge, N_MIN or more REF cycles after the last",
        "  * decision's, at which VX - VXB cannot cross zero before it settles, or at N_MAX",
        "  let h_go = 0",
        "  while h_go = 0",
        "    stop when time = $&h_r",
        "    resume",
        f"    let h_wn = floor((h_r - h_rp) / {T_REF:.6g} + 0.5)",
        f"    let h_t1 = h_r - {T_REF:.6g}",
        f"    let h_t0 = h_r - {2 * T_REF:.6g}",
        "    let h_a1 = -10",
        "    let h_b1 = -10",
        "    let h_a0 = -10",
        "    let h_b0 = -10",
        "    meas tran h_a1 avg v(vx) from=$&h_t1 to=$&h_r",
        "    meas tran h_b1 avg v(vxb) from=$&h_t1 to=$&h_r",
        "    meas tran h_a0 avg v(vx) from=$&h_t0 to=$&h_t1",
        "    meas tran h_b0 avg v(vxb) from=$&h_t0 to=$&h_t1",
        "    let h_m1 = h_a1 - h_b1",
        "    let h_sl = h_m1 - (h_a0 - h_b0)",
        "    let h_x = h_m1 + h_sl / 2",
        "    let h_safe = 0",
        "    if h_x * h_sl >= 0",
        f"      if abs(h_x) >= {M0:.6g}",
        "        let h_safe = 1",
        "      end",
        "    else",
        f"      if abs(h_x) - {kres:.4g} * abs(h_sl) >= {M0:.6g}",
        "        let h_safe = 1",
        "      end",
        "    end",
        "    let h_why = 0",
        "    if h_wn >= h_nmax[st]",
        "      let h_go = 1",
        "      let h_why = 2",
        "    end",
        f"    if h_wn >= {N_MIN}",
        "      if h_safe = 1",
        "        let h_go = 1",
        "        let h_why = 1",
        "      end",
        "    end",
        "    if h_go = 0",
        f"      let h_r = h_r + {T_REF:.6g}",
        "    end",
        "  end",
        "  echo \"wait $&st: $&h_wn REF cycles, rule $&h_why, x $&h_x, slope $&h_sl\"",
        f"  let h_e1 = h_r + {T_EDGE:.6g}",
        f"  let h_e2 = h_r + {T_READ:.6g}",
        f"  let h_e3 = h_e2 + {T_EDGE:.6g}",
        "  alter @vqclk[pwl] = [ $&h_r 0 $&h_e1 $&vhi $&h_e2 $&vhi $&h_e3 0 ]",
        "  stop when time = $&h_e2",
        "  resume",
        "  let n = length(time)",
        "  let tv = time",
        "  let tnow = tv[n-1]",
        "  * QCLK's last rising edge before now",
        "  let ckv = v(qclk)",
        "  let e0 = -1",
        "  let j = n - 1",
        "  while j > 0",
        f"    if ckv[j] > {half:.4f}",
        f"      if ckv[j-1] <= {half:.4f}",
        f"        let e0 = tv[j-1] + ({half:.4f} - ckv[j-1]) * (tv[j] - tv[j-1]) / (ckv[j] - ckv[j-1])",
        "        let j = 0",
        "      end",
        "    end",
        "    let j = j - 1",
        "  end",
        "  if e0 < 0",
        "    echo \"quad_error: no QCLK edge before $&tnow\"",
        "    let bad = 1",
        "  end",
        "  * a read-out: QCMP latched at QCLK's last edge; a latch still resolving (an input near",
        "  * zero) is read again with QCLK held high, every T_READ, up to N_REREAD times (the logic",
        "  * reads it through two flops, cycles later)",
        "  let q = v(qc)[n-1]",
        "  let h_nr = 0",
        f"  while h_nr < {N_REREAD}",
        "    let h_nr = h_nr + 1",
        "    if q > 0.2 * vhi",
        "      if q < 0.8 * vhi",
        f"        let h_e2 = tnow + {T_READ:.6g}",
        f"        let h_e3 = h_e2 + {T_EDGE:.6g}",
        "        alter @vqclk[pwl] = [ $&tnow $&vhi $&h_e2 $&vhi $&h_e3 0 ]",
        "        stop when time = $&h_e2",
        "        resume",
        "        let n = length(time)",
        "        let tv = time",
        "        let tnow = tv[n-1]",
        "        let q = v(qc)[n-1]",
        "        echo \"reread $&st: at $&tnow, qcmp $&q\"",
        "      end",
        "    end",
        "  end",
        "  echo \"readout $&st: at $&tnow, QCLK edge $&e0, qcmp $&q\"",
        "  if q > 0.8 * vhi",
        "    let d = 1",
        "  else",
        "    let d = 0",
        "    if q >= 0.2 * vhi",
        "      echo \"quad_error: QCMP at $&q V at the read-out $&st, neither 0 nor 1\"",
        "      let bad = 1",
        "    end",
        "  end",
        "  let stn = st",
        "  let last = 0",
        "  * the logic's rule over c = k + 32: SAR, bit 5 - st on trial, QCMP = 1 clearing it",
        "  if st < 6",
        "    if d = 1",
        "      let cc = cc - trial",
        "    end",
        "    let res = cc",
        "    let trial = trial / 2",
        "    if st < 5",
        "      let cc = cc + trial",
        "    else",
        "      if res = 0",
        "        let fail = 1",
        "      end",
        "      if res = 63",
        "        let fail = 1",
        "      end",
        "      if fail = 0",
        "        let cc = res - 1",
        "      end",
        "    end",
        "  end",
        "  * the check: r - 1 must read 0, then min(r + 2, 31) must read 1",
        "  if st = 6",
        "    let dlo = d",
        "    let cc = res + 2",
        "    if res >= 62",
        "      let cc = 63",
        "    end",
        "  end",
        "  if st = 7",
        "    if dlo = 0",
        "      if d = 1",
        "        let cc = res",
        "        let hf = 1",
        "      else",
        "        let fail = 1",
        "      end",
        "    else",
        "      let fail = 1",
        "    end",
        "  end",
        "  if st = 8",
        "    let hf = 1 - d",
        "    let last = 1",
        "  end",
        "  if fail = 1",
        "    let cc = 32",
        "    let hf = 0",
        "    let last = 1",
        "  end",
        "  let kk = cc - 32",
        "  * the banks: Q clamp(16 + ceil(k/2), 0, 31), I clamp(16 - floor(k/2), 0, 31)",
        "  let qcode = 16 + floor((kk + 1) / 2)",
        "  let icode = 16 - floor(kk / 2)",
        "  if qcode > 31",
        "    let qcode = 31",
        "  end",
        "  if qcode < 0",
        "    let qcode = 0",
        "  end",
        "  if icode > 31",
        "    let icode = 31",
        "  end",
        "  if icode < 0",
        "    let icode = 0",
        "  end",
        "  echo \"decision $&stn: qcmp $&d, k $&kk, q $&qcode, i $&icode, half $&hf, fail $&fail\"",
    ]
    L += [f"  let h_e0 = tnow + {T_EDGE:.6g}"]
    for bank, code in (("q", "qcode"), ("i", "icode")):
        L += [f"  let r = {code}"]
        for b in (4, 3, 2, 1, 0):
            if b:
                L += [f"  let b{b} = floor(r / {2 ** b})", f"  let r = r - {2 ** b} * b{b}"]
            else:
                L += ["  let b0 = r"]
            # each bit's edge: from its last level to the new one in T_EDGE
            L += [f"  let v{b} = vhi * b{b}",
                  f"  alter @v{bank}{b}[pwl] = [ $&tnow $&p{bank}{b} $&h_e0 $&v{b} ]",
                  f"  let p{bank}{b} = v{b}"]
    L += [
        "  let vh = vhi * hf",
        "  alter @vqh[pwl] = [ $&tnow $&pqh $&h_e0 $&vh ]",
        "  let pqh = vh",
        "  alter @vqclk[pwl] = [ $&tnow $&vhi $&h_e0 0 ]",
        "  if last = 1",
        "    let done = 1",
        "  else",
        "    let h_rp = h_r",
        f"    let h_r = h_r + {N_MIN} * {T_REF:.6g}",
        "  end",
        "  let st = st + 1",
        "  if bad = 1",
        "    let done = 1",
        "  end",
        "  * over the step budget (the bench fails there): the search stops at this decision",
        "  let h_nb = length(time) - 1",
        f"  if h_nb > {budget}",
        "    echo \"over_budget = $&h_nb at decision $&st\"",
        "    let bad = 2",
        "    let done = 1",
        "  end",
        "end",
        "echo \"result_k = $&kk\"",
        "echo \"result_half = $&hf\"",
        "echo \"result_fail = $&fail\"",
        "echo \"bad_run = $&bad\"",
        "echo \"t_last = $&tnow\"",
    ]
    return L


def run_control(corner: str, vdd: float, first: dict[str, float], nmax: list[int], kres: float,
                budget: int) -> list[str]:
    """The measured run's .control: from the first run's state, its first window against the
    first run's last one, the settling windows, the search and the after phase."""
    step = 1e12 / (STEPS_RUN * F_TARGET)
    t_stop = (T_SETTLE + 2 * T_REF + sum(nmax) * T_REF + MAX_DECISIONS * (1 + N_REREAD) * T_READ
              + T_AFTER_MAX + 4 * WINDOW * T_RING)
    L = ["let h_vc = -1", "let h_it = 0"]
    L += [f"let h_p_{c} = {first['mean_' + c]:.9g}" for c in CLOCKS]
    L += [f"let h_q_{p} = {first['e_' + p]:.9g}" for p, _ in E_PAIRS]
    L += [
        f"let h_tnext = {T_W1:.6g}",
        "stop when time = $&h_tnext",
        f"tran {step:.4g}p {t_stop * 1e9:.4f}n 0 {step:.4g}p",
        "let h_tv = time",
        "let h_tnow = h_tv[length(h_tv) - 1]",
    ]
    L += control_windows(vdd, None, f"{T_SETTLE:.6g}", "start", T_W1, None, SETTLE_TOL, N_FLAT,
                         first_check=True, t_min=f"{T_JUDGED_MIN:.6g}", vc=FIRST_VC, vc_tol=FIRST_VC_TOL,
                         vc_init=[first[f"vc{j}"] for j in range(len(FIRST_VC))])
    L += [
        "let h_n1 = length(time) - 1",
        "echo \"steps_settle = $&h_n1\"",
        "echo \"t_settled = $&h_tnow\"",
        "echo \"start_state = $&h_state\"",
        "echo \"phase settle\"",
        "rusage trantime",
        "if h_state = 1",
    ]
    L += ["  " + x for x in search_control(nmax, vdd, kres, budget)]
    L += [
        "  let h_n2 = length(time) - 1",
        "  echo \"steps_to_last = $&h_n2\"",
        "  echo \"phase search\"",
        "  rusage trantime",
        "  if bad = 0",
        f"    let h_tnext = tnow + {BACK:.6g}",
        "    stop when time = $&h_tnext",
        "    resume",
        "    let h_tv = time",
        "    let h_tnow = h_tv[length(h_tv) - 1]",
    ]
    L += ["    " + x for x in control_windows(vdd, None, f"{T_AFTER_MAX:.6g} + tnow", "after", BACK, None,
                                              SETTLE_TOL, N_FLAT, t_min=f"tnow + {T_JUDGED_MIN:.6g}",
                                              vc=FIRST_VC, vc_tol=FIRST_VC_TOL)]
    L += [
        "    echo \"after_state = $&h_state\"",
        "  end",
        "  let h_n3 = length(time) - 1",
        "  echo \"phase after\"",
        "  rusage trantime",
        "  echo \"end_time = $&h_tnow\"",
        "  echo \"run_steps = $&h_n3\"",
        "end",
        "if h_state > 1",
        "  let h_n3 = length(time) - 1",
        "  echo \"search_skipped = 1\"",
        "  echo \"end_time = $&h_tnow\"",
        "  echo \"run_steps = $&h_n3\"",
        "end",
        "wrdata run.txt " + " ".join(f"v({n})" for n in SAVE),
    ]
    return L


def replay(decisions: list[int]) -> tuple[list[int], int, int, int, bool]:
    """The logic's trim rule (design review B3) on a list of QCMP decisions (1: Q late).

    Returns (k after each decision, k, HALF, qcal_fail, finished): SAR over c = k + 32, MSB
    first from c = 32 with bit 5 on trial, QCMP = 1 clearing it, a result r of -32 or +31
    failing; the check at r - 1 (must read 0) and at min(r + 2, 31) (must read 1); HALF on at
    r, kept when it reads 0; a failure leaves k = 0 with HALF off. Raises BenchError on a
    decision past the rule's end."""
    ks, c, trial, res, half, fail, d_lo = [], 32, 32, 0, 0, 0, 0
    for j, d in enumerate(decisions):
        if d not in (0, 1):
            raise BenchError(f"decision {j} is {d}, not 0 or 1")
        if fail or j == MAX_DECISIONS:
            raise BenchError(f"{len(decisions)} decisions, but the rule ends after {j}")
        if j < 6:
            if d:
                c -= trial
            res, trial = c, trial // 2
            if j < 5:
                c += trial
            elif res in (0, 63):
                fail = 1
            else:
                c = res - 1
        elif j == 6:
            d_lo, c = d, min(res + 2, 63)
        elif j == 7:
            if d_lo == 0 and d == 1:
                c, half = res, 1
            else:
                fail = 1
        else:
            half = 1 - d
        if fail:
            c, half = 32, 0
        ks.append(c - 32)
    return ks, c - 32, half, fail, bool(fail) or len(decisions) == MAX_DECISIONS


def bank_codes(k: int) -> tuple[int, int]:
    """(Q's TRIM code, I's) for the signed code k: Q clamp(16 + ceil(k/2), 0, 31), I
    clamp(16 - floor(k/2), 0, 31)."""
    if not -32 <= k <= 31:
        raise BenchError(f"k = {k} is not a 6-bit signed code")
    return min(max(16 + ((k + 1) >> 1), 0), 31), min(max(16 - (k >> 1), 0), 31)


def settle_x(step: float) -> float:
    """x = t / TAU at which two equal poles leave 1 / (3 step) of a step: (1 + x) e^-x."""
    target, x = 1 / (3 * step), 1.0
    for _ in range(60):                   # Newton on (1 + x) e^-x - target; its slope is -x e^-x
        x += ((1 + x) * np.exp(-x) - target) / (x * np.exp(-x))
    return float(x)


def n_max(corner: str) -> list[int]:
    """The most REF cycles before each decision: 0 for the first (at once, on the first REF edge
    after the settling: the code has held k = 0 since the first run's start, so the detector
    starts settled with the state), each later one's from the last decision's QCLK edge; from
    TAU_DET at the corner."""
    tau = TAU_DET.get(corner, max(TAU_DET.values()))
    return [0] + [int(np.ceil((settle_x(d) * tau + T_READ) / T_REF - 1e-9)) for d in STEPS_UNIT]


def first_rise(t_settled: float) -> float:
    """QCLK's first rising edge: the first REF edge at least T_MARGIN after the settling (as the
    deck computes it)."""
    return (np.floor((t_settled + T_MARGIN) / T_REF) + 1) * T_REF


def quad_in(t, v, half, t0, t1, min_cycles=20):
    """Quadrature error (dict of quadrature_error) over [t0, t1]."""
    m = (t >= t0 - 1e-9) & (t <= t1)
    tt = t[m]
    rise = {}
    for name in ("ip", "in", "qp", "qn"):
        r = crossings(tt, v[name][m], half, edge="rise")
        rise[name] = r[(r >= t0) & (r <= t1)]
    return quadrature_error(rise["ip"], rise["qp"], rise["in"], rise["qn"], min_cycles=min_cycles)


def settled_quad(t, v, half, t_end) -> tuple[dict, float]:
    """(quadrature error over the last JUDGED cycles before t_end, the worst error's second
    half less its first)."""
    t0 = t_end - JUDGED * T_RING
    mid = t0 + 0.5 * (t_end - t0)
    q = quad_in(t, v, half, t0, t_end)
    a = quad_in(t, v, half, t0, mid, min_cycles=10)
    b = quad_in(t, v, half, mid, t_end, min_cycles=10)
    return q, b["worst_deg"] - a["worst_deg"]


def cycle_mean(t, x, t0, t1):
    m = (t >= t0) & (t <= t1)
    if m.sum() < 10:
        raise BenchError(f"too few points between {t0:.4g} and {t1:.4g} s")
    return float(np.trapezoid(x[m], t[m]) / (t[m][-1] - t[m][0]))


def first_run(rundir: Path, header: str, netlist: str, corner: str, vdd: float, nodes: list[str]):
    """The first run in the corner's band (the next band where VCTRL leaves its range). Returns
    (band, vctrl, {mean_C, e_P}, log, steps and CPU of every band tried)."""
    band, tried, steps, cpu = START.get(corner, START["tt"])[0], [], 0, 0.0
    first_budget = FIRST_BUDGET.get(corner, max(FIRST_BUDGET.values()))
    while True:
        if band in tried or not 0 <= band <= 7 or len(tried) == BANDS_TRIED:
            raise BenchError(f"no band among {tried} reaches {F_TARGET / 1e6:.0f} MHz")
        v0 = START.get(corner, START["tt"])[1] if not tried else vdd / 2
        tried.append(band)
        deck = write_deck(rundir, "first_run.sp", "the first run", header, netlist, band, v0,
                          FIRST_NUMERICS, circuit_ic(corner, vdd), nodes,
                          first_control(corner, vdd, v0, nodes))
        log = run_ngspice(deck, rundir)
        steps += int(value_of(log, "steps_first"))
        cpu += phase_cpu(log).get("first", float("nan"))
        state = int(value_of(log, "first_state"))
        if state == 3:
            print(f"band {band}: VCTRL for 750 MHz below its range; band {band - 1} next")
            band -= 1
            continue
        if state == 4:
            print(f"band {band}: VCTRL for 750 MHz above its range; band {band + 1} next")
            band += 1
            continue
        break
    print(f"steps_first = {steps}")
    print(f"cpu_first_s = {cpu:.6g}")
    print(f"t_first_ns = {value_of(log, 't_first') * 1e9:.6g}")
    if state == 5:
        raise BenchError("the first run's VCTRL search found no step to 750 MHz")
    if state != 1:
        raise BenchError(f"the first run had not settled by {T_FIRST.get(corner, 0) * 1e9:.0f} ns "
                         f"(VC - OX within {FIRST_VC_TOL * 1e3:g} mV, the means within {FIRST_SETTLE_TOL:g} of vdd)")
    if steps > first_budget:
        raise BenchError(f"the first run took {steps} time steps, over its budget of {first_budget}")
    first = {f"mean_{c}": value_of(log, f"h_p_{c}") for c in CLOCKS}
    first.update({f"e_{p}": value_of(log, f"h_q_{p}") for p, _ in E_PAIRS})
    first.update({f"vc{j}": value_of(log, f"h_c{j}") for j in range(len(FIRST_VC))})
    return band, value_of(log, "search_vctrl"), first, log, steps, cpu


def probe(rundir: Path, header: str, netlist: str, corner: str, vdd: float, band: int) -> list[str]:
    """The nodes that .ic can name: one time step of the deck with every vector saved."""
    v0 = START.get(corner, START["tt"])[1]
    deck = DECK.format(title="probe of the nodes", header=header, netlist=netlist, band=band, vctrl=v0,
                       numerics=NUMERICS, ic=circuit_ic(corner, vdd), save=".save all",
                       control="tran 1p 2p 0 1p\nwrite probe.raw", **bits(band))
    (rundir / "probe.sp").write_text(deck)
    run_ngspice(rundir / "probe.sp", rundir)
    nodes = bench_state.probe_nodes(rundir / "probe.raw", DRIVEN)
    (rundir / "probe.raw").unlink()
    return nodes


def main() -> int:
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    rundir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    half = vdd / 2
    nmax = n_max(corner)
    kres = 2 * TAU_DET.get(corner, max(TAU_DET.values())) / T_REF
    budget = RUN_BUDGET.get(corner, max(RUN_BUDGET.values()))

    # 0 and 1: the nodes, and the first run; its state at one instant into a state file
    nodes = probe(rundir, header, netlist, corner, vdd, START.get(corner, START["tt"])[0])
    band, vctrl, first, flog, steps_first, cpu_first = first_run(rundir, header, netlist, corner, vdd, nodes)
    t_state, state = bench_state.parse_dump(flog, nodes)
    bench_state.write_state(rundir / "state.txt", t_state, state,
                            f"first_run.sp at {t_state:.6g} s, band {band}, VCTRL {vctrl:.6f} V")
    t_state, state = bench_state.read_state(rundir / "state.txt", nodes, vdd)

    # 2: the measured run from that state, VCTRL fixed
    deck = write_deck(rundir, "quad_run.sp", "the measured run from the first run's state", header, netlist,
                      band, vctrl, NUMERICS, bench_state.ic_lines(state), list(SAVE),
                      run_control(corner, vdd, first, nmax, kres, budget))
    log = run_ngspice(deck, rundir)
    for line in re.findall(r"^quad_error: .*$", log, re.M):
        raise BenchError(line)
    cpu = phase_cpu(log)
    start_state = int(value_of(log, "start_state"))
    move_mean, move_e = value_of(log, "start_move_mean"), value_of(log, "start_move_e")
    move_vc = value_of(log, "start_move_vc")
    print(f"start_move_mv = {move_mean * 1e3:.6g}")
    print(f"start_move_vc_mv = {move_vc * 1e3:.6g}")
    print(f"start_move_e_ps = {move_e * 1e12:.6g}")
    print(f"steps_settle = {int(value_of(log, 'steps_settle'))}")
    print(f"cpu_settle_s = {cpu.get('settle', float('nan')):.6g}")
    if start_state == 6:
        raise BenchError(f"the measured run's first window differs from the first run's last: a mean by "
                         f"{move_mean * 1e3:.3g} mV (at most {SETTLE_TOL * vdd * 1e3:.3g}), a corrector's VC - OX "
                         f"by {move_vc * 1e3:.3g} mV (at most {FIRST_VC_TOL * 1e3:g}; e's 12-cycle reading moved "
                         f"{move_e * 1e12:.3g} ps); the search was not run")
    if start_state != 1:
        raise BenchError(f"the measured run had not settled by {T_SETTLE * 1e9:.0f} ns; the search was not run")
    over = re.findall(r"^over_budget = (\d+) at decision (\d+)", log, re.M)
    if over:
        n, k = int(float(over[0][0])), int(over[0][1])
        raise BenchError(f"the measured run passed its budget of {budget} time steps ({n} at decision {k} "
                         "of the search, which stopped there)")
    if value_of(log, "bad_run") != 0:
        raise BenchError("the deck could not finish the trim search")
    t_settled = value_of(log, "t_settled")
    steps = int(value_of(log, "run_steps"))
    k_res, hf, fail = (int(value_of(log, n)) for n in ("result_k", "result_half", "result_fail"))
    t_end = value_of(log, "end_time")
    dec = re.findall(r"^decision (\d+): qcmp (\d), k (\S+), q (\d+), i (\d+), half (\d), fail (\d)", log, re.M)
    reads = [float(x) for x in re.findall(r"^readout \d+: at (\S+),", log, re.M)]
    edges = [float(x) for x in re.findall(r"^readout \d+: at \S+, QCLK edge (\S+),", log, re.M)]
    decisions = [int(x[1]) for x in dec]
    if [int(x[0]) for x in dec] != list(range(len(dec))) or len(reads) != len(dec):
        raise BenchError("the deck's decisions are out of order or unmatched")
    ks, r_k, r_half, r_fail, finished = replay(decisions)
    if not finished:
        raise BenchError(f"the deck stopped after {len(decisions)} decisions, before the rule's end")
    if ks != [int(float(x[2])) for x in dec] or (r_k, r_half, r_fail) != (k_res, hf, fail):
        raise BenchError("the deck's trim codes differ from the logic's rule on the same decisions")
    if [bank_codes(k) for k in ks] != [(int(x[3]), int(x[4])) for x in dec]:
        raise BenchError("the deck's bank codes differ from the trim rule's clamp(16 + ceil(k/2)) and "
                         "clamp(16 - floor(k/2))")
    waited = [(int(round(float(n))), int(w)) for n, w in
              re.findall(r"^wait \d+: (\S+) REF cycles, rule (\d)", log, re.M)]
    if len(waited) != len(edges):
        raise BenchError("the deck's waits and decisions are unmatched")
    for j, (tr, te) in enumerate(zip(reads, edges)):
        if not 0.5 * T_READ <= tr - te <= (1 + N_REREAD) * T_READ + 1e-9:
            raise BenchError(f"read-out at {tr:.4g} s is {tr - te:.3g} s after QCLK's edge, not about "
                             f"{T_READ:.3g} s")
        if j == 0:
            n = te / T_REF
            if abs(n - round(n)) > 0.01 or round(n) != round(first_rise(t_settled) / T_REF) or \
                    round(n) != waited[0][0]:
                raise BenchError(f"the first QCLK edge at {te:.6g} s is not the first REF edge after the "
                                 f"settling ({first_rise(t_settled):.6g} s)")
            on = round(n) * T_REF
        else:
            n = (te - edges[j - 1]) / T_REF
            if abs(n - round(n)) > 0.01 or not N_MIN <= round(n) <= nmax[j] or round(n) != waited[j][0]:
                raise BenchError(f"decision {j}'s QCLK edge {n:.3f} REF cycles after the last, not "
                                 f"{N_MIN}..{nmax[j]} on REF's grid")
            on = edges[j - 1] + round(n) * T_REF
        if abs(te - (on + T_EDGE / 2)) > T_EDGE:
            raise BenchError(f"decision {j}'s QCLK edge at {te:.6g} s, not on its REF edge {on:.6g} s")
    after_state = int(value_of(log, "after_state"))

    d = read_wrdata(rundir / "run.txt", expect_stop=t_end)
    t = d["time"]
    v = {n: d[f"v({n})"] for n in ("ip", "in", "qp", "qn")}
    # a: the duty figures and the quadrature before the search, over the settled window
    whole, drift = dfig.judged(t, d, half, t_settled, JUDGED)
    before, drift_before = settled_quad(t, v, half, t_settled)
    # c: after the search
    after_q, drift_after = settled_quad(t, v, half, t_end)
    after_duty = dfig.pair_figures(t, d, half, t_end - JUDGED * T_RING, t_end, min_cycles=20)["duty"]
    dx = d["v(vx)"] - d["v(vxb)"]
    m = (t >= edges[-1] - T_REF) & (t <= edges[-1])
    ripple = float(np.ptp(dx[m])) * 1e3
    m = t >= t_settled - JUDGED * T_RING
    m &= t <= t_settled
    f_ring = frequency(crossings(t[m], (d["v(s1p)"] - d["v(s1n)"])[m], 0.0, edge="rise"), min_cycles=20)

    n_settle, n_last = int(value_of(log, "steps_settle")), int(value_of(log, "steps_to_last"))
    fig = {
        "before_deg": before["worst_deg"],
        "after_deg": after_q["worst_deg"],
        "drift_before_deg": drift_before,
        "drift_after_deg": drift_after,
    }
    fig.update(dfig.as_printed(whole))
    fig.update({f"drift_{k}": x for k, x in drift.items()})
    q_code, i_code = bank_codes(k_res)
    fig.update({
        "after_dq_minus_di_pct": after_duty["Q"] - after_duty["I"],
        "ripple_mv": ripple,
        "code": k_res,
        "q_code": q_code,
        "i_code": i_code,
        "half": hf,
        "qcal_fail": fail,
        "trim_used_pct": 100.0 * k_res / K_HALF_RANGE,
        "before_i_q_deg": before["i_q_deg"],
        "after_i_q_deg": after_q["i_q_deg"],
        "after_q_ib_deg": after_q["q_ib_deg"],
        "after_ib_qb_deg": after_q["ib_qb_deg"],
        "after_qb_i_deg": after_q["qb_i_deg"],
    })
    for j, (x, te) in enumerate(zip(decisions, edges)):
        fig[f"decision_{j}"] = x
        if j:
            fig[f"wait_{j}"] = waited[j][0]
            fig[f"early_{j}"] = int(waited[j][1] == 1)
        # VX - VXB over the REF cycle before the decision's edge, and its drift from the cycle before
        now = cycle_mean(t, dx, te - T_REF, te)
        fig[f"margin_mv_{j}"] = 1e3 * now
        fig[f"drift_mv_{j}"] = 1e3 * (now - cycle_mean(t, dx, te - 2 * T_REF, te - T_REF))
    fig.update({
        "f_mhz": f_ring / 1e6,
        "vctrl_v": vctrl,
        "band": band,
        "search_iter": value_of(flog, "search_iter"),
        "steps": steps,
        "steps_search": n_last - n_settle,
        "steps_after": steps - n_last,
        "ref_cycles_waited": sum(w for w, _ in waited[1:]),
        "cpu_search_s": cpu.get("search", float("nan")),
        "cpu_after_s": cpu.get("after", float("nan")),
        "cpu_s": cpu_first + sum(cpu.values()),
        "t_settled_ns": t_settled * 1e9,
        "t_decide_ns": reads[0] * 1e9,
        "t_end_ns": t_end * 1e9,
    })
    for k, x in fig.items():
        print(f"{k} = {x:.6g}")
    if abs(f_ring / F_TARGET - 1) > 0.01:
        raise BenchError(f"the ring ran at {f_ring / 1e6:.1f} MHz, not within 1 % of 750 MHz")
    if fig["qcal_fail"]:
        print("qcal_fail: the check at r - 1 and r + 2 did not decide low and high, or r reached -32 or +31")
    late = dfig.unsettled(drift)
    late += [f"{k} moved {fig[k]:+.4g} deg (at most {DRIFT_DEG})" for k in ("drift_before_deg",)
             if not abs(fig[k]) <= DRIFT_DEG]
    if late:
        raise BenchError("not settled over the judged window before the search: " + "; ".join(late))
    if after_state != 1:
        raise BenchError(f"the outputs had not settled {T_AFTER_MAX * 1e9:.0f} ns after the last decision")
    if not abs(fig["drift_after_deg"]) <= DRIFT_DEG:
        raise BenchError(f"not settled over the judged window after the search: after_deg moved "
                         f"{fig['drift_after_deg']:+.4g} deg (at most {DRIFT_DEG})")
    if steps > budget:
        raise BenchError(f"the measured run took {steps} time steps, over its budget of {budget}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, bench_state.StateError, WaveformError, OSError, ValueError) as e:
        print(f"quad bench: {e}", file=sys.stderr)
        sys.exit(1)
