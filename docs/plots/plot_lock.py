#!/usr/bin/env python3
"""Lock-transient plot of the loop bench: VCTRL and the phase error at the PFD against time.

Usage: plot_lock.py RUNDIR OUT.png   (RUNDIR holds lock.txt from benches/loop.py, and
agreement.txt when the bench ran the fitted model on the same phase step)
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from alaquad.edges import crossings  # noqa: E402
from alaquad.loopresp import edge_phase_errors  # noqa: E402
from alaquad.waveform import read_wrdata  # noqa: E402

rundir, out = Path(sys.argv[1]), sys.argv[2]
w = read_wrdata(rundir / "lock.txt")
t = w["time"]
vdd = float(np.max(w["v(ref)"]))
ref = crossings(t, w["v(ref)"], vdd / 2, edge="rise")
fb = crossings(t, w["v(fb)"], vdd / 2, edge="rise")
err = edge_phase_errors(ref, fb, 20e-9, t[-1])
ref = ref[:err.size]
fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
a1.plot(t * 1e6, w["v(vctrl)"], lw=0.8)
a1.set_ylabel("VCTRL (V)")
a1.set_title("Alaquad transistor loop, typical corner (schematic, loop bench)", fontsize=10)
a2.plot(ref * 1e6, err * 1e12, ".-", ms=2, lw=0.6, label="transistor loop")
agree = rundir / "agreement.txt"
if agree.exists():
    model = -np.loadtxt(agree)[:, 1]          # REF - FB of the fitted model, as FB - REF
    a2.plot(ref * 1e6, model * 1e12, "-", lw=0.8, alpha=0.7, label="fitted model")
    a2.legend(fontsize=8)
a2.set_ylabel("FB - REF at PFD (ps)")
a2.set_xlabel("time (us)")
a2.set_yscale("symlog", linthresh=10)
for a in (a1, a2):
    a.grid(alpha=0.3)
fig.tight_layout()
fig.savefig(out, dpi=80)
print(f"wrote {out}")
