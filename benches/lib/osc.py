"""The oscillator search: the band for a target frequency, the vctrl that gives it and the local
gain there, written once for every bench that needs the ring's operating point (vco, duty,
jitter, pump, loop, red_step, acquire).

The oscillator is the ring with its banks and the d2s buffer on p3/n3, 21 fF on the output (20 fF
clock-tree load plus 1 fF of prescaler input), band<3:0> and vctrl from ideal sources, started
from its operating point by a 6 fC kick into p0. Two decks measure it:

  fixed_freqs   one ngspice run a vctrl (template benches/lib/osc_fixed.sp): the frequency
                measured in the deck over two rising edges (read="meas": the loop bench's), or
                from the output's wave after 1 ns of a 4 ns run (read="wave": the pump bench's,
                with the leaf netlist given, its mismatch runner and its CPU ledger);
  levels_meas   one run a band with vctrl stepped through a list of levels (template
  levels_wave   benches/lib/osc_levels.sp), trap: each level measured in the deck over VDD/2
                crossings of one polarity (the vco and duty benches'), or from the wave as the
                mean of the rising and the falling crossings' frequency (the jitter bench's).

The search (search below) has two parts, each chosen by the bench:
  band   "bisect": nearest-band binary search on f(0.50 VDD) over bands 0..15 (the band-search
         tap), then the nearer of the two bands about the target in log frequency (loop, pump,
         jitter); "ratio": from the band the estimates predict, jumps by the band ratio until
         the target is bracketed by neighbouring bands (duty). The vco bench measures every band
         in its table and takes the nearest by f(0.50 VDD) itself.
  point  "secant": a secant on vctrl from a pair 30 mV either side of 0.50 VDD, SECANT_TOL of
         the target, then the local gain from a pair PAIR_DV either side (loop, pump); "cubic":
         the band over the window in 50 mV steps in one run, the point where the monotone cubic
         through them gives the target and its slope there (RV-1: the curve is S-shaped, never
         one slope), then, as the bench asks, the gain from a pair PAIR_DV either side with one
         step along it when the point misses by more than 0.2 % (jitter), or the cubic's slope
         (duty). The vco bench runs the cubic and its own check run, then the pair.
Each bench's choices (method, step, cycles measured, tolerance, netlist given or from the header)
are parameters here, so each bench's band, vctrl and gain are what its own search gave.
"""
import concurrent.futures as cf
import math
import pathlib
import resource

import kspice
import modelrun
import redlib
from kspice import BenchError

HERE = pathlib.Path(__file__).resolve().parent
FIXED_SP = HERE / "osc_fixed.sp"     # one vctrl a run (fixed_deck)
LEVELS_SP = HERE / "osc_levels.sp"   # vctrl stepped through levels (levels_meas, levels_wave)

VLO, VHI = 0.20, 0.50                # the Vctrl window (specification, "Conditions")
SLOPE_GRID = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]   # the window in 50 mV steps
PAIR_DV = 0.015                      # the local gain: a pair 15 mV either side (RV-1)
SECANT_DV = 0.03                     # the secant's first pair: 30 mV either side of 0.50 VDD
SECANT_TOL = 2e-4                    # the secant stops within this fraction of the target
NBANDS = 16

# Expected f(0.50 VDD) of band 0 by process, the band ratio and the in-band shape about
# f(0.50 VDD) (the vco bench's estimates): they size a run's length and step and start a search
# only (a run too short for its measures fails or is run longer).
F0_EST = {"tt": 1.62e9, "ss": 0.98e9, "ff": 2.15e9}
R_EST = {"tt": 1.083, "ss": 1.09, "ff": 1.072}
G_EST = {VLO: 0.76, "mid": 1.0, VHI: 1.23}


def f_est(process, band, key="mid", temp_factor=1.0):
    """The estimate of f at `key` (VLO, 'mid' or VHI) of `band`."""
    return F0_EST[process] * R_EST[process] ** band * G_EST[key] * temp_factor


