"""The tap buffers' bench start state: `.ic` lines (without `uic`).

Every bench that holds tap buffers starts them through `start_ic`, so that a buffer's start
follows the buffer in spice/tapbuf.spice and lives in one place. The lines name nodes inside
each instance (`v(PATH.NODE)`); ngspice only warns on a node that is not there, so a bench that
reads its log should fail on "IC on non-existent node".

    start_ic(buffers, corner, vdd) -> str
        buffers: {instance path: the ring's start on its inputs}, the path as a deck probes it
                 ("xti", "xpll.xtbi"); True where INP starts above INN, False where below,
                 None where the ring's start leaves them equal or free.
        corner:  tt, ss, ff or a crossing (unknown names take tt's values)
        ring:    optional (high, low, mean): the levels of the ring's outputs at the start (its
                 latched state) and their mean while it runs. Given, the chains' AC-coupled
                 input nodes A start shifted from their running level by A_SHARE of their input's
                 step from its start to its mean, which shrinks the kick that the ring's first
                 cycles give the sensor's averages (a measured share, tuned at tt nominal on the
                 duty bench; it did not shrink the kick at ff: see A_SHARE).
        taps:    the paths among buffers that are `tapbuf_tap` (spice/tapbuf.spice: S2's and S4's,
                 the chains without the sensor and corrector): only their chains' nodes are set.

The buffer (two cross-coupled chains, an SR-latch sensor of the pair's rising-edge error and one
integrating corrector): its trim nodes C and the nodes D after them are latched by the cross
inverters, so they start at the rails, and the outputs follow D in the operating point (the
outputs are ports: inside an instance they bear the bench's net names, so no .ic names them):
OUTP high where INP starts above INN (the chain INN -> OUTP inverts five times) and low
otherwise; OUTP low where the ring leaves the inputs free, so that S2's CK, the divider's clock,
starts at a rail either way (the divider has no DC operating point with its clock between about
0.9 and 1.8 V). The sensor's averages MQ1, MQ (and MQB1, MQB)
start at their settled common level (SENSE_CM, a share of VDD), so the corrector starts balanced and its mirror
node OX takes its balanced level in the operating point; the integrator VC starts at the
corner's settled level (CORRECTOR_START). A tapbuf_tap has none of these nodes.
The quad bench starts its measured run from its first run's own state instead
(alaquad/bench_state.py); this start serves the first run and the other benches.
"""

from __future__ import annotations

# VC, the corrector's integrator, settled on the ring at 750 MHz, nominal (V): duty bench at each
# corner (see docs/attempts/quad_after_trim_2.md); mismatch moves it by some tens of mV, which the
# loop settles within the benches' settling time.
CORRECTOR_START = {"tt": 0.836, "ss": 0.828, "ff": 0.895}
# The averages' common level as a share of VDD: each latch node rises through the cross pair
# (slower than its direct fall), so it sits below VDD/2.
SENSE_CM = {"tt": 0.46, "ss": 0.46, "ff": 0.46}
# A, each chain's AC-coupled input node, at 750 MHz on the ring, nominal (V): its mean over the
# last 30 ns of the duty bench's runs at each corner (2026-12-21), i1's own trip with the
# corrector's steering; used with `ring` only.
A_RUN = {"tt": 0.850, "ss": 0.847, "ff": 0.866}
# The share of the input's step that A starts shifted by: the ring's first cycles are not yet
# its running ones, so the whole step (1.0) over-corrects (the I buffer's VC then left its level
# by +27 mV at tt, against -17 mV with none); 0.45 lies between (duty bench, tt, 2026-12-21).
# At ff the first windows' e moved 5 to 7 ps with 0.45 and with 1.0 alike: there the kick has
# another source, not found.
A_SHARE = 0.45

# The first-cut buffer's table (VBP, VBN at each corner), which the benches used before this
# buffer; kept only for the quad bench's test of that start. This module no longer gives it.
FIRST_CUT_START = {"tt": (0.83, 0.83), "ss": (0.85, 0.85), "ff": (0.82, 0.82)}


def start_ic(buffers: dict[str, bool | None], corner: str, vdd: float,
             ring: tuple[float, float, float] | None = None, taps: tuple[str, ...] = ()) -> str:
    """Deck lines that start each listed tap buffer at a rail-latched, balanced state."""
    if not buffers:
        raise ValueError("start_ic: no tap buffer instance given")
    if set(taps) - set(buffers):
        raise ValueError(f"start_ic: taps {sorted(set(taps) - set(buffers))} are not among the buffers")
    if not 1.0 < vdd < 2.5:
        raise ValueError(f"start_ic: vdd {vdd} V is not a supply of this IP")
    vc = CORRECTOR_START.get(corner, CORRECTOR_START["tt"])
    half = f"{vdd * SENSE_CM.get(corner, SENSE_CM['tt']):.4f}"
    hi, lo = f"{vdd:.4f}", "0"
    if ring is not None:
        r_hi, r_lo, r_mean = ring
        if not 0.0 <= r_lo < r_mean < r_hi <= vdd:
            raise ValueError(f"start_ic: ring levels {ring} are not low < mean < high within the supply")
        a_run = A_RUN.get(corner, A_RUN["tt"])
        # A at the start = its running level + (the input's start level - its running mean)
        a_from_high = a_run + A_SHARE * (r_hi - r_mean)
        a_from_low = a_run + A_SHARE * (r_lo - r_mean)
    nodes = []
    for path, inp_high in buffers.items():
        p_high = inp_high is True
        outp, outn = (hi, lo) if p_high else (lo, hi)
        # OUTP and OUTN are ports, named inside the instance by the bench's own nets, so they are
        # set through D, the output inverter's input: D opposite to OUT, C with OUT
        nodes += [f"v({path}.cp)={outp}", f"v({path}.cn)={outn}",
                  f"v({path}.dp)={outn}", f"v({path}.dn)={outp}"]
        if path not in taps:
            nodes += [f"v({path}.mq1)={half}", f"v({path}.mqb1)={half}",
                      f"v({path}.mq)={half}", f"v({path}.mqb)={half}",
                      f"v({path}.vc)={vc:.4f}"]
        if ring is not None and inp_high is not None:
            # xhn's input is INP (its A is AN), xhp's is INN (AP)
            an, ap = (a_from_high, a_from_low) if p_high else (a_from_low, a_from_high)
            nodes += [f"v({path}.an)={an:.4f}", f"v({path}.ap)={ap:.4f}"]
    return "* the tap buffers latched at the rails, their correctors balanced (alaquad/tapbuf_start.py)\n.ic " + " ".join(nodes)
