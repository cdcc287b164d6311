#!/usr/bin/env python3
"""Tuning curves of the ring: output frequency against Vctrl for the 16 bands,
from the table the vco bench writes (vco_table.csv: f at 0.20 V, 0.50 VDD and
0.50 V per band).  The points are joined by the quadratic through them, the
same interpolation the bench uses for the 4.0 GHz lock point.

    python3 plots/tuning.py [CSV] [PNG]
defaults: build/dev/vco/tt/vco_table.csv -> plots/tuning_tt.png
"""
import csv
import datetime
import pathlib
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
src = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / 'build/dev/vco/tt/vco_table.csv'
dst = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / 'plots/tuning_tt.png'

rows = list(csv.reader(open(src)))
meta = dict(zip(rows[0][0::2], rows[0][1::2]))
vmid = float(rows[1][2].split('_')[1].rstrip('V'))
v = (0.20, vmid, 0.50)
fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=90)
for r in rows[2:]:
    band, f = int(r[0]), [float(x) for x in r[1:4]]
    xs = [0.20 + 0.30 * k / 30 for k in range(31)]

    def q(x):
        return sum(f[i] * ((x - v[(i + 1) % 3]) * (x - v[(i + 2) % 3]))
                   / ((v[i] - v[(i + 1) % 3]) * (v[i] - v[(i + 2) % 3])) for i in range(3))
    ax.plot(xs, [q(x) for x in xs], lw=0.9, color=plt.cm.viridis(band / 15))
    ax.plot(v, f, '.', ms=3, color=plt.cm.viridis(band / 15))
ax.axhspan(2.5, 4.0, color='0.9', zorder=0)
ax.set_xlabel('Vctrl (V)')
ax.set_ylabel('output frequency (GHz)')
ax.set_title(f"Kavlin-Core ring, 16 bands, corner {meta.get('corner')} "
             f"({float(meta.get('vdd')):.3f} V, {float(meta.get('temp')):.0f} C)", fontsize=8)
stamp = datetime.datetime.fromtimestamp(src.stat().st_mtime, datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')
run = f"{src.parent.parent.name}/{src.parent.name}" if src.parent.name in ('tt', 'ss', 'ff') else src.parent.name
ax.text(0.01, 0.01, f"run: vco bench {run}, {stamp}; bands 0 (bottom) to 15; grey 2.5 to 4.0 GHz",
        transform=ax.transAxes, fontsize=6)
ax.grid(lw=0.3)
fig.tight_layout()
fig.savefig(dst)
print('wrote', dst)
