#!/usr/bin/env python3
"""Average pump current against the divider's lag, with range extension on and off, from the
table the red_range bench writes (curve.csv), beside the ideal Icp x dphi / 2 pi.

    python3 plots/red_range.py [CSV] [PNG]
defaults: build/dev/red_range/tt/curve.csv -> plots/red_range_tt.png
"""
import csv
import pathlib
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
src = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / 'build/dev/red_range/tt/curve.csv'
dst = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / 'plots/red_range_tt.png'
rows = list(csv.DictReader(open(src)))
fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
for run, style, label in (('on', 'o-', 'range extension on'), ('off', 's--', 'red_en = 0')):
    r = [x for x in rows if x['run'] == run]
    ax.plot([2 * float(x['lag_periods']) for x in r], [float(x['i_over_icp']) for x in r],
            style, ms=2.5, lw=0.8, label=label)
xs = [-3, 3]
ax.plot(xs, [x / 2 for x in xs], 'k:', lw=0.8, label='Icp dphi / 2 pi')
ax.set_xlabel('phase error dphi / pi (divider lag)')
ax.set_ylabel('average pump current / Icp')
ax.grid(True, lw=0.3)
ax.legend(fontsize=7, loc='upper left')
corner = src.parent.name
ax.set_title(f'Detector and range extension, transistor pumps ({corner})', fontsize=9)
fig.tight_layout()
fig.savefig(dst)
print(f'wrote {dst}')
