#!/usr/bin/env python3
"""Lock-transient plot of the loop bench: vctrl and the divider-minus-reference edge offset
against time after en rises, from the release 1000 ppm off through the pull-in and the 64-cycle
lock window (shaded); the 100 ps reference step is marked when the run folder's locked run holds
it (the bench's runs before its split did; since then the step has a run of its own, drawn by
plots/step.py). Reads the run folder of `benches/loop.py` (wave.txt, lock_offsets.csv and
lock_meta.txt, which that bench writes) and writes a small PNG whose title names the run.

Usage: plots/lock.py RUN_FOLDER OUT.png [RUN NAME]
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

run = pathlib.Path(sys.argv[1])
out = pathlib.Path(sys.argv[2])
w = np.loadtxt(run / "wave.txt", skiprows=1)   # time, ref, div, clkout, vctrl, up2, dn2, i(vdd)
o = np.loadtxt(run / "lock_offsets.csv", delimiter=",", skiprows=1)
meta = (run / "lock_meta.txt").read_text().splitlines()
t_en = float(meta[0])
title = meta[1] if len(meta) > 1 else ""
if len(sys.argv) > 3:
    title = f"{sys.argv[3]}: {title}"
t = w[:, 0]
sel = (t >= t_en) & (t <= t_en + o[-1, 0])   # to the last reference edge the bench pairs
fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=90)
a1.plot((t[sel] - t_en) * 1e6, w[sel, 4] * 1e3, lw=0.6)
a1.set_ylabel("vctrl (mV)")
a1.set_title(title, fontsize=7)
w0, w1, ts = (float(x) for x in meta[2].split())
inwin = (o[:, 0] >= w0 - 1e-12) & (o[:, 0] <= w1 + 1e-12)
m = np.mean(o[inwin, 1]) * 1e12
a2.fill_between([w0 * 1e6, w1 * 1e6], m - 20, m + 20, color="0.85", label="lock window, +-20 ps")
if np.isfinite(ts):     # the step now runs in a run of its own (its time here is nan)
    a2.axvline(ts * 1e6, color="0.5", lw=0.6, ls="--", label="100 ps reference step")
a2.plot(o[:, 0] * 1e6, o[:, 1] * 1e12, ".", ms=2)
a2.set_ylabel("div - ref edge (ps)")
a2.set_xlabel("time after en rises (us)")
a2.legend(fontsize=7, loc="upper right")
fig.tight_layout()
fig.savefig(out)
print(f"wrote {out}")
