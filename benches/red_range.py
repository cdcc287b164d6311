#!/usr/bin/env python3
"""Bench `red_range`: the linear range of the transistor range-extension detector at one corner.

Transistor red, pfd, cp_main, cp_amp, cp_aux and bias (each cell's stand-in only while its
transistor file is missing; the log names them), vctrl held at 0.35 V by an ideal source whose
current is the pumps' output.  ref is ideal at 250 MHz; div is ideal with its lag on the
reference swept slowly (STEP per cycle, 250 ps by default: 6.25 % of a cycle, 16 points
per 2 pi) from 0 past +3 pi (to 1.5 periods) and back to 0, then to -3 pi and back; the trim is
the power-up code 160 (Icp = 40 uA).  The deck is the template benches/red_range.sp: this
script fills in only the clocks' PWL points, en's rising edge, red_en's level and the stop time,
and runs it through kspice.

For each reference cycle the pump current is averaged over one period and compared with
Icp x s, where s is the mean over the same window of the ideal range-extended detector's state
(+1 at every reference edge, -1 at every divided edge, saturating at +-2, its edges delayed by
the measured path delay): s is Icp x dphi / 2 pi for the dphi of that window, through both
hand-backs.  Icp is the slope fitted over the cycles with |s| < 0.9 (main pump alone).

Figures: range_err_max_pct (worst |I - Icp s| as % of Icp over |dphi| < 4 pi, leaving out two
cycles either side of each k transition and of each 2 pi crossing), slips (cycles whose average
current differs from the previous cycle's by more than 0.5 Icp, over the whole sweep),
k_transitions (up2/dn2 entries and exits; 4 expected), icp_ua; then, with red_en = 0, the lag from
0 to +3 pi again (the half in which the current wraps; the way back would add no check):
wrap_seen (1 when the current wraps: a drop of more than 0.5 Icp while the lag
grows) and red_off_cp2 (intervals of up2 or dn2 above VDD/2 wider than 5 ps, a level held high
from the start or to the end included, 0 expected: design review RV-14, a second pump held on
has no edge to count; it catches up2 or dn2 stuck high).  The two runs go in two ngspice processes.
"""
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import kspice  # noqa: E402
import redlib  # noqa: E402
import numpy as np  # noqa: E402

T = redlib.TREF
STEP = float(os.environ.get("KAVLIN_RED_STEP_PS", "250")) * 1e-12
PEAK = 1.5 * T
CELLS = ["red", "pfd", "cp_main", "cp_amp", "cp_aux", "bias"]
# the deck (vctrl at 0.35 V, the trim code, the largest time step of 100 ps and the reasons for
# them are in it)
TEMPLATE = pathlib.Path(__file__).resolve().parent / "red_range.sp"


def lags(full):
    """Lag of each divided edge on its reference edge: four cycles at 0 (the path delay is read
    there), then with full (red_en = 1) 0 to +PEAK and back, 0 to -PEAK and back, two cycles at
    0; without (red_en = 0) 0 to +PEAK only, the half where the wrap shows (the lag growing)."""
    n = int(round(PEAK / STEP))
    rise = [i * STEP for i in range(1, n + 1)]
    if not full:
        return [0.0] * 4 + rise
    leg = rise + [i * STEP for i in range(n - 1, -1, -1)]
    return [0.0] * 4 + leg + [-x for x in leg] + [0.0] * 2


def deck(c, lag, red_en):
    """The deck body: the template benches/red_range.sp with this run's numbers and clocks."""
    t0 = 2e-9
    ref = [t0 + i * T for i in range(len(lag) + 1)]
    div = [t0 + i * T + x for i, x in enumerate(lag)]
    tstop = ref[-1]
    body = kspice.fill(TEMPLATE, t_en=f"{t0 - T / 2 + 0.1e-9:.6e}",
                       t_en_high=f"{t0 - T / 2 + 0.12e-9:.6e}",
                       red_en_level="vdd" if red_en else "0",
                       ref_pwl=redlib.clock_pwl(ref), div_pwl=redlib.clock_pwl(div),
                       tstop=f"{tstop:.6e}")
    return body, ref, div


