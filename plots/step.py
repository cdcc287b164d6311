#!/usr/bin/env python3
"""Reference-step plot of the loop bench (specification, row model_match): e[k], the divider
edge minus the reference edge of each reference cycle after the reference is advanced by
100 ps, less the locked window's mean offset, in the transistor loop and in the model at the
same corner. Reads step_CORNER.csv and lock_meta.txt, which `benches/loop.py` writes in its run
folder, and writes a small PNG whose title names the run.

Usage: plots/step.py RUN_FOLDER CORNER OUT.png [RUN NAME]
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

run = pathlib.Path(sys.argv[1])
corner = sys.argv[2]
out = pathlib.Path(sys.argv[3])
d = np.loadtxt(run / f"step_{corner}.csv", delimiter=",", skiprows=1)
meta = (run / "lock_meta.txt").read_text().splitlines()
title = meta[1] if len(meta) > 1 else ""
if len(sys.argv) > 4:
    title = f"{sys.argv[4]}: {title}"
k, e_t, e_m = d[:, 0], d[:, 1] * 1e12, d[:, 2] * 1e12
err = 100 * np.max(np.abs(e_m - e_t)) / np.max(np.abs(e_t))
fig, ax = plt.subplots(figsize=(6, 3.2), dpi=90)
ax.plot(k * 4e-3, e_t, ".-", ms=2, lw=0.6, label="transistor loop")
ax.plot(k * 4e-3, e_m, "-", lw=0.9, label="real-number model")
ax.axhline(0, color="0.7", lw=0.5)
ax.set_xlabel("time after the 100 ps reference step (us)")
ax.set_ylabel("div - ref edge (ps)")
ax.set_title(f"{title}\nstep_error_pct = {err:.1f} %", fontsize=7)
ax.legend(fontsize=7)
fig.tight_layout()
fig.savefig(out)
print(f"wrote {out}")
