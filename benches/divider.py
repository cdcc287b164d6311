#!/usr/bin/env python3
"""Bench `divider`: the transistor prescaler (TSPC 2/3) and divider (N = 10 to 16) together.

Wiring as at the top (architecture, section 6; both cells' headers): prescaler in = clkout,
modin = div, out = divider in; div loaded by one minimum inverter (the detector's input) and
every net between the cells carrying its 0.15 fF wire (the prescaler's two output nets, modout and
pout, 0.15 fF times wire_x, as in the core).  clkout is an ideal pulse through two
minimum inverters (rvt, nfin = 2), as the output buffer drives it; a 0 V source in series with
the prescaler's input measures the charge it draws.

One transient per input frequency, 50 steps per input cycle (trap) and no step above 5 ps
(3 ps at ff: larger steps stall ngspice on the flip-flops' floating stack nodes), source
breakpoints on the grid.  N is written by a register
clocked by div's rising edge with a delay of 5 input cycles (the logic writes N on the falling
reference edge, about half a period after div rises), stepping through
10, 11, 12, 13, 14, 15, 16, 10 (so 15 -> 16 and 16 -> 10 are among the hand-overs), each
requested for 2 periods of its own at 4.0 GHz and for 1 at the table's ends (where
each N then runs for one or two periods).  The bench counts the rising edges of clkout between
consecutive rising edges of div, after the first two div periods (start from the operating
point); every count must be the N in force or, at a hand-over, the new N, in the order written,
and each N must be seen.  Every miscounted period or N not seen is one failure.

Frequencies per corner: 4.0 GHz (the loop's output), the top and the bottom of the
oscillator's band table with margin (architecture, section 4: about 7.2 GHz at tt and 12 GHz at
ff at the top, 1.3 GHz at tt and 0.9 GHz at ss at the bottom).

Figures:
  div_failures   miscounted periods plus N not seen, over every frequency of the corner
  fmax_ok_ghz    highest input frequency tested with no failure
  fmin_ok_ghz    lowest input frequency tested with no failure
  power_uw       prescaler and divider supply power at 4.0 GHz, N = 16 (over whole periods)
  cin_ff         the prescaler's input capacitance: mean charge drawn per rising clkout edge
                 at 4.0 GHz, N = 16, over VDD
  div_high_ns    div high time at 4.0 GHz, N = 16

Deck: the template benches/divider_count.sp, which the script fills in for each frequency (the
clock's timing, the time step and stop time, the requests' PWL points) and runs through kspice.

CPU per corner, two runs at once, at the 3 ps step: 1.84 / 1.98 / 1.44 CPU min at tt / ss / ff
in the clean-clone run of 2fffb8b.
`--freq F` runs one frequency only (while designing).
"""
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import kspice  # noqa: E402
import numpy as np  # noqa: E402

SEQ = [10, 11, 12, 13, 14, 15, 16, 10]
HOLD = {True: 2, False: 1}   # periods requested of each N: at 4.0 GHz, at the table's ends
# largest step: ngspice stalls ("timestep too small") on the flip-flops' floating stack nodes
# at larger steps, from about 8 ps at tt and ss and 4 ps at ff (-40 C, little leakage); at the
# doubled wire load 5 ps stalled once at tt (note on the divider's time step), and the sign-off
# voids a run whose log reports a stall even when a retry succeeds: 3 ps at every corner
TMAX = {"tt": 3e-12, "ss": 3e-12, "ff": 3e-12}
START = 2           # div periods left out at the start
REG_DELAY = 5       # input cycles from div's rising edge to the new N
STEPS = 50          # time steps per input cycle
FREQS = {           # GHz: the loop's output, the table's top, the table's bottom
    "tt": [4.0, 8.0, 1.2],
    "ss": [4.0, 6.0, 0.9],
    "ff": [4.0, 13.0, 1.8],     # the table's bottom at ff lies above tt's 1.3 GHz
}


def schedule(tin):
    """Request times of SEQ[1:], in seconds, and the stop time."""
    hold = HOLD[abs(tin - 0.25e-9) < 1e-15]
    t = START * SEQ[0] * tin
    times = []
    for i, n in enumerate(SEQ[1:]):
        times.append(t)
        t += hold * n * tin
    # the last N: picked up within one longest period, then whole periods of its own
    return times, times[-1] + (max(SEQ) + REG_DELAY + (hold + 1) * SEQ[-1] + 4) * tin


def pwl_bit(bit, times, h, vdd_expr="{vdd}"):
    """The PWL points of request bit `bit` (rq<bit>) stepping through SEQ at `times`."""
    v0 = (SEQ[0] >> bit) & 1
    pts = [f"0 {vdd_expr if v0 else 0}"]
    prev = v0
    for t, n in zip(times, SEQ[1:]):
        v = (n >> bit) & 1
        if v != prev:
            pts.append(f"{t:.10e} {vdd_expr if prev else 0}")
            pts.append(f"{t + 2 * h:.10e} {vdd_expr if v else 0}")
            prev = v
    return " ".join(pts)


DECK_SP = pathlib.Path(__file__).resolve().parent / "divider_count.sp"