def analyse(c, w, ref, div, lag, lim):
    t = w["t"]
    V = c["vdd"]
    h = V / 2
    i_out = w["i_vct"]             # current into the ideal source = the pumps' output
    # path delay: reference edge -> UP rising edge in the first locked cycles
    ur = redlib.edges(t, w["up"], h)
    d0 = np.median([ur[ur > r][0] - r for r in ref[1:4]])
    st = redlib.ideal_state(t, [r + d0 for r in ref], [d + d0 for d in div], lim).astype(float)
    ci = redlib.cumulative(t, i_out)
    cs = redlib.cumulative(t, st)
    n = len(lag)
    I = np.zeros(n)
    S = np.zeros(n)
    for i in range(n):
        a, b = ref[i] - T / 4, ref[i] + 3 * T / 4
        I[i] = (np.interp(b, t, ci) - np.interp(a, t, ci)) / T
        S[i] = (np.interp(b, t, cs) - np.interp(a, t, cs)) / T
    return I, S, d0


def k_edges(t, w, h):
    """Entries and exits of k: up2/dn2 pulses wider than 5 ps, leaving out the cancelling
    reset of k (the other side set for one reset, shorter than 50 ps, at a pulse's end)."""
    pu = redlib.pulses(t, w["up2"], h, min_width=5e-12)
    pd = redlib.pulses(t, w["dn2"], h, min_width=5e-12)
    def real(pp, other):
        return [p for p in pp if not (p[1] - p[0] < 50e-12 and
                                      any(abs(p[1] - q[1]) < 50e-12 for q in other))]
    return real(pu, pd), real(pd, pu)


def high_intervals(t, v, level):
    """Every interval of v above level, a level high at either end of the run included (the
    loop bench's count, design review RV-14)."""
    r = list(redlib.edges(t, v, level, True))
    f = list(redlib.edges(t, v, level, False))
    if v[0] > level:
        r.insert(0, t[0])
    return [(a, next((x for x in f if x > a), t[-1])) for a in r]


def start(c, name, body, behav, wd):
    return body