def band_levels(band, one="vdd", zero="0"):
    """{band0..band3: the node or value of each bit}."""
    return {f"band{i}": (one if (band >> i) & 1 else zero) for i in range(4)}


# ---------------------------------------------------------------- one vctrl a run
def fixed_len_ns(c, band, rises, f_guess=None, margin=0.7):
    """Length of a fixed run measured in the deck: its last measured rise at `margin` of the
    estimated frequency (a run too short for its measures is run once more, 2.5 times as long)."""
    f = f_guess or F0_EST[c["process"]] * R_EST[c["process"]] ** band
    return 0.3 + (rises[1] + 1.5) / (margin * f) * 1e9


def fixed_deck(c, band, v, tstop_ns, method, step_ps, options, measure):
    """The fixed deck (benches/lib/osc_fixed.sp) at `band` and vctrl v, tstop_ns long."""
    return kspice.fill(FIXED_SP, **band_levels(band), vctrl=f"{v:.6f}", method=method,
                       options=options, tstep=f"{step_ps}", tstop=tstop_ns, measure=measure)


def meas_block(c, rises):
    vh = 0.5 * c["vdd"]
    return (f"meas tran ta when v(out)={vh} rise={rises[0]}\n"
            f"meas tran tb when v(out)={vh} rise={rises[1]}\n"
            f"let f = {rises[1] - rises[0]}/(tb-ta)\n"
            'echo "@@ f $&f"')


WAVE_BLOCK = ("set wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata osc.txt v(out)\n"
              'echo "@@ done 1"')


class Fixed:
    """How a bench runs the fixed deck.

    read="meas" (loop, red_step, acquire): the frequency over rising edges rises[0]..rises[1]
      measured in the deck; the run as long as fixed_len_ns gives; runs kspice.run with the
      header's leaf cells (stand-ins `behav`), each run WD/osc_TAG_I; cpu counts their CPU.
    read="wave" (pump): a tstop_ns run written to WD/TAG/osc.txt, the frequency of the rising
      edges after skip_s (0.0 when fewer than 4: below about 1 GHz, or not running, lower than
      any target), run by mismatch.run_deck with the leaf `netlist` given and the bench's CPU
      ledger `ledger`; a pair of runs goes on `jobs` threads.
    """

    def __init__(self, c, wd, read="meas", method="gear", step_ps=None, options="rshunt=1e10",
                 rises=(3, 7), margin=0.7, behav=(), netlist=None, ledger=None, tstop_ns=4,
                 skip_s=1e-9, jobs=1):
        self.c, self.wd, self.read, self.method = c, pathlib.Path(wd), read, method
        self.step_ps = step_ps if step_ps is not None else modelrun.step_ps(c)
        self.options, self.rises, self.margin, self.behav = options, rises, margin, behav
        self.netlist, self.ledger, self.tstop_ns, self.skip_s = netlist, ledger, tstop_ns, skip_s
        self.jobs = jobs
        self.cpu = 0.0

    def freqs(self, band, vctrls, tag, f_guess=None, method=None, step_ps=None, rises=None,
              margin=None):
        """The output frequency at each vctrl, in Hz (one ngspice run each: XSPICE stand-ins do
        not restart cleanly in one session)."""
        if self.read == "wave":
            if len(vctrls) == 1:
                return [self._wave(band, vctrls[0], tag)]
            with cf.ThreadPoolExecutor(self.jobs) as ex:
                return list(ex.map(lambda a: self._wave(band, a[1], f"{tag}{a[0]}"),
                                   enumerate(vctrls)))
        rises = rises or self.rises
        margin = margin or self.margin
        out = []
        for i, v in enumerate(vctrls):
            tl = fixed_len_ns(self.c, band, rises, f_guess, margin)
            name = f"osc_{tag}_{i}"
            for attempt in range(2):
                t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
                try:
                    body = fixed_deck(self.c, band, v, f"{tl:.3f}", method or self.method,
                                      step_ps or self.step_ps, self.options,
                                      meas_block(self.c, rises))
                    r = kspice.run(body, self.c, self.wd, name=name, cells=kspice.LEAVES,
                                   behav=self.behav, parents=["ring"], expect=["f"])
                except BenchError:
                    if attempt or "out of interval" not in (self.wd / f"{name}.log").read_text():
                        raise
                    tl *= 2.5     # too short for its last rise: once more, longer
                    continue
                finally:
                    t1 = resource.getrusage(resource.RUSAGE_CHILDREN)
                    self.cpu += (t1.ru_utime - t0.ru_utime) + (t1.ru_stime - t0.ru_stime)
                out.append(r["f"])
                break
        return out

    def _wave(self, band, v, tag):
        import mismatch
        d = self.wd / tag
        body = fixed_deck(self.c, band, v, f"{self.tstop_ns}", self.method, self.step_ps,
                          self.options, WAVE_BLOCK)
        mismatch.run_deck(body, self.c, d, "osc", self.netlist, self.ledger, parents=["ring"],
                          expect=["done"])
        w = redlib.read_wave(d / "osc.txt", ["out"])
        e = redlib.edges(w["t"], w["out"], 0.5 * self.c["vdd"])
        e = e[e > self.skip_s]
        if len(e) < 4:
            return 0.0
        return (len(e) - 1) / (e[-1] - e[0])


