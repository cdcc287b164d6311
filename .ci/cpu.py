#!/usr/bin/env python3
"""Print the CPU minutes of each bench at each corner of the last sign-off run (DR-10), the
planted faults' reruns included.

Every bench prints `bench_cpu_min = X` (the CPU of its ngspice, Icarus and other child runs) as
its last line; this reads those lines from the sign-off's command logs, of the specification's
runs (spec/) and of each planted fault's copy (faults/NAME/run/spec/). A bench run without that
line (a crash before it, or no log at all) makes this exit non-zero.
Usage: .ci/cpu.py build/signoff/kavlin
"""
import pathlib
import re
import sys

root = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kavlin")
logs = (sorted(root.glob("spec/*/*/command.log")) + sorted(root.glob("spec/*/command.log"))
        + sorted(root.glob("faults/*/run/spec/*/*/command.log")))
if not logs:
    print(f"no bench logs under {root}")
    sys.exit(1)
total, missing = 0.0, []
rows = []
for log in logs:
    rel = log.relative_to(root).parent
    rel = rel.relative_to("spec") if rel.parts[0] == "spec" else pathlib.Path(
        "fault " + rel.parts[1]) / rel.relative_to(pathlib.Path(*rel.parts[:4]))
    m = re.findall(r"^bench_cpu_min = ([0-9.eE+-]+)", log.read_text(errors="replace"), re.M)
    if not m:
        missing.append(str(rel))
        continue
    total += float(m[-1])
    rows.append((str(rel), float(m[-1])))
for name, v in rows:
    print(f"{name:42s} {v:7.2f} CPU min")
print(f"{'total':42s} {total:7.2f} CPU min (sign-off budget: 180)")
if missing:
    print("no CPU figure from: " + ", ".join(missing))
    sys.exit(1)