def main():
    name, c = kspice.corner_from_args()
    V = c["vdd"]
    base = kspice.workdir("red_range") / name
    behav = redlib.choose_cells(CELLS)
    print(f"# red_range ({name}): stand-ins {behav if behav else 'none'}; "
          f"transistor cells {[x for x in CELLS if x not in behav]}; lag step {STEP * 1e12:.0f} ps")
    runs = {}
    for tag, red_en, full in (("on", 1, True), ("off", 0, False)):
        lag = lags(full)
        body, ref, div = deck(c, lag, red_en)
        wd = base / tag
        wd.mkdir(parents=True, exist_ok=True)
        runs[tag] = (lag, ref, div, body, wd)
    # two ngspice processes at once (one thread each): run the red_en = 0 deck in a child
    # process of this script while this one runs the red_en = 1 deck
    child = None
    if os.environ.get("KAVLIN_RED_CHILD") is None:
        env = dict(os.environ, KAVLIN_RED_CHILD="off")
        child = subprocess.Popen([sys.executable, __file__] + sys.argv[1:], env=env,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if os.environ.get("KAVLIN_SERIAL"):       # one process at a time (while designing)
            child_out = child.communicate()[0]
    tags = [os.environ["KAVLIN_RED_CHILD"]] if os.environ.get("KAVLIN_RED_CHILD") else ["on"]
    cpu = 0.0
    for tag in tags:
        lag, ref, div, body, wd = runs[tag]
        f = kspice.run(body, c, wd, name=f"red_range_{tag}_{name}", cells=CELLS, behav=behav,
                       expect=["done"])
        cpu += f["_cpu_s"]
    if os.environ.get("KAVLIN_RED_CHILD"):
        print(f"child_cpu {cpu:.1f}")
        return 0
    out = child_out if os.environ.get("KAVLIN_SERIAL") else child.communicate()[0]
    if child.returncode != 0:
        raise kspice.BenchError(f"red_en = 0 run failed: {out.strip()[-400:]}")
    cpu += float(out.split("child_cpu")[-1].split()[0])
    fails = []
    # --- red_en = 1
    lag, ref, div, body, wd = runs["on"]
    w = redlib.read_wave(wd / "wave.txt", ["ref", "div", "up", "up2", "dn2", "i_vct"])
    t = w["t"]
    I, S, d0 = analyse(c, w, ref, div, lag, 2)
    lagv = np.array(lag)
    main_only = np.abs(S) < 0.9
    icp = np.polyfit(S[main_only], I[main_only], 1)[0]
    pu, pd = k_edges(t, w, V / 2)
    k_times = [p[0] for p in pu + pd] + [p[1] for p in pu + pd]
    k_tr = len(k_times)
    k_cyc = [int(round((x - ref[0]) / T)) for x in k_times]
    cross = [i for i in range(1, len(lag)) if (abs(lag[i]) - T) * (abs(lag[i - 1]) - T) <= 0]
    keep = np.ones(len(lag), bool)
    for i in k_cyc + cross:
        keep[max(0, i - 2):i + 3] = False
    err = np.abs(I - icp * S) / icp
    err_max = 100 * err[keep].max()
    jumps = np.abs(np.diff(I)) / icp
    slips = int(np.sum(jumps > 0.5))
    worst = int(np.argmax(np.where(keep, err, 0)))
    print(f"# path delay {d0 * 1e12:.1f} ps; Icp fitted {icp * 1e6:.2f} uA; worst error at cycle "
          f"{worst} (lag {lag[worst] / T:+.3f} T, s {S[worst]:+.3f})")
    print(f"# k transitions at lags (T): "
          f"{[round(lag[min(i, len(lag) - 1)] / T, 3) for i in sorted(k_cyc)]}")
    for i in range(0, len(lag), 4):
        print(f"#   cycle {i:3d} lag {lag[i] / T:+.3f} T  I/Icp {I[i] / icp:+.3f}  ideal {S[i]:+.3f}")
    if k_tr != 4:
        fails.append(f"k transitions {k_tr}, 4 expected")
    if slips:
        fails.append(f"{slips} slips with range extension on")
    # --- red_en = 0
    lag, ref, div, body, wd = runs["off"]
    w = redlib.read_wave(wd / "wave.txt", ["ref", "div", "up", "up2", "dn2", "i_vct"])
    I0, S0, _ = analyse(c, w, ref, div, lag, 1)
    grow = np.diff(np.array(lag)) > 0
    # per-cycle table for the datasheet's plot (plots/red_range.py)
    lag_on = runs["on"][0]
    with open(base / "curve.csv", "w") as fh:
        fh.write("run,cycle,lag_periods,i_over_icp,ideal\n")
        for i in range(len(lag_on)):
            fh.write(f"on,{i},{lag_on[i] / T:.5f},{I[i] / icp:.5f},{S[i]:.5f}\n")
        for i in range(len(lag)):
            fh.write(f"off,{i},{lag[i] / T:.5f},{I0[i] / icp:.5f},{S0[i]:.5f}\n")
    drops = (np.diff(I0) < -0.5 * icp) & grow
    wrap = 1 if drops.any() else 0
    pu0, pd0 = k_edges(w["t"], w, V / 2)
    tw = w["t"]
    off_cp2 = sum(1 for col in ("up2", "dn2") for a, b in high_intervals(tw, w[col], V / 2)
                  if b - a > 5e-12)
    if not wrap:
        fails.append("no wrap seen with red_en = 0")
    if off_cp2:
        fails.append("up2/dn2 active with red_en = 0")
    for msg in fails:
        print(f"# FAIL: {msg}")
    kspice.figure("range_err_max_pct", err_max)
    kspice.figure("slips", slips)
    kspice.figure("k_transitions", k_tr)
    kspice.figure("icp_ua", icp * 1e6)
    kspice.figure("wrap_seen", wrap)
    kspice.figure("red_off_cp2", off_cp2)
    kspice.figure("cpu_s", cpu)
    kspice.figure("failures", len(fails))
    return 0        # the figures carry the result (the rows judge them); non-zero only when a run fails


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kspice.BenchError as e:
        print(f"red_range: {e}", file=sys.stderr)
        sys.exit(2)