# ---------------------------------------------------------------- vctrl stepped in one run
STEPS = 50            # levels_meas: time steps per cycle of the fastest level (trap)
N_START, N_SETTLE = 3, 1   # cycles: start-up (first level), settling after a step
SLACK = 0.5           # the first crossing after the settling falls within half a cycle
MARGIN = 1.1          # level length over the cycles it needs at its (low) guess
SLOPE_MEAS = 2        # cycles measured at each level of the 50 mV grid
PAIR_MEAS = 4         # cycles measured at each level of a pair


def levels_body(c, band, levels, fguess, meas=PAIR_MEAS, steps=STEPS, margin=MARGIN,
                start=N_START, settle=N_SETTLE, slack=SLACK):
    """One transient of `band` with Vctrl stepped through `levels` (10 ps ramps), trap at
    `steps` steps a cycle of the fastest level; each level lasts `start` (first level only) or
    `settle` cycles, `meas` measured cycles and `slack` cycles, times `margin`, at its guessed
    frequency fguess(v) (a low guess), and is measured in the deck (lf<i>: `meas` cycles from
    VDD/2 crossings of one polarity). Returns the deck body (benches/lib/osc_levels.sp filled
    in)."""
    vh = 0.5 * c['vdd']
    bits = [(band >> i) & 1 for i in (3, 2, 1, 0)]
    fmax = max(fguess(v) for v in levels)
    pts, t, ms = [], 0.0, []
    for i, v in enumerate(levels):
        fg = fguess(v)
        tl = margin * ((start if i == 0 else settle) + meas + slack) / fg
        pts.append(f"{t + (0 if i == 0 else 10e-12):.6e} {v:.6f}")
        td = t + 10e-12 + (start if i == 0 else settle) / fg
        ms.append(f"meas tran la{i} when v(out)={vh:.4f} cross=1 td={td:.4e}\n"
                  f"meas tran lb{i} when v(out)={vh:.4f} cross={1 + 2 * meas} td={td:.4e}\n"
                  f"let lf{i} = {meas}/(lb{i}-la{i})\n"
                  f"echo \"@@ lf{i} $&lf{i}\"\n")
        t += tl
        pts.append(f"{t:.6e} {v:.6f}")
    tstep = 1.0 / (steps * fmax)
    return kspice.fill(LEVELS_SP, nlevels=f"{len(levels)}",
                       vb3=f"{bits[0] * c['vdd']}", vb2=f"{bits[1] * c['vdd']}",
                       vb1=f"{bits[2] * c['vdd']}", vb0=f"{bits[3] * c['vdd']}",
                       pwl=" ".join(pts), tstep=f"{tstep:.4e}", tstop=f"{t:.4e}",
                       measures="".join(ms).rstrip("\n"))


