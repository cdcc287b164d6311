"""Mismatch draws and a deck runner with a given leaf netlist (kspice.run's, with a CPU ledger),
shared by the benches that draw threshold offsets per transistor instance (pump, bias_mc), and
used by the detector bench and the pump bench's oscillator search.

The specification's mismatch: every transistor instance draws its own threshold offset, the
BSIM-CMG instance parameter delvtrand, Gaussian with SIGMA_VT = 10 mV; a device drawn as k
parallel instances has k lines and so k draws. The draw of an instance comes from numpy's
generator seeded with (seed, crc32 of "cell.instance"): fixed for a seed, and the same instance
keeps its draw when other devices are added. Seed 0 is the nominal netlist (no offsets).
"""
import pathlib
import re
import zlib

import numpy as np
import kspice

SIGMA_VT = 0.010             # V: threshold offset sigma per transistor instance (specification)


def run_deck(body, c, wd, name, netlist, cpu, parents=(), expect=(), tolerate=None,
             op_singular=False, fallbacks=()):
    """kspice.run with a given leaf netlist (the caller rewrites it with the seed's offsets);
    adds the run's own CPU seconds (its rusage, failed attempts and retries included) to
    cpu[folder key]. `tolerate`, `op_singular` and `fallbacks` are kspice.run's: a pattern of
    log lines that are not errors (the DC sweeps' gmin stepping recovers from a singular matrix
    on its own), the operating point's singular-matrix warnings that the stepping then resolved
    (kspice.op_recovered), and the retries the bench asks for; every expected measure must still
    exist."""
    wd = pathlib.Path(wd)
    key = str(wd.relative_to(wd.parents[1]))

    def add(s):
        cpu[key] = cpu.get(key, 0.0) + s
    return kspice.run(body, c, wd, name, parents=list(parents), expect=expect, netlist=netlist,
                      op_singular=op_singular, tolerate=tolerate, fallbacks=fallbacks, on_cpu=add)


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
