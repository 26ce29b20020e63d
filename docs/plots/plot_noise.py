#!/usr/bin/env python3
"""Phase-noise plot of the noise bench: L(f) of the 750 MHz output by source, and the total.

Usage: plot_noise.py OUT.png RUNDIR   (RUNDIR holds phase_noise.csv from model/noise.py at one
corner; the corner is the folder's name). An estimate from simulated sensitivities and device
noise, not a noisy transient.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

out, rundir = sys.argv[1], Path(sys.argv[2])
path = rundir / "phase_noise.csv"
names = path.read_text().splitlines()[0].split(",")
data = np.loadtxt(path, delimiter=",", skiprows=1)
if data.ndim != 2 or data.shape[1] != len(names) or not np.isfinite(data).all():
    sys.exit(f"plot_noise: {path} is garbled")
fig, ax = plt.subplots(figsize=(5.6, 3.8))
for k in range(1, len(names)):
    label = names[k].removesuffix("_dbc_hz")
    ax.semilogx(data[:, 0], data[:, k], lw=2.0 if label == "total" else 1.0,
                color="k" if label == "total" else None, label=label)
ax.set_xlabel("offset frequency (Hz)")
ax.set_ylabel("L(f) (dBc/Hz)")
ax.set_title(f"750 MHz output, {rundir.name}: estimate (ISF and .noise, schematic)", fontsize=8)
ax.set_ylim(max(data[:, 1:].min(), data[:, 1].max() - 80), data[:, 1:].max() + 5)
ax.grid(alpha=0.3, which="both")
ax.legend(fontsize=7, ncol=2)
fig.tight_layout()
fig.savefig(out, dpi=80)
print(f"wrote {out}")