def levels_meas(c, wd, band, levels, fguess, meas, name, cpu):
    """The frequency at each level of levels_body's run WD/NAME; its CPU appended to cpu."""
    r = kspice.run(levels_body(c, band, levels, fguess, meas), c, wd, name=name,
                   expect=[f"lf{i}" for i in range(len(levels))])
    cpu.append(r["_cpu_s"])
    return [r[f"lf{i}"] for i in range(len(levels))]


WAVE_CYC = 3          # levels_wave: measured cycles a level, after one settling cycle


def levels_wave(c, wd, band, levels, fguess, tag, cpu, steps, start):
    """Frequency at each vctrl level (one trap transient at `steps` a cycle of 1.3 times the
    fastest guess, written to WD/TAG.txt; the first level after a start-up of `start` s): the mean
    of the rising and the falling crossings' frequency after one settling cycle; the run's CPU
    in cpu[tag]."""
    pts, t, wins = [], 0.0, []
    for i, v in enumerate(levels):
        f = fguess(v)
        tl = (1 + WAVE_CYC + 0.5) / f + (start if i == 0 else 0.0)
        pts.append(f"{t + (0 if i == 0 else 10e-12):.6e} {v:.6f}")
        wins.append((t + (start if i == 0 else 10e-12) + 1.0 / f, t + tl))
        t += tl
        pts.append(f"{t:.6e} {v:.6f}")
    fmax = max(fguess(v) for v in levels) * 1.3
    bits = [(band >> i) & 1 for i in (3, 2, 1, 0)]
    measures = ("set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                f"wrdata {tag}.txt v(out)\necho \"@@ done 1\"\nquit")
    body = kspice.fill(LEVELS_SP, nlevels=f"{len(levels)}",
                       vb3=f"{bits[0] * c['vdd']}", vb2=f"{bits[1] * c['vdd']}",
                       vb1=f"{bits[2] * c['vdd']}", vb0=f"{bits[3] * c['vdd']}",
                       pwl=" ".join(pts), tstep=f"{1 / (steps * fmax):.4e}",
                       tstop=f"{t:.6e}", measures=measures)
    r = kspice.run(body, c, wd, name=tag, expect=["done"], cells=["ring_stage", "bank", "d2s"],
                   parents=["ring"])
    cpu[tag] = r["_cpu_s"]
    import numpy as np
    d = np.loadtxt(pathlib.Path(wd) / f"{tag}.txt", skiprows=1)
    vh = 0.5 * c["vdd"]
    pol = [redlib.edges(d[:, 0], d[:, 1], vh, True), redlib.edges(d[:, 0], d[:, 1], vh, False)]
    out = []
    for a, b in wins:
        got = []
        for e in pol:
            ee = e[(e > a) & (e <= b)]
            if len(ee) >= 3:
                got.append((len(ee) - 1) / (ee[-1] - ee[0]))
        if not got:
            raise BenchError(f"{tag}: band {band}: too few crossings in a level ({a:.3e} to {b:.3e} s)")
        out.append(sum(got) / len(got))
    return out


