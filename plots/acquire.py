#!/usr/bin/env python3
"""Lock-transient plot of the transistor acquisition from the sequencer's hand-off (design
review RV-2), range extension on and off: the divider-minus-reference edge offset against time
after en rises, over the whole run (top) and within +-100 ps of the final mean (bottom), with the
+-20 ps band around each run's final mean (its last 64 reference cycles) and each run's lock time
as its log prints it. Reads acquire_offsets.csv, which `benches/acquire.py` writes in its run
folder, and the run's log (the figures `locked`, `lock_time_us`, `k_entries`); writes a small
PNG whose title names the runs.

Usage: /usr/bin/python3 plots/acquire.py ON_FOLDER ON_LOG OFF_FOLDER OFF_LOG OUT.png [RUN NAME]
"""
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LOCK_CYCLES = 64


def figures(log):
    f = {}
    for m in re.finditer(r"^(\w+) = (\S+)$", pathlib.Path(log).read_text(), re.M):
        f[m.group(1)] = float(m.group(2))
    return f


if len(sys.argv) < 6:
    sys.exit(__doc__)
runs = [("red_en = 1", sys.argv[1], sys.argv[2], "C0"), ("red_en = 0", sys.argv[3], sys.argv[4], "C3")]
out = pathlib.Path(sys.argv[5])
title = sys.argv[6] if len(sys.argv) > 6 else ""
fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True, dpi=90)
means = []
for label, folder, log, col in runs:
    o = np.loadtxt(pathlib.Path(folder) / "acquire_offsets.csv", delimiter=",", skiprows=1)
    f = figures(log)
    if "locked" not in f:
        sys.exit(f"{log}: no figure 'locked' (the run did not finish)")
    t, e = o[:, 0] * 1e6, o[:, 1] * 1e12
    m = float(np.mean(e[-LOCK_CYCLES:]))
    if f["locked"] == 1 and "lock_time_us" in f:
        lab = f"{label}: lock {f['lock_time_us']:.3f} us, {int(f.get('k_entries', -1))} entries"
    else:
        lab = f"{label}: did not lock"
    for ax in (a1, a2):
        ax.plot(t, e, ".-", ms=2, lw=0.5, color=col, label=lab if ax is a1 else None)
        if f["locked"] == 1 and "lock_time_us" in f:
            ax.axvline(f["lock_time_us"], color=col, lw=0.7, ls="--")
    a2.fill_between([t[0], t[-1]], m - 20, m + 20, color=col, alpha=0.15,
                    label=f"{label}: +-20 ps of its final mean")
    means.append(m)
a2.set_ylim(min(means) - 100, max(means) + 100)
a1.set_ylabel("div - ref edge (ps)")
a1.set_title(title, fontsize=7)
a1.legend(fontsize=6, loc="upper right")
a2.set_ylabel("div - ref edge (ps)")
a2.set_xlabel("time after en rises at the hand-off (us)")
a2.legend(fontsize=6, loc="lower right")
fig.tight_layout()
fig.savefig(out)
print(f"wrote {out}")