def deck(f_ghz, c):
    """The deck body for one input frequency: benches/divider_count.sp filled in."""
    tin = 1e-9 / f_ghz
    times, tstop = schedule(tin)
    vh = c["vdd"] / 2
    h = min(tin / STEPS, TMAX[c["name"]])
    # source breakpoints on the step grid (no slivers of a step)
    tr = 2 * h if 2 * h > 10e-12 else h * max(1, round(10e-12 / h))
    regs = {}
    for b in range(5):
        regs[f"rq{b}"] = pwl_bit(b, times, h)
        regs[f"ic{b}"] = f"{(SEQ[0] >> b) & 1}"
    body = kspice.fill(DECK_SP, f_ghz=f"{f_ghz}", tramp=f"{10 * h:.10e}",
                       tdelay=f"{20 * h:.10e}", tedge=f"{tr:.10e}", thigh=f"{tin / 2 - tr:.10e}",
                       tin=f"{tin:.10e}", vh=f"{vh:.4f}", reg_delay=f"{REG_DELAY * tin:.4e}",
                       tstep=f"{h:.10e}", tstop=f"{tstop:.10e}", **regs)
    return body, tin, times, tstop


def crossings(t, v, level):
    """Rising crossings, linearly interpolated."""
    up = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[up] + (level - v[up]) * (t[up + 1] - t[up]) / (v[up + 1] - v[up])


def falling(t, v, level):
    dn = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return t[dn] + (level - v[dn]) * (t[dn + 1] - t[dn]) / (v[dn + 1] - v[dn])


def check(counts):
    """Failures of a count sequence against SEQ (old N, then the new one, in order)."""
    fails, k, seen = 0, 0, [0] * len(SEQ)
    for n in counts:
        if n == SEQ[k]:
            seen[k] += 1
        elif k + 1 < len(SEQ) and n == SEQ[k + 1]:
            k += 1
            seen[k] += 1
        else:
            fails += 1
    fails += sum(1 for s in seen if s == 0)
    return fails


def run_one(f_ghz, c, base):
    wd = base / f"f{f_ghz:g}".replace(".", "p")
    wd.mkdir(parents=True, exist_ok=True)
    wave = wd / "wave.txt"
    body, tin, times, tstop = deck(f_ghz, c)
    wave.unlink(missing_ok=True)     # never read an earlier run's waveform
    figs = kspice.run(body, c, wd, name="divider", parents=(), expect=("t_div2",),
                      cells=["prescaler", "divider"])
    if not wave.exists():
        raise kspice.BenchError(f"{f_ghz} GHz: no waveform written")
    d = np.loadtxt(wave)
    t, vdiv, vck, idd, iamm = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
    vh = c["vdd"] / 2
    tdiv = crossings(t, vdiv, vh)
    tck = crossings(t, vck, vh)
    if len(tdiv) < START + 3:
        return dict(fails=len(SEQ), cpu=figs["_cpu_s"], counts=[])
    tdiv = tdiv[START:]
    counts = [int(np.count_nonzero((tck > a) & (tck <= b))) for a, b in zip(tdiv, tdiv[1:])]
    # a count is only trusted when the period is a whole number of input cycles
    per = np.diff(tdiv) / tin
    fails = check(counts) + int(np.count_nonzero(np.abs(per - np.round(per)) > 0.2))
    out = dict(fails=fails, cpu=figs["_cpu_s"], counts=counts)
    if abs(f_ghz - 4.0) < 1e-9:
        # the N = 16 periods (consecutive in SEQ)
        sel = [j for j in range(len(counts)) if counts[j] == 16]
        if len(sel) < 2 or sel[-1] - sel[0] != len(sel) - 1:
            raise kspice.BenchError("4 GHz: fewer than two N = 16 periods for power and cin")
        a, b = tdiv[sel[0]], tdiv[sel[-1] + 1]
        m = (t >= a) & (t <= b)
        out["power_uw"] = -np.trapezoid(idd[m], t[m]) / (b - a) * c["vdd"] * 1e6
        edges = tck[(tck > a) & (tck < b)]
        q = []
        for e in edges:
            w = (t >= e - tin / 4) & (t <= e + tin / 4)
            q.append(np.trapezoid(iamm[w], t[w]))
        out["cin_ff"] = float(np.mean(q)) / c["vdd"] * 1e15
        fd = falling(t, vdiv, vh)
        fd = fd[fd > a]
        out["div_high_ns"] = (fd[0] - a) * 1e9
    return out


def main():
    name, c = kspice.corner_from_args()
    base = kspice.workdir("divider")
    freqs = FREQS[name]
    if "--freq" in sys.argv:       # while designing: one frequency only
        freqs = [float(sys.argv[sys.argv.index("--freq") + 1])]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        res = dict(zip(freqs, ex.map(lambda f: run_one(f, c, base), freqs)))
    for f in freqs:
        r = res[f]
        print(f"# {f:g} GHz: failures {r['fails']}, counts {r['counts']}, cpu {r['cpu']:.1f} s",
              flush=True)
    ok = [f for f in freqs if res[f]["fails"] == 0]
    kspice.figure("div_failures", sum(res[f]["fails"] for f in freqs), "{:.0f}")
    if not ok:
        raise kspice.BenchError("no frequency counted correctly")
    kspice.figure("fmax_ok_ghz", max(ok), "{:.3g}")
    kspice.figure("fmin_ok_ghz", min(ok), "{:.3g}")
    if 4.0 not in res:
        return
    r4 = res[4.0]
    kspice.figure("power_uw", r4["power_uw"], "{:.1f}")
    kspice.figure("cin_ff", r4["cin_ff"], "{:.3f}")
    kspice.figure("div_high_ns", r4["div_high_ns"], "{:.3f}")
    print(f"# cpu {sum(res[f]['cpu'] for f in freqs):.0f} s at {name}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except kspice.BenchError as e:
        print(f"divider bench failed: {e}", file=sys.stderr)
        sys.exit(1)
