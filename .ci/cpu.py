#!/usr/bin/env python3
"""Print the CPU minutes of each bench at each corner of the last sign-off run (DR-10), the
planted faults' reruns included.

Every command bench prints `bench_cpu_min = X` (the CPU of its ngspice, Icarus and other child
runs) as its last line; every plain deck bench (a `deck` entry) ends its control section with
`rusage time`, which prints ngspice's own `Total analysis time (seconds) = X` into its run.log.
This reads those lines from the sign-off's logs, of the specification's runs (spec/) and of each
planted fault's copy (faults/NAME/run/spec/). A bench run without its line (a crash before it,
or no log at all) makes this exit non-zero.
Usage: .ci/cpu.py build/signoff/kavlin
"""
import pathlib
import re
import sys

root = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kavlin")
logs = (sorted(root.glob("spec/*/*/command.log")) + sorted(root.glob("spec/*/command.log"))
        + sorted(root.glob("faults/*/run/spec/*/*/command.log"))
        + [r for r in sorted(root.glob("spec/*/*/run.log"))
           + sorted(root.glob("faults/*/run/spec/*/*/run.log"))
           if not (r.parent / "command.log").exists()])   # a deck's folder has no command.log
if not logs:
    print(f"no bench logs under {root}")
    sys.exit(1)
total, missing = 0.0, []
rows = []
for log in logs:
    rel = log.relative_to(root).parent
    rel = rel.relative_to("spec") if rel.parts[0] == "spec" else pathlib.Path(
        "fault " + rel.parts[1]) / rel.relative_to(pathlib.Path(*rel.parts[:4]))
    text = log.read_text(errors="replace")
    if log.name == "command.log":
        m = [float(x) for x in re.findall(r"^bench_cpu_min = ([0-9.eE+-]+)", text, re.M)]
    else:       # a deck's run.log: ngspice's analysis time in seconds
        m = [float(x) / 60 for x in
             re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", text, re.M)]
    if not m:
        missing.append(str(rel))
        continue
    total += m[-1]
    rows.append((str(rel), m[-1]))
for name, v in rows:
    print(f"{name:42s} {v:7.2f} CPU min")
print(f"{'total':42s} {total:7.2f} CPU min (sign-off budget: 180)")
if missing:
    print("no CPU figure from: " + ", ".join(missing))
    sys.exit(1)
