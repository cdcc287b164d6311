#!/usr/bin/env python3
"""Bench `red_handback`: the hand-back race of the range-extension detector (design review,
RV-10), at one corner.

Transistor red, pfd, cp_main, cp_amp, cp_aux and bias (each cell's stand-in only while its
transistor file is missing; the log names them), vctrl held at 0.35 V by an ideal source whose
current is the pumps' output, trim at the power-up code 160, ideal reference at 250 MHz and an
ideal divided clock placed edge by edge (the deck of the range-extension bench).  The deck is
the template benches/red_handback.sp: this script fills in only the clocks' and en's PWL points
and the stop time, and runs it through kspice.

One trial for each hand-back lead d = 0, 5, ..., 120 ps: en low in one reference slot that has
no clock edge (k = 0, the detector reset; the run starts there, with en low), then the divided
edge lags the reference by 0.5 T (main pump alone), 1.05 T (the next reference edge finds UP
still high: k enters +1), then T - d for two cycles: the first divided edge at T - d finds UP low
while k = +1 (the hand-back) and comes d before the next reference edge, which opens the second
T - d cycle. The mirror run negates every lag: k = -1 enters at the 1.05 T cycle's divided edge,
and the hand-back reference edge (the first T - d cycle's) comes d before a divided edge.
The two runs go in two ngspice processes.

For each cycle the pump current averaged over one period is compared with Icp x s, s the mean
over the same window of the ideal range-extended detector's state for that trial's edges
(+1 at every reference edge, -1 at every divided edge, saturating at +-2, started at 0 when en
rises, the edges delayed by the measured path delay); Icp is fitted over the 0.5 T cycles. A
trial slips when a cycle around the hand-back (the 1.05 T cycle and both T - d cycles) differs
from Icp x s by more than 0.5 Icp (a lost or doubled edge moves the cycle's charge by about a
whole Icp x T).

Figures: handback_slips (failed trials over both runs: a lost or doubled edge, or k entering
again just after its hand-back; the circuits it catches: red's mr and md cross-terms without the
other flip-flop's gate, which mask the reference edge after a hand-back from +1 as a hand-back
from -1, and a sampler that reads the detector's output still high while the detector's own
reset clears it), handback_k_missed (trials in which k never entered, which would
make the trial say nothing; counted as failures), icp_ua, failures.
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
LEADS = [5e-12 * i for i in range(25)]       # 0 to 120 ps in 5 ps steps
PATTERN = [0.5, 1.05]                       # lags (T) before the hand-back cycles
HB_CYCLES = 2                               # cycles at T - d: the hand-back and the race
EN_LOW = (0.1, 0.35)                        # en low over this part of the en-low slot (T)
CELLS = ["red", "pfd", "cp_main", "cp_amp", "cp_aux", "bias"]
TRIAL = 1 + len(PATTERN) + HB_CYCLES        # reference cycles a trial (the first with en low)
# the deck (vctrl at 0.35 V, the trim code, the largest time step of 100 ps and the reasons for
# them are in it)
TEMPLATE = pathlib.Path(__file__).resolve().parent / "red_handback.sp"


def plan(sign):
    """Reference edges, divided edges, en changes and per-trial bookkeeping."""
    t0 = 2e-9
    ref, div, en, trials = [], [], [], []
    i = 0
    for d in LEADS:
        lags = [None] + [x * T for x in PATTERN] + [T - d] * HB_CYCLES
        first = len(ref)
        for j, lag in enumerate(lags):
            tr = t0 + i * T
            ref.append(tr)
            if lag is None:
                # en low in this slot, which has no clock edge: k and the detector reset.  It
                # falls after the last divided edge of the trial before (T - d before this
                # slot, plus its reset) and rises before the first divided edge of this trial
                # (0.5 T into the slot on the mirror side); the run starts with en low (DR-4:
                # the state before CLOSE), so its operating point has the detector in reset.
                if first:
                    en.append((tr + EN_LOW[0] * T, 0))
                en.append((tr + EN_LOW[1] * T, 1))
                div.append(None)
            else:
                div.append(tr + sign * lag)
            i += 1
        trials.append(dict(d=d, first=first, hb=first + 1 + len(PATTERN),
                           t_en=t0 + first * T + EN_LOW[1] * T))
    return ref, div, en, trials


def deck(c, ref, div, en, div_high=T / 2):
    """The deck body: the template benches/red_handback.sp with this run's clocks and en."""
    # the en-low cycle has no reference or divided edge (its slot stays low)
    ref_on = [r for r, x in zip(ref, div) if x is not None]
    div_on = sorted(x for x in div if x is not None)
    tstop = ref[-1] + T
    return kspice.fill(TEMPLATE, en_pwl=redlib.level_pwl(en, 0),
                       ref_pwl=redlib.clock_pwl(ref_on),
                       div_pwl=redlib.clock_pwl(div_on, high=div_high),
                       tstop=f"{tstop:.6e}")


def analyse(c, w, ref, div, trials):
    t = w["t"]
    h = c["vdd"] / 2
    i_out = w["i_vct"]             # current into the ideal source = the pumps' output
    ci = redlib.cumulative(t, i_out)
    ur = redlib.edges(t, w["up"], h)
    # path delay: reference edge -> UP rising edge in the first trial's 0.5 T cycle
    r1 = ref[trials[0]["first"] + 1]
    d0 = ur[ur > r1][0] - r1
    rows = []          # (trial index, cycle index, I, S)
    for n, tr in enumerate(trials):
        idx = list(range(tr["first"] + 1, tr["first"] + TRIAL))
        rr = [ref[i] + d0 for i in idx]
        dd = [div[i] + d0 for i in idx]
        ta = ref[idx[0]] - T / 4
        tb = ref[idx[-1]] + 3 * T / 4
        sel = (t >= ta) & (t <= tb)
        st = redlib.ideal_state(t[sel], rr, dd, 2).astype(float)
        cs = np.zeros(len(t))
        cs[sel] = redlib.cumulative(t[sel], st)
        for i in idx:
            a, b = ref[i] - T / 4, ref[i] + 3 * T / 4
            I = (np.interp(b, t, ci) - np.interp(a, t, ci)) / T
            S = (np.interp(b, t[sel], cs[sel]) - np.interp(a, t[sel], cs[sel])) / T
            rows.append((n, i, I, S))
    return rows, d0


