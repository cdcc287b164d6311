#!/usr/bin/env python3
"""Print the CPU and wall minutes of each bench at each corner of the last sign-off run (DR-10,
design review RV-24 and RV-33), the planted faults' reruns included, their totals, and the
longest single ngspice run.

Every command bench prints `bench_cpu_min = X` (the CPU of its ngspice, Icarus and other child
runs) as its last line; every plain deck bench (a `deck` entry) ends its control section with
`rusage time`, which prints ngspice's own `Total analysis time (seconds) = X` into its run.log.
A bench's wall time runs from its command file (command.log.cmd or run.log.cmd, written by the
sign-off when it starts the bench) to the last write of its log. The longest single ngspice run
is the largest CPU that the bench runner wrote into a run's log (`kspice: run CPU s = X`) or,
for a deck without it, ngspice's own analysis time. This reads those lines from the sign-off's
logs, of the specification's runs (spec/) and of each planted fault's copy
(faults/NAME/run/spec/). A bench run without its CPU line (a crash before it, or no log at all)
makes this exit non-zero.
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
total, missing, rows = 0.0, [], []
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
    cmd = log.with_name(log.name + ".cmd")
    wall = (log.stat().st_mtime - cmd.stat().st_mtime) / 60 if cmd.exists() else None
    if not m or wall is None:
        missing.append(str(rel) + ("" if m else " (no CPU line)") + ("" if wall is not None else
                                                                      " (no command file)"))
        continue
    total += m[-1]
    rows.append((str(rel), m[-1], wall))
print(f"{'bench/corner':42s} {'CPU min':>8s} {'wall min':>9s}")
for name, v, w in rows:
    print(f"{name:42s} {v:8.2f} {w:9.2f}")
print(f"{'total':42s} {total:8.2f} CPU min (sign-off limit 400 with the planted faults, "
      f"goal 180; design review RV-33)")
# the longest single ngspice run: the runner's own line in each run's log, else ngspice's
longest = (0.0, "")
for f in root.glob("**/*.log"):
    try:
        text = f.read_text(errors="replace")
    except OSError:
        continue
    vals = [float(x) for x in re.findall(r"^kspice: run CPU s = ([0-9.eE+-]+)", text, re.M)]
    if not vals:
        vals = [float(x) for x in
                re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", text, re.M)]
    for v in vals:
        if v > longest[0]:
            longest = (v, str(f.relative_to(root)))
print(f"longest single ngspice run: {longest[0] / 60:.1f} CPU min ({longest[1] or 'none found'}); "
      f"limit 40 (design review RV-24)")
if missing:
    print("no CPU or wall figure from: " + ", ".join(missing))
    sys.exit(1)
