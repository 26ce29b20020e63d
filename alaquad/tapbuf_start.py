"""The tap buffers' start state for the benches: `.ic` lines (without `uic`).

Every bench that holds tap buffers starts them through `start_ic`, so that a buffer's start
follows the buffer in spice/tapbuf.spice and lives in one place. The lines name nodes inside
each instance (`v(PATH.NODE)`); ngspice only warns on a node that is not there, so a bench that
reads its log should fail on "IC on non-existent node".

    start_ic(buffers, corner, vdd) -> str
        buffers: {instance path: the ring's start on its inputs}, the path as a deck probes it
                 ("xti", "xpll.xtbi"); True where INP starts above INN, False where below,
                 None where the ring's start leaves them equal or free.
        corner:  tt, ss, ff or a crossing (unknown names take tt's values)

First cut (AC-coupled chains with a duty corrector on each output): the correctors' OTA outputs
VBP and VBN (each the bias of an AC-coupled input, integrated on 1.7 pF) at each corner, the mean
of sample 1's loops at the end of the quad bench's run (2026-12-21, ring on VDD: tt 0.826, ss
0.848, ff 0.819 V), and the averages MP and MN at VREF (100/201 of vdd); mismatch spreads VBP
and VBN by about 19 mV rms, and the loops' time constant is about 95 ns at ff. Its outputs follow
their AC-coupled inputs, so the ring's start does not enter.
"""

from __future__ import annotations

FIRST_CUT_START = {"tt": (0.83, 0.83), "ss": (0.85, 0.85), "ff": (0.82, 0.82)}


def start_ic(buffers: dict[str, bool | None], corner: str, vdd: float) -> str:
    """Deck lines that start each listed tap buffer near its settled state."""
    if not buffers:
        raise ValueError("start_ic: no tap buffer instance given")
    vbp, vbn = FIRST_CUT_START.get(corner, FIRST_CUT_START["tt"])
    vref = vdd * 100 / 201
    nodes = []
    for path in buffers:
        nodes += [f"v({path}.vbp)={vbp}", f"v({path}.vbn)={vbn}", f"v({path}.mp)={vref:.4f}",
                  f"v({path}.mn)={vref:.4f}"]
    return "* the tap buffers near their settled state (alaquad/tapbuf_start.py)\n.ic " + " ".join(nodes)
