#!/usr/bin/env python3
"""Lock-transient plot of the loop bench: VCTRL and the phase error at the PFD against time.

Usage: plot_lock.py RUNDIR OUT.png   (RUNDIR holds lock.txt from benches/loop.py)
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from alaquad.edges import crossings  # noqa: E402
from alaquad.measure import phase_error  # noqa: E402
from alaquad.waveform import read_wrdata  # noqa: E402

rundir, out = Path(sys.argv[1]), sys.argv[2]
w = read_wrdata(rundir / "lock.txt")
t = w["time"]
vdd = float(np.max(w["v(ref)"]))
ref = crossings(t, w["v(ref)"], vdd / 2, edge="rise")
fb = crossings(t, w["v(fb)"], vdd / 2, edge="rise")
err = []
for r in ref:
    try:
        err.append(phase_error([r], fb, 20e-9)[0])
    except ValueError:
        err.append(np.nan)       # no feedback edge within half a period of this one
err = np.array(err)
fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
a1.plot(t * 1e6, w["v(vctrl)"], lw=0.8)
a1.set_ylabel("VCTRL (V)")
a1.set_title("Alaquad transistor loop, typical corner (schematic, loop bench)")
a2.plot(ref * 1e6, err * 1e12, ".-", ms=2, lw=0.6)
a2.set_ylabel("FB - REF at PFD (ps)")
a2.set_xlabel("time (us)")
a2.set_yscale("symlog", linthresh=10)
for a in (a1, a2):
    a.grid(alpha=0.3)
fig.tight_layout()
fig.savefig(out, dpi=80)
print(f"wrote {out}")
