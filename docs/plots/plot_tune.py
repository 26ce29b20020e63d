#!/usr/bin/env python3
"""Tuning-curve plot of the tune bench: frequency against VCTRL for the eight bands.

Usage: plot_tune.py OUT.png RUNDIR [RUNDIR ...]   (each RUNDIR holds tune_curve.csv from
benches/tune.py at one corner; the corner is the folder's name)
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

out, rundirs = sys.argv[1], [Path(p) for p in sys.argv[2:]]
fig, axes = plt.subplots(1, len(rundirs), figsize=(3.2 * len(rundirs), 3.6), sharey=True,
                         squeeze=False)
for ax, d in zip(axes[0], rundirs):
    data = np.loadtxt(d / "tune_curve.csv", delimiter=",", skiprows=1)
    v = data[:, 0]
    for k in range(1, data.shape[1]):
        ax.plot(v, data[:, k], "o-", ms=3, lw=1, label=f"band {k - 1}")
    ax.axhline(750, color="k", lw=0.6, ls="--")
    ax.set_title(f"{d.name} (schematic, tune bench)", fontsize=9)
    ax.set_xlabel("VCTRL (V)")
    ax.grid(alpha=0.3)
axes[0][0].set_ylabel("f (MHz)")
axes[0][0].legend(fontsize=6, ncol=2)
fig.tight_layout()
fig.savefig(out, dpi=80)
print(f"wrote {out}")