# ---------------------------------------------------------------- the search
def band_bisect(fmid, ft):
    """Nearest-band binary search on f(0.50 VDD) over 0..15, then the nearer of the two bands
    about ft in log frequency (a band that does not run, f = 0, is never chosen).
    fmid(band, known) gives f(0.50 VDD). Returns (band, {band: f(0.50 VDD)})."""
    fm = {}
    lo, hi = 0, NBANDS - 1
    while lo < hi:
        b = (lo + hi + 1) // 2
        fm[b] = fmid(b, fm)
        if fm[b] > ft:
            hi = b - 1
        else:
            lo = b
    for b in (lo, lo + 1):
        if b <= NBANDS - 1 and b not in fm:
            fm[b] = fmid(b, fm)
    cands = [b for b in (lo, lo + 1) if b in fm and fm[b] > 0]
    if not cands:
        raise BenchError("oscillator search: no band runs")
    return min(cands, key=lambda b: abs(math.log(fm[b] / ft))), fm


def band_ratio(fmid, ft, start, ratio):
    """From band `start`, jumps of the band ratio's prediction from each measured f(0.50 VDD),
    at least one band towards ft and never past a band already measured on the other side,
    until ft is bracketed by neighbours (two or three runs where the estimate is right; 16 at
    most: the band table is monotonic, row band_monotonic); then the nearer of the two in log
    frequency. Returns (band, {band: f(0.50 VDD)})."""
    fm = {}
    b = min(max(start, 0), NBANDS - 1)
    lo = hi = None                 # highest band below ft, lowest band above it
    for _ in range(NBANDS):
        fm[b] = fmid(b, fm)
        jump = int(round(math.log(ft / fm[b]) / math.log(ratio)))
        if fm[b] <= ft:
            lo = b if lo is None else max(lo, b)
            nxt = b + max(jump, 1)
            nxt = min(nxt, hi - 1) if hi is not None else nxt
        else:
            hi = b if hi is None else min(hi, b)
            nxt = b + min(jump, -1)
            nxt = max(nxt, lo + 1) if lo is not None else nxt
        nxt = min(max(nxt, 0), NBANDS - 1)
        if (lo is not None and hi is not None and hi == lo + 1) or nxt in fm:
            break
        b = nxt
    cands = [x for x in (lo, hi) if x is not None]
    return min(cands, key=lambda x: abs(math.log(fm[x] / ft))), fm


def secant_point(at, ft, vmid, vdd, iters, clamp, strict, fm_band):
    """vctrl giving ft by a secant from vmid -+ SECANT_DV (at most `iters` steps, each clamped
    to [clamp, vdd - clamp], stopping within SECANT_TOL). at(vs, tag, f_guess) measures.
    strict: a secant that ends outside SECANT_TOL fails. Returns (v, f)."""
    va, vb = vmid - SECANT_DV, vmid + SECANT_DV
    fa, fb = at([va, vb], "sec0", fm_band)
    for it in range(iters):
        if fb == fa:
            raise BenchError("oscillator search: no gain")
        vn = min(max(vb + (ft - fb) * (vb - va) / (fb - fa), clamp), vdd - clamp)
        (fn,) = at([vn], f"sec{it + 1}", ft)
        va, fa, vb, fb = vb, fb, vn, fn
        if abs(fn / ft - 1) < SECANT_TOL:
            break
    if strict and abs(fb / ft - 1) >= SECANT_TOL:
        raise BenchError(f"oscillator search: {fb / 1e9:.5f} GHz at {vb:.4f} V after "
                         "the secant's last step")
    return vb, fb


def cubic_point(grid, fg, ft, band):
    """vctrl where the monotone cubic through the grid's frequencies fg gives ft, and its slope
    there; a curve that is not monotonic or does not reach ft fails."""
    if any(b <= a for a, b in zip(fg, fg[1:])):
        raise BenchError(f"band {band}: tuning curve not monotonic: {fg}")
    if not fg[0] <= ft <= fg[-1]:
        raise BenchError(f"band {band} spans {fg[0] / 1e9:.3f} to {fg[-1] / 1e9:.3f} GHz: "
                         f"no {ft / 1e9:.1f} GHz")
    return modelrun.osc_solve(grid, fg, ft)


