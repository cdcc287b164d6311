"""Mismatch draws and a deck runner with a given leaf netlist, shared by the benches that draw
threshold offsets per transistor instance (pump, bias_mc).

The specification's mismatch: every transistor instance draws its own threshold offset, the
BSIM-CMG instance parameter delvtrand, Gaussian with SIGMA_VT = 10 mV; a device drawn as k
parallel instances has k lines and so k draws. The draw of an instance comes from numpy's
generator seeded with (seed, crc32 of "cell.instance"): fixed for a seed, and the same instance
keeps its draw when other devices are added. Seed 0 is the nominal netlist (no offsets).
"""
import math
import os
import pathlib
import re
import subprocess
import zlib

import numpy as np
import kspice

SIGMA_VT = 0.010             # V: threshold offset sigma per transistor instance (specification)


def op_recovered(err):
    """ngspice's stderr with the singular-matrix warnings of an operating point that its gmin or
    source stepping then found removed: the warnings that precede the last "stepping completed"
    note. ngspice prints them in that order when the operating point's Newton iterations meet a
    singular matrix and the stepping then converges; the transient starts from the point found.
    Seen in the pump bench's open runs at ff (seeds 4, 25 and 26 of the clean-clone run of
    48bee48, whose runs had all completed; in seed 25's open deck a change of the .ic's value by
    0.2 uV turned the warning on and off, with the same charge to four digits: note on the pump
    bench's open runs at power-up). A singular matrix after that note, in the transient, stays
    an error."""
    lines = err.splitlines()
    done = [i for i, x in enumerate(lines) if re.search(r"stepping completed", x)]
    if not done:
        return err
    return "\n".join(x for i, x in enumerate(lines)
                     if not (i < done[-1] and re.match(r"^Warning: singular matrix", x)))


def run_deck(body, c, wd, name, netlist, cpu, parents=(), expect=(), tolerate=None,
             op_singular=False):
    """kspice.run with a given leaf netlist (the caller rewrites it with the seed's offsets);
    adds the run's own CPU seconds (its rusage, retries included) to cpu[folder key].
    `tolerate`: a pattern of log lines that are not errors (the DC sweeps' gmin stepping
    recovers from a singular matrix on its own; the sweep's measures must still all exist).
    `op_singular`: the singular-matrix warnings of an operating point that the stepping then
    found are not errors (op_recovered); every expected measure must still exist."""
    with kspice.deck_files(wd, name):
        return _run_deck(body, c, wd, name, netlist, cpu, parents, expect, tolerate, op_singular)


def _run_deck(body, c, wd, name, netlist, cpu, parents, expect, tolerate, op_singular):
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    kspice.write_spiceinit(wd)
    deck = (f"* Kavlin-Core bench deck {name} ({c['name']})\n" + kspice.header_text(c) + "\n"
            + netlist + "\n" + kspice.parents_text(list(parents)) + "\n" + body + "\n.end\n")
    (wd / f"{name}.sp").write_text(deck)
    with open(wd / f"{name}.out", "w") as fo, open(wd / f"{name}.err", "w") as fe:
        p = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=wd, stdout=fo, stderr=fe,
                             text=True)
        _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    p.stdout = (wd / f"{name}.out").read_text()
    p.stderr = (wd / f"{name}.err").read_text()
    # CPU of this one run (its own rusage: the worker threads' runs do not mix)
    key = str(wd.relative_to(wd.parents[1]))
    cpu[key] = cpu.get(key, 0.0) + ru.ru_utime + ru.ru_stime    # retries included
    log = p.stdout + "\n" + p.stderr
    (wd / f"{name}.log").write_text(log)
    figs = {}
    # ngspice's own counts (rusage all, in the loop deck): time points and Newton iterations
    for k, pat in (("_points", r"Transient timepoints = (\d+)"),
                   ("_iters", r"Transient iterations = (\d+)"),
                   ("_rejected", r"Rejected timepoints = (\d+)"),
                   ("_load_s", r"Transient load time = (\S+)")):
        m = re.search(pat, p.stdout)
        if m:
            figs[k] = float(m.group(1))
    for k, v in kspice._FIG.findall(p.stdout):
        try:
            figs[k] = float(v)
        except ValueError:
            figs[k] = float("nan")
    scan = p.stdout + "\n" + (op_recovered(p.stderr) if op_singular else p.stderr)
    if tolerate is not None:
        scan = "\n".join(x for x in scan.splitlines() if not re.search(tolerate, x))
    errs = [m.group(0) for m in kspice._ERR.finditer(scan)]
    if p.returncode != 0 or errs:
        raise kspice.BenchError(f"{name}: ngspice exit {p.returncode}, {errs[:3]}; "
                                f"see {wd / (name + '.log')}")
    missing = [k for k in expect if k not in figs or not math.isfinite(figs[k])]
    if missing:
        raise kspice.BenchError(f"{name}: measures missing or not finite: {missing[:5]}; "
                                f"see {wd / (name + '.log')}")
    return figs


_DEV = re.compile(r"^(N\S*)(\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+[^$\n]*?)(\s*\$.*)?$", re.I)


def with_offsets(netlist, seed, cells):
    """The netlist with delvtrand on every transistor of `cells`, and {"cell.inst": value}."""
    if seed == 0:
        return netlist, {}
    out, draws, cell = [], {}, None
    for line in netlist.splitlines():
        s = line.strip().lower()
        if s.startswith(".subckt"):
            cell = s.split()[1]
        elif s.startswith(".ends"):
            cell = None
        elif cell in cells and line[:1] in "Nn":
            m = _DEV.match(line)
            if not m:
                raise kspice.BenchError(f"cannot read the device line {line!r}")
            inst = m.group(1).lower()
            key = f"{cell}.{inst}"
            rng = np.random.default_rng([seed, zlib.crc32(key.encode())])
            v = float(rng.normal(0.0, SIGMA_VT))
            draws[key] = v
            line = f"{m.group(1)}{m.group(2)} delvtrand={v:.6e}{m.group(3) or ''}"
        out.append(line)
    if not draws:
        raise kspice.BenchError("no transistor found for the mismatch draws")
    return "\n".join(out), draws