def main():
    name, c = kspice.corner_from_args()
    V = c["vdd"]
    base = kspice.workdir("red_handback") / name
    behav = redlib.choose_cells(CELLS)
    runs = {}
    for tag, sign in (("plus", 1), ("minus", -1)):
        ref, div, en, trials = plan(sign)
        wd = base / tag
        wd.mkdir(parents=True, exist_ok=True)
        runs[tag] = (ref, div, en, trials, wd)
    child = None
    if os.environ.get("KAVLIN_HB_CHILD") is None:
        print(f"# red_handback ({name}): stand-ins {behav if behav else 'none'}; leads 0 to "
              f"{LEADS[-1] * 1e12:.0f} ps, {len(LEADS)} trials a side", flush=True)
        env = dict(os.environ, KAVLIN_HB_CHILD="minus")
        child = subprocess.Popen([sys.executable, __file__] + sys.argv[1:], env=env,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if os.environ.get("KAVLIN_SERIAL"):       # one process at a time (while designing)
            child_out = child.communicate()[0]
    tags = [os.environ["KAVLIN_HB_CHILD"]] if os.environ.get("KAVLIN_HB_CHILD") else ["plus"]
    cpu = 0.0
    for tag in tags:
        ref, div, en, trials, wd = runs[tag]
        # the mirror run's divided edges come 0.45 T apart (the 0.5 T lag, then the 1.05 T
        # lag one slot later): its pulses are T/4 wide so that each ends before the next edge
        # (the edges, which are all the detectors see, are unchanged)
        high = T / 2 if tag == "plus" else T / 4
        f = kspice.run(deck(c, ref, div, en, high), c, wd, name=f"red_handback_{tag}_{name}",
                       cells=CELLS, behav=behav, expect=["done"])
        cpu += f["_cpu_s"]
    if os.environ.get("KAVLIN_HB_CHILD"):
        print(f"child_cpu {cpu:.1f}")
        return 0
    out = child_out if os.environ.get("KAVLIN_SERIAL") else child.communicate()[0]
    if child.returncode != 0:
        raise kspice.BenchError(f"mirror run failed: {out.strip()[-400:]}")
    cpu += float(out.split("child_cpu")[-1].split()[0])
    fails = []
    slips = missed = 0
    icps = []
    res = {}
    for tag in ("plus", "minus"):
        ref, div, en, trials, wd = runs[tag]
        w = redlib.read_wave(wd / "wave.txt", ["ref", "div", "up", "up2", "dn2", "i_vct"])
        rows, d0 = analyse(c, w, ref, div, trials)
        # Icp from the 0.5 T cycles (main pump alone, s = +-0.5)
        sel = [(I, S) for (n, i, I, S) in rows if i == trials[n]["first"] + 1]
        icp = float(np.polyfit([s for _, s in sel] + [0.0], [x for x, _ in sel] + [0.0], 1)[0])
        icps.append(abs(icp))
        res[tag] = (rows, icp, w, trials, d0)
    icp = float(np.mean(icps))
    for tag in ("plus", "minus"):
        rows, _, w, trials, d0 = res[tag]
        pk = redlib.pulses(w["t"], w["up2" if tag == "plus" else "dn2"], V / 2, min_width=5e-12)
        line = []
        for n, tr in enumerate(trials):
            # from en rising to half a period after the hand-back cycle's reference edge: k
            # enters at the 1.05 T cycle's second reference edge (+1) or divided edge (-1)
            t_a = tr["t_en"]
            t_b = runs[tag][0][tr["hb"]] + T / 2
            if not any(t_a <= p[0] <= t_b for p in pk):
                missed += 1
            # the race falls in cycle hb - 1 (k = -1: the hand-back reference edge, then the
            # divided edge d later) or hb + 1 (k = +1: the hand-back divided edge ends cycle
            # hb, the reference edge d later opens hb + 1); the next slot is en low
            bad = [abs(I - icp * S) / icp for (m, i, I, S) in rows
                   if m == n and tr["hb"] - 1 <= i <= tr["hb"] + 1]
            worst = max(bad)
            if worst > 0.5:
                slips += 1
            line.append(f"{tr['d'] * 1e12:.0f}:{worst:.2f}")
        print(f"# {tag}: path delay {d0 * 1e12:.1f} ps; lead (ps): worst |I - Icp s| / Icp "
              f"from the hand-back on: {' '.join(line)}")
    if missed:
        fails.append(f"k did not enter in {missed} trials")
    if slips:
        fails.append(f"{slips} trials slipped at the hand-back")
    for msg in fails:
        print(f"# FAIL: {msg}")
    kspice.figure("handback_slips", slips, "{:d}")
    kspice.figure("handback_k_missed", missed, "{:d}")
    kspice.figure("icp_ua", icp * 1e6)
    kspice.figure("cpu_min", cpu / 60)
    kspice.figure("failures", len(fails), "{:d}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kspice.BenchError as e:
        print(f"red_handback: {e}", file=sys.stderr)
        sys.exit(2)
