#!/usr/bin/env python3
"""Phase-noise plot of the noise bench: L(f) of the 750 MHz output by source, and the total.

Usage: plot_noise.py OUT.png RUNDIR   (RUNDIR holds phase_noise.csv from model/noise.py at one
corner; the corner is the folder's name). An estimate from simulated sensitivities and device
noise, not a noisy transient. The edges' sources (reference buffer, PFD, divider, the S2 buffer
as the divider's clock, the I tap buffer) are dashed: white edge noise with the 1/f of their
devices, the first four through the loop's low-pass, the tap buffer on the output.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

EDGES = {"refbuf", "pfd", "div", "divclk", "tapbuf"}

out, rundir = sys.argv[1], Path(sys.argv[2])
path = rundir / "phase_noise.csv"
names = path.read_text().splitlines()[0].split(",")
data = np.loadtxt(path, delimiter=",", skiprows=1)
if data.ndim != 2 or data.shape[1] != len(names) or not np.isfinite(data).all():
    sys.exit(f"plot_noise: {path} is garbled")
labels = [n.removesuffix("_dbc_hz") for n in names]
missing = EDGES - set(labels)
if missing:
    sys.exit(f"plot_noise: {path} lacks the edge sources {', '.join(sorted(missing))}")
fig, ax = plt.subplots(figsize=(6.0, 4.2))
for k in range(1, len(names)):
    label = labels[k]
    ax.semilogx(data[:, 0], data[:, k], lw=2.0 if label == "total" else 1.0,
                color="k" if label == "total" else None, ls="--" if label in EDGES else "-", label=label)
ax.set_xlabel("offset frequency (Hz)")
ax.set_ylabel("L(f) (dBc/Hz)")
ax.set_title(f"750 MHz output, {rundir.name}: estimate (ISF and .noise, schematic); dashed: edges", fontsize=8)
ax.set_ylim(max(data[:, 1:].min(), data[:, 1].max() - 80), data[:, 1:].max() + 5)
ax.grid(alpha=0.3, which="both")
ax.legend(fontsize=6.5, ncol=3, loc="lower left")
fig.tight_layout()
fig.savefig(out, dpi=80)
print(f"wrote {out}")