def search(ft, vdd, fmid, at=None, grid_run=None, band="bisect", band_start=None,
           band_ratio_=None, point="secant", secant_iters=3, secant_clamp=0.05,
           secant_strict=False, grid=SLOPE_GRID, grid_guess=None, pair="none",
           pair_guess=None):
    """The oscillator search (the module's text): returns dict(band, v, f, kvco, fmid, fg).

    fmid(band, known): f(0.50 VDD) of a band. at(vs, tag, f_guess): the frequency at each vctrl
    of `vs` in the chosen band (secant and pair). grid_run(levels, fguess, tag): the
    frequencies of one stepped run (cubic). band: "bisect" or "ratio" (from band_start, by
    band_ratio_). point: "secant" (secant_iters, secant_clamp, secant_strict; then the gain
    from a pair PAIR_DV either side) or "cubic" (grid, grid_guess(f_mid) giving the levels'
    guesses; pair "none": the cubic's slope, or "three": the pair and the point at once with
    one step along the gain when the point misses by more than 0.2 %, pair_guess the levels'
    guess)."""
    if band == "bisect":
        b, fm = band_bisect(fmid, ft)
    elif band == "ratio":
        b, fm = band_ratio(fmid, ft, band_start, band_ratio_)
    else:
        raise BenchError(f"oscillator search: no band rule {band!r}")
    out = dict(band=b, fmid=fm, fg=None)
    if point == "secant":
        vmid = 0.5 * vdd

        def at_b(vs, tag, g):
            return at(b, vs, tag, g)
        v, f = secant_point(at_b, ft, vmid, vdd, secant_iters, secant_clamp, secant_strict,
                            fm[b])
        # the gain at the point, from a pair 15 mV either side (the secant's last pair can be
        # too close together for the frequency's resolution)
        fa, fb = at(b, [v - PAIR_DV, v + PAIR_DV], "kvco", f)
        out.update(v=v, f=f, kvco=(fb - fa) / (2 * PAIR_DV))
    elif point == "cubic":
        fg = grid_run(b, grid, grid_guess(fm[b]), "grid")
        v, k = cubic_point(grid, fg, ft, b)
        out.update(fg=fg, v=v, f=None, kvco=k)
        if pair == "three":
            fp = grid_run(b, [v - PAIR_DV, v, v + PAIR_DV], pair_guess, "pair")
            k = (fp[2] - fp[0]) / (2 * PAIR_DV)
            if abs(fp[1] / ft - 1) > 0.002:      # one step along the local slope
                v += (ft - fp[1]) / k
            out.update(v=v, f=fp[1], kvco=k, pair=fp)
        elif pair != "none":
            raise BenchError(f"oscillator search: no pair rule {pair!r}")
    else:
        raise BenchError(f"oscillator search: no point rule {point!r}")
    return out


# ---------------------------------------------------------------- the benches' settings
def core_search(c, wd, behav, method=None, options=None):
    """The search of the whole-core benches (loop, red_step, acquire): the fixed deck measured
    in the deck over rising edges 3 to 7, at the core's method, options and step (core.METHOD,
    core.OPTIONS, modelrun.step_ps; the loop bench passes its own), the header's cells with the
    stand-ins `behav`; band by bisection, a secant of 3 steps clamped 50 mV inside the rails,
    the gain from +-15 mV. Returns (band, vctrl, f, kvco, cpu_s)."""
    import core
    probe = Fixed(c, wd, read="meas", method=method or core.METHOD,
                  options=options or core.OPTIONS, behav=behav)
    r = search(core.FTARGET, c["vdd"],
               fmid=lambda b, fm: probe.freqs(b, [0.5 * c["vdd"]], f"b{b}")[0],
               at=lambda b, vs, tag, g: probe.freqs(b, vs, tag, f_guess=g),
               band="bisect", point="secant", secant_iters=3, secant_clamp=0.05,
               secant_strict=False)
    return r["band"], r["v"], r["f"], r["kvco"], probe.cpu
