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
corner's settled level (CORRECTOR_START). First-cut buffers have none of these nodes.
"""

from __future__ import annotations

# VC, the corrector's integrator, settled on the ring at 750 MHz, nominal (V): duty bench at each
# corner (see docs/attempts/quad_after_trim_2.md); mismatch moves it by some tens of mV, which the
# loop settles within the benches' settling time.
CORRECTOR_START = {"tt": 0.833, "ss": 0.810, "ff": 0.890}
# The averages' common level as a share of VDD: each latch node rises through the cross pair
# (slower than its direct fall), so it sits below VDD/2.
SENSE_CM = {"tt": 0.46, "ss": 0.46, "ff": 0.46}

# The first-cut buffer's table (VBP, VBN at each corner), which the benches used before this
# buffer; kept only for the quad bench's test of that start. This module no longer gives it.
FIRST_CUT_START = {"tt": (0.83, 0.83), "ss": (0.85, 0.85), "ff": (0.82, 0.82)}


def start_ic(buffers: dict[str, bool | None], corner: str, vdd: float) -> str:
    """Deck lines that start each listed tap buffer at a rail-latched, balanced state."""
    if not buffers:
        raise ValueError("start_ic: no tap buffer instance given")
    if not 1.0 < vdd < 2.5:
        raise ValueError(f"start_ic: vdd {vdd} V is not a supply of this IP")
    vc = CORRECTOR_START.get(corner, CORRECTOR_START["tt"])
    half = f"{vdd * SENSE_CM.get(corner, SENSE_CM['tt']):.4f}"
    hi, lo = f"{vdd:.4f}", "0"
    nodes = []
    for path, inp_high in buffers.items():
        p_high = inp_high is True
        outp, outn = (hi, lo) if p_high else (lo, hi)
        # OUTP and OUTN are ports, named inside the instance by the bench's own nets, so they are
        # set through D, the output inverter's input: D opposite to OUT, C with OUT
        nodes += [f"v({path}.cp)={outp}", f"v({path}.cn)={outn}",
                  f"v({path}.dp)={outn}", f"v({path}.dn)={outp}",
                  f"v({path}.mq1)={half}", f"v({path}.mqb1)={half}",
                  f"v({path}.mq)={half}", f"v({path}.mqb)={half}",
                  f"v({path}.vc)={vc:.4f}"]
    return "* the tap buffers latched at the rails, their correctors balanced (alaquad/tapbuf_start.py)\n.ic " + " ".join(nodes)
