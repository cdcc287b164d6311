"""The whole transistor core's deck helpers, shared by the benches that run the core at N = 16
(loop, acquire): the core's settings, its static logic levels, the starting states (.ic) of the
ring, the filter and the disabled preset, and the reading of its wave.

The settings are the loop bench's (its deck benches/loop_core.sp and acquire's benches/acquire.sp
are run with them): gear (trap stalls at a TSPC edge of the divider, "Timestep too small"), a
10 GOhm shunt on every node (KAVLIN_LOOP_OPTIONS names others while designing: the kit's model
stalls the step where a node is left with no DC path), a 200 ps supply ramp (the divider's
flip-flops have no operating point: uic), the largest step modelrun.step_ps (RV-8).
"""
import os
import re

import numpy as np

import kspice
import modelrun

N = 16                  # the divide ratio the core benches run (4.0 GHz)
FREF = 250e6
TREF = 1 / FREF
FTARGET = N * FREF
TRIM = 160              # the pump's power-up trim code
LOCK_CYCLES = 64        # locked reference cycles (specification)
RAMP_PS = 200.0         # supply ramp (uic)
METHOD = "gear"
OPTIONS = os.environ.get("KAVLIN_LOOP_OPTIONS", "rshunt=1e10")


def step_ps(c):
    """The largest step at corner c (ps): modelrun's STEP_PS, or its FF_STEP_PS at ff."""
    return modelrun.step_ps(c)


def bits(value, width, prefix):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


def logic_sources(levels):
    """Static logic levels: a 1 is tied to the supply node (it follows the supply's ramp)."""
    return "\n".join(f"V{k} {k} {'vdd' if v else '0'} 0" for k, v in sorted(levels.items()))


def ring_ic(prefix, vdd):
    """.ic of the ring's nodes in one state of its oscillation, for the whole core, which starts
    from a supply ramp (uic): from all nodes at 0 V the ring can stay stuck (seen at ff)."""
    lv = [0, vdd, vdd, 0, 0, vdd, vdd, 0]
    names = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]
    return " ".join(f"v({prefix}{n})={v:.4f}" for n, v in zip(names, lv))


def lpf_ic_nodes():
    """Capacitor nodes of the filter, for .ic (the integrating capacitor starts at vctrl)."""
    text = (kspice.ROOT / "spice" / "lpf.sp").read_text()
    sub = kspice._subckts(text)["lpf"]
    ports = sub.splitlines()[0].split()[2:]
    nodes = set()
    for line in sub.splitlines():
        t = line.split()
        if t and t[0][0].upper() == "C":
            for n in t[1:3]:
                if n not in ("vss", "0"):
                    nodes.add(n)
    # sorted: a set's order changes from run to run (string hashing), and with it the deck's text
    return [("vctrl" if n == "vctrl" else f"xcore.xlpf.{n}") for n in sorted(nodes)
            if n not in ports[1:]]


def preset_ic_nodes():
    """The disabled preset's trim-step network (switched capacitor c, its hold node m and the
    buffer's feedback node fb) sits at vctrl in steady state, where the enabled preset's transfers
    leave it (disabled, its clock is gated off and nothing drives it). From a supply ramp it
    would start at 0 V, away from vctrl, so it starts at vctrl."""
    text = (kspice.ROOT / "spice" / "preset.sp").read_text()
    nodes = ["c", "m", "fb"]
    sub = kspice._subckts(text)["preset"]
    for n in nodes:
        if not re.search(rf"\s{n}\s", sub):
            raise kspice.BenchError(f"preset has no node {n} for the loop bench's start")
    return [f"xcore.xpre.{n}" for n in nodes]


def read_wave(path):
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[0] < 100:
        raise kspice.BenchError(f"{path}: no waveform")
    return d


def pair_offsets(re_, de):
    """Each reference edge's nearest divider edge minus it."""
    return np.array([de[np.argmin(np.abs(de - tr))] - tr for tr in re_])
