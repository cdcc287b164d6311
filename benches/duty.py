#!/usr/bin/env python3
"""duty bench (rows duty_low and duty_high, and the project's rows duty_low_100 and
duty_high_100): the output duty cycle of the transistor oscillator at 4.0 GHz under mismatch,
at one corner.

Circuit (deck template benches/duty.sp; this script fills in only the numbers it found and the
seed's cell copies, and runs it through kspice): the ring (four ring_stage cells, one bank on
each of its eight nodes) with the d2s buffer on p3/n3; on the output the 20 fF clock-tree load
and the core's own load, the prescaler and divider wired as kavlin_core wires them, counting
N = 16, with its wire loads; band<3:0> and Vctrl from ideal sources; trap with a largest step
of 1/50 of the 4.0 GHz period, from the operating point at the ring's balanced point (a
.nodeset) with a 6 fC kick into p0. The prescaler and divider are powered up by a 50 ps ramp
and join the output through a switch that closes at 10 ps (their dynamic flip-flops have no
operating point of their own). Every run of this bench, at every corner, loads the limited
BSIM-CMG (kspice's LIMITED_ALWAYS): with the kit's binary, runs stalled at ff and in some draws
at tt (note on the duty bench's start with the core's load). A run whose time step still fails
is repeated once at half the largest step, then once at a quarter (finer_step). A singular
matrix in the operating point that ngspice's gmin stepping then resolves is no error (kspice's
op_singular; at slow-cold 3 of 101 draws met one, at a node of a d2s input device); one in the
transient is.

Mismatch: seeds 1 to 100. Every transistor INSTANCE draws its own threshold offset, the
BSIM-CMG instance parameter delvtrand, Gaussian with SIGMA_VT = 10 mV (specification,
"Conditions"). The ring's four ring_stage and eight bank instances are each given their own
copy of the subcircuit (ring_stage_xs0 .. ring_stage_xs3, bank_xbp0 .. bank_xbn3, the ring
itself as ring_mm pointing at them; d2s as d2s_mm), so 4 x 11 + 8 x 32 + the d2s's instances
draws a seed (draws_per_seed). The prescaler and divider carry no draws (the output's load,
not the duty's path). The draw of a device comes from numpy's generator seeded with (seed,
crc32 of its instance path, e.g. "xring.xs2.nna"): fixed for a seed, and a device keeps its
draw when others are added. Every run reads back the delvtrand that ngspice applied to eight
devices in five copies and fails unless they equal the draws and differ from one another. The
nominal run (seed 0) has every offset at 0. The specification's rows take seeds 1 to 30; the
project's rows all 100, so that their extremes are not those of a 30-draw sample (the greatest
of 30 lies about 2 sigma above the mean, of 100 about 2.5).

Bands and Vctrl (RV-1: the tuning curve is S-shaped, never one slope): once per corner, without
mismatch, f(0.50 VDD) of bands until 4.0 GHz lies between two neighbours, the two bands the
logic's band search compares (it keeps the nearer; a die whose bands sit a little higher or
lower takes the other), then each of them over the window in 50 mV steps in one run (the
oscillator search's stepped deck, benches/lib/osc.py levels_body) and its 4.0 GHz point v0
with the local slope k there from the monotone cubic through those points. Each seed runs at
each band's v0; when its measured frequency f is more than TOL (1 %) from 4.0 GHz, it runs
again at v + (4.0 GHz - f) / k (the nearer band moves to the next band when that leaves the
window), up to MAX_RUNS runs; a seed still outside 4.0 GHz +- 1 % fails the bench. The duty of
a seed is that of its accepted run. A run stops after its first PROBE (5) measured cycles when
their frequency is already more than 1 % off (the deck's probe, `stop when` and `resume`): a
missed run then costs about a third of a whole one.

Duty: high time over period at VDD/2 at the output, averaged over 20 cycles after settling:
100 * sum(f_k - r_k) / (r_21 - r_1), k = 1..20, with r_k the rising and f_k the falling
crossings after the settling delay of SETTLE cycles (nominal at tt with the core's load and a
d2s of the note on the duty above 53 % under mismatch, second attempt: cycles 2 to 21 average
50.33 %, cycles 30 to 49 50.35 %); frequency 20 / (r_21 - r_1). At 1 ps steps instead of 5 ps
the duty moved by 0.03 point at most (ss, nominal and seed 25, with the 1 fF stand-in).

Cost: about 12 CPU s a whole run at tt on an idle machine (1256 time points; the prescaler and
divider, always switching, cost as much as the ring, d2s and static banks together; 6.4 s with
the 1 fF stand-in), 12 to 15 s on a busy one; a probe that misses about 5 s. Per corner 101
seeds at each of the two bands (one at ss), with about 1.4 runs a seed: 53.7, 25.6 and 54.9 CPU
min at tt, ss and ff in the clean-clone run of 6cd8412 (with the d2s of the note on the duty
above 53 % under mismatch, third attempt).

Figures: duty_min_pct, duty_max_pct (rows duty_low, duty_high: least and greatest over seeds 1
to 30 at both bands), duty_seed_min, duty_seed_max, duty_band_min, duty_band_max (where they
are), duty_min_100_pct, duty_max_100_pct (rows duty_low_100, duty_high_100: over seeds 1 to 100
at both bands) with their seeds, and for each band BB duty_nominal_bBB_pct, duty_mean_bBB_pct,
duty_sigma_bBB_pct and vctrl_4g_bBB_v; duty_nominal_pct (the nearer band, seed 0),
f_err_max_pct (worst |f / 4.0 GHz - 1| of the accepted runs), band_4g, bands_run, vctrl_4g_v,
kvco_ghz_per_v, runs (ngspice runs of the seeds), draws_per_seed and cpu_min; kspice prints
bench_cpu_min. Each seed's band, Vctrl, frequency and duty are in the log's comment lines. The
bench exits non-zero when a run fails, a measure is missing, a draw was not applied, or a seed
stays outside 4.0 GHz +- 1 %.

Run while designing:  python3 benches/duty.py --corner tt   [--wire 1x] [--seeds 1,2,3]
  (--corner also takes slow_cold and fast_hot, the crossings of the corners' ranges run by hand)
  designing aids (never under the sign-off): --mix ring|stages|banks|d2s|d2s_in|d2s_out puts
  the draws on those instances only (the others at 0); --steps N runs N time steps a cycle;
  --band B runs one of the two bands; --seeds 0 runs the nominal alone.
"""
import concurrent.futures as cf
import math
import os
import pathlib
import re
import sys
import zlib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / 'lib'))
import kspice  # noqa: E402
import osc  # noqa: E402  (the oscillator search and its stepped-Vctrl deck)
from kspice import BenchError, figure  # noqa: E402

F_T = 4.0e9                    # target output frequency
TOL = 0.01                     # 4.0 GHz +- 1 % (specification, rows duty_low and duty_high)
SIGMA_VT = 0.010               # V: threshold offset sigma per transistor instance (specification)
SEEDS_ROW = list(range(1, 31))  # rows duty_low, duty_high: least and greatest over these 30
SEEDS = list(range(1, 101))    # the project's rows duty_low_100, duty_high_100: over these 100
STEPS = 50                     # time steps per cycle (trap)
SETTLE = 2                     # cycles after the kick before the first measured rising edge
PROBE = 5                      # cycles of the probe: the run stops there when 1 % off
CYCLES = 20                    # measured cycles
F_LOW = 0.95                   # the run is long enough for 21 rising edges down to 0.95 F_T
MAX_RUNS = 4                   # runs of one seed at most (the first at v0, then corrections)
JOBS = 3                       # ngspice processes at once
VLO, VHI = osc.VLO, osc.VHI    # the Vctrl window
MIX_CELLS = ("ring_stage", "bank", "d2s")
LOAD_CELLS = ("prescaler", "divider")   # the output's load as the core wires it (no draws)
# the instance paths that get draws: all (the rows); the designing aid `--mix NAME` draws only
# there (the others at 0), to tell which instances move the duty (d2s_in: the input inverters,
# d2s_out: the output inverter; a prefix also takes a device's parallel instances NAME_k)
MIXES = {"all": ("xring.", "xd2s."), "ring": ("xring.",), "d2s": ("xd2s.",),
         "stages": ("xring.xs",), "banks": ("xring.xb",),
         "d2s_in": ("xd2s.npa", "xd2s.nna", "xd2s.npb", "xd2s.nnb"),
         "d2s_out": ("xd2s.npo", "xd2s.nno")}
MIX = MIXES["all"]
TEMPLATE = pathlib.Path(__file__).resolve().parent / 'duty.sp'
TEMPLATE_TEXT = TEMPLATE.read_text()   # read once: every run of the bench uses the same deck
_DEV = re.compile(r"^(N\S*)(\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+[^$\n]*?)(\s*\$.*)?$", re.I)
_CHECK = re.compile(r"^echo \"@@ (dvt_(\S+)) ", re.M)


# ---------------------------------------------------------------- the seed's cell copies
def draw(seed, path):
    """delvtrand of the device at instance path `path` (e.g. 'xring.xs0.npa') for `seed`."""
    if seed == 0 or not any(path.startswith(m) for m in MIX):
        return 0.0
    return float(np.random.default_rng([seed, zlib.crc32(path.encode())]).normal(0.0, SIGMA_VT))


def copy_cell(sub, cell, new, prefix, seed, draws):
    """Subcircuit text `sub` of `cell` renamed `new`, each transistor with its own delvtrand."""
    out = []
    for line in sub.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") or low.startswith(".ends"):
            line = re.sub(rf"\b{cell}\b", new, line, count=1, flags=re.I)
        elif line[:1] in "Nn":
            m = _DEV.match(line)
            if not m or 'delvtrand' in low:
                raise BenchError(f"cannot give a draw to the device line {line!r}")
            path = f"{prefix}.{m.group(1).lower()}"
            v = draw(seed, path)
            draws[path] = v
            line = f"{m.group(1)}{m.group(2)} delvtrand={v:.6e}{m.group(3) or ''}"
        elif low.startswith("x"):
            raise BenchError(f"{cell}: a subcircuit instance inside a leaf cell ({line!r}): "
                             "its devices would share draws")
        out.append(line)
    return "\n".join(out)


def seed_cells(seed):
    """This seed's copies: ring_mm with one ring_stage or bank copy per instance, d2s_mm.
    Returns (text, {instance path: draw})."""
    subs = kspice._subckts(kspice.netlist_text(list(MIX_CELLS)))
    ring = kspice._subckts(kspice.parents_text(["ring"])).get("ring")
    for k in MIX_CELLS:
        if k not in subs:
            raise BenchError(f"the cell netlist has no {k}")
    if ring is None:
        raise BenchError("no ring parent (spice/ring.sp)")
    draws, parts, lines = {}, [], []
    for line in ring.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") or low.startswith(".ends"):
            line = re.sub(r"\bring\b", "ring_mm", line, count=1, flags=re.I)
        elif low.startswith("x"):
            body, _, comment = line.partition("$")
            tok = body.split()
            inst, cell = tok[0].lower(), tok[-1].lower()
            if cell not in MIX_CELLS:
                raise BenchError(f"ring: instance {tok[0]} of {cell}, which has no draws here")
            new = f"{cell}_{inst}"
            parts.append(copy_cell(subs[cell], cell, new, f"xring.{inst}", seed, draws))
            line = " ".join(tok[:-1] + [new]) + (f" ${comment}" if comment else "")
        elif line[:1] in "Nn":
            raise BenchError("ring: a transistor in the parent: not drawn by this bench")
        lines.append(line)
    parts.append("\n".join(lines))
    parts.append(copy_cell(subs["d2s"], "d2s", "d2s_mm", "xd2s", seed, draws))
    if len(draws) < 300:
        raise BenchError(f"only {len(draws)} transistors drawn")
    return "\n".join(parts), draws


# ---------------------------------------------------------------- one run of the template
_TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)


def finer_step(div, suffix):
    """A run whose time step failed ("Timestep too small"; at ff, 2 of 202 runs with the d2s as it
    is, at 1.47 ns, with the limited BSIM-CMG) repeated once with the largest
    step divided by `div`: the same rule at a finer step (the duty moves by 0.03 point at most
    between 5 and 1 ps, the module's text), where Gear would move the frequency."""
    def edit(body):
        m = _TRAN.findall(body)
        if len(m) != 1:
            raise BenchError("the deck has no single tran line to refine")
        step = float(m[0][0]) / div
        return _TRAN.sub(f"tran {step:.4e} {m[0][1]} 0 {step:.4e}", body)
    return kspice.Fallback(r"Timestep too small", "time step failed",
                           f"the largest step divided by {div}", edit, suffix)


def run_seed_once(c, wd, seed, band, v, cells, draws, name):
    """One transient of the template; returns (f, duty, check list)."""
    template = TEMPLATE_TEXT
    tstep = 1.0 / (STEPS * F_T)
    td = SETTLE / F_T
    tstop = td + (CYCLES + 1.5) / (F_LOW * F_T)
    tprobe = td + (PROBE + 1.5) / (F_LOW * F_T)
    bits = {f"b{i}": str((band >> i) & 1) for i in range(4)}
    body = kspice.fill(template, **dict(cells=cells, vctrl=f"{v:.6f}", tstep=f"{tstep:.4e}",
                               tstop=f"{tstop:.4e}", td=f"{td:.4e}", tprobe=f"{tprobe:.4e}",
                               ftarget=f"{F_T:.6e}", tol=f"{TOL:g}",
                               vh=f"{0.5 * c['vdd']:.5f}", **bits))
    checks = _CHECK.findall(body)
    for _, path in checks:
        if path not in draws:
            raise BenchError(f"the template reads back {path}, which this netlist does not have")
    edges = [f"r{k}" for k in range(1, CYCLES + 2)] + [f"f{k}" for k in range(1, CYCLES + 1)]
    figs = kspice.run(body, c, wd, name=name, cells=list(MIX_CELLS) + list(LOAD_CELLS),
                      parents=["ring"], op_singular=True,
                      fallbacks=[finer_step(2, "_half"), finer_step(4, "_quarter")],
                      expect=["fprobe", "full"] + [n for n, _ in checks])
    full = figs["full"] > 0.5
    if full != (abs(figs["fprobe"] / F_T - 1.0) <= TOL):
        raise BenchError(f"{wd}/{name}: the probe's decision differs from the bench's tolerance")
    missing = [k for k in edges if k not in figs or not math.isfinite(figs[k])]
    if full and missing:
        raise BenchError(f"{wd}/{name}: measures missing: {missing[:5]}")
    got = [(path, figs[n], draws[path]) for n, path in checks]
    ok = all(abs(g - w) <= 1e-4 * abs(w) + 1e-9 for _, g, w in got)
    if seed:                       # the drawn ones (all, but under --mix) differ
        nz = [g for _, g, w in got if w != 0.0]
        ok = ok and len(nz) >= 2 and len({round(g, 9) for g in nz}) == len(nz)
    if not ok:
        raise BenchError(f"seed {seed}: the delvtrand ngspice applied differs from the draws: "
                         + ", ".join(f"{p} {g:.4e} (drawn {w:.4e})" for p, g, w in got))
    if not full:                   # the probe missed 4.0 GHz +- 1 %: the run ended there
        return figs["fprobe"], float('nan'), figs['_cpu_s'], False
    r = np.array([figs[f"r{k}"] for k in range(1, CYCLES + 2)])
    f = np.array([figs[f"f{k}"] for k in range(1, CYCLES + 1)])
    if not (np.all(np.diff(r) > 0) and np.all(f > r[:-1]) and np.all(f < r[1:])):
        raise BenchError(f"{wd}/{name}: the output's edges do not alternate")
    freq = CYCLES / (r[-1] - r[0])
    duty = 100.0 * float(np.sum(f - r[:-1])) / (r[-1] - r[0])
    return freq, duty, figs['_cpu_s'], True


def one_seed(c, base, seed, band0, v0, k, move_band=True):
    """Vctrl (and, unless move_band is False, the band) for 4.0 GHz +- 1 % at this seed, and
    the duty there."""
    wd = base / f"b{band0:02d}" / f"seed{seed:03d}"
    wd.mkdir(parents=True, exist_ok=True)
    cells, draws = seed_cells(seed)
    band, v, hist, cpu = band0, v0, [], 0.0
    for i in range(MAX_RUNS):
        freq, duty, cs, full = run_seed_once(c, wd, seed, band, v, cells, draws, f"run{i}")
        cpu += cs
        hist.append((band, v, freq, duty))
        if full and abs(freq / F_T - 1.0) <= TOL:
            return dict(seed=seed, band=band, v=v, f=freq, duty=duty, runs=i + 1, hist=hist,
                        cpu=cpu, ndraws=len(draws))
        # a measured correction by the local slope; another band when it leaves the window
        vn = v + (F_T - freq) / k
        if move_band and vn > VHI and band < 15:
            band, vn = band + 1, v
        elif move_band and vn < VLO and band > 0:
            band, vn = band - 1, v
        v = min(max(vn, VLO), VHI)
    raise BenchError(f"seed {seed}: not within 4.0 GHz +- 1 % after {MAX_RUNS} runs: "
                     + "; ".join(f"band {b} {vv:.4f} V {ff / 1e9:.4f} GHz" for b, vv, ff, _ in hist))


# ---------------------------------------------------------------- nominal search
CPU = []


def f_mid(c, wd, band, known):
    """f(0.50 VDD) of `band` (the stepped deck, no mismatch, 3 measured cycles). The run's length
    and step follow a low guess: 0.7 of the estimate, or 0.8 of the nearest band already
    measured scaled by the band ratio."""
    vmid = 0.5 * c['vdd']
    if known:
        near = min(known, key=lambda x: abs(x - band))
        guess = 0.8 * known[near] * osc.R_EST[c['process']] ** (band - near)
    else:
        guess = 0.7 * osc.f_est(c['process'], band, 'mid')
    return osc.levels_meas(c, wd, band, [vmid], lambda v: guess, 3, f"mid_b{band}", CPU)[0]


def grid_guess(fm):
    g0 = 0.75 * fm
    return lambda v: g0 * (1 + 1.5 * (v - osc.SLOPE_GRID[0]))


def search(c, wd):
    """The bands the band search can choose, each with its 4.0 GHz point and local slope: the
    oscillator search (benches/lib/osc.py) with this bench's settings: the stepped deck
    measured in the deck (trap, 50 steps a cycle), the band by jumps of the band ratio from the
    band the estimates predict until 4.0 GHz is bracketed by neighbouring bands at 0.50 VDD;
    each of those two bands over the window in 50 mV steps in one run (2 cycles a level) and
    its point and slope from their monotone cubic. The band search of the logic compares the
    same two bands and keeps the nearer: a die whose bands sit a little higher or lower than
    the nominal's takes the other, so the duty is judged at both. Returns
    [(band, v0, k)], the nearer band first."""
    ratio = osc.R_EST[c['process']]
    start = int(round(math.log(F_T / osc.f_est(c['process'], 0, 'mid')) / math.log(ratio)))
    r = osc.search(F_T, c['vdd'], fmid=lambda b, fm: f_mid(c, wd, b, fm),
                   grid_run=lambda b, levels, fguess, tag: osc.levels_meas(
                       c, wd, b, levels, fguess, osc.SLOPE_MEAS, tag, CPU),
                   band="ratio", band_start=start, band_ratio_=ratio, point="cubic",
                   grid=osc.SLOPE_GRID, grid_guess=grid_guess, pair="none")
    band, fm, grid = r["band"], r["fmid"], osc.SLOPE_GRID
    out = [(band, r["v"], r["kvco"], r["fg"])]
    lo = max((b for b in fm if fm[b] <= F_T), default=None)
    hi = min((b for b in fm if fm[b] > F_T), default=None)
    other = [b for b in (lo, hi) if b is not None and b != band]
    if lo is not None and hi is not None and hi != lo + 1:
        raise BenchError(f"the band search did not bracket 4.0 GHz by neighbours: {fm}")
    for b in other:
        fg = osc.levels_meas(c, wd, b, grid, grid_guess(fm[b]), osc.SLOPE_MEAS, "grid_other", CPU)
        v, k = osc.cubic_point(grid, fg, F_T, b)
        out.append((b, v, k, fg))
    print(f"# search: f(0.50 VDD) by band {', '.join(f'{b}: {x / 1e9:.4f}' for b, x in sorted(fm.items()))}"
          " GHz; " + "; ".join(
              f"band {b} over {grid[0]:.2f} to {grid[-1]:.2f} V: "
              f"{' '.join(f'{x / 1e9:.4f}' for x in fg)} GHz, 4.0 GHz at {v:.4f} V, "
              f"local slope {k / 1e9:.3f} GHz/V" for b, v, k, fg in out), flush=True)
    return [(b, v, k) for b, v, k, _ in out]


def main():
    cname, c = kspice.corner_from_args()
    wd = kspice.workdir('duty' if os.environ.get('SIGNOFF_DIR') else f'duty/{cname}')
    global MIX, STEPS
    seeds = SEEDS
    mix = 'all'
    if '--mix' in sys.argv:            # designing aid only: draws on some instances
        mix = sys.argv[sys.argv.index('--mix') + 1]
        MIX = MIXES[mix]
        wd = wd / f"mix_{mix}"
    if '--steps' in sys.argv:          # designing aid only: time steps a cycle
        STEPS = int(sys.argv[sys.argv.index('--steps') + 1])
        wd = wd / f"steps{STEPS}"
    if '--seeds' in sys.argv:          # designing aid only: some seeds (0: the nominal alone)
        seeds = [int(x) for x in sys.argv[sys.argv.index('--seeds') + 1].split(',') if x != '0']
    print(f"# duty bench at {cname}: threshold offset sigma {SIGMA_VT * 1e3:.0f} mV per transistor "
          f"instance (delvtrand), seeds {seeds[0] if seeds else '-'}..{seeds[-1] if seeds else '-'} "
          f"and the nominal run (seed 0) at each band the band search can choose; "
          f"trap, {STEPS} steps a cycle; duty over {CYCLES} cycles after {SETTLE}"
          + ("" if mix == 'all' else f"; draws only on {', '.join(MIX)} (designing aid)"), flush=True)
    (wd / 'search').mkdir(parents=True, exist_ok=True)
    points = search(c, wd / 'search')
    if '--band' in sys.argv:           # designing aid only: one of the bands
        b1 = int(sys.argv[sys.argv.index('--band') + 1])
        points = [p for p in points if p[0] == b1]
        if not points:
            raise BenchError(f"band {b1} is not one the band search can choose here")
    res, errs = {}, []
    with cf.ThreadPoolExecutor(JOBS) as ex:
        # the nearer band keeps the bench's old rule (another band when Vctrl leaves the
        # window); the other band is held, since a seed that leaves it is the nearer band's
        futs = {ex.submit(one_seed, c, wd, s, b, v, k, i == 0): (b, s)
                for i, (b, v, k) in enumerate(points) for s in [0] + seeds}
        for fu in cf.as_completed(futs):
            b, s = futs[fu]
            try:
                r = fu.result()
            except BenchError as e:
                errs.append(f"band {b} seed {s}: {e}")
                print(f"# band {b} seed {s}: FAILED: {e}", flush=True)
                continue
            res[b, s] = r
            print(f"# band {b} seed {s:3d}: band {r['band']} vctrl {r['v']:.4f} V, "
                  f"{r['f'] / 1e9:.4f} GHz, duty {r['duty']:.3f} %, {r['runs']} run(s), "
                  f"{r['cpu']:.1f} CPU s" + ("" if r['runs'] == 1 else "; runs: " + "; ".join(
                      f"band {bb} {vv:.4f} V {ff / 1e9:.4f} GHz" for bb, vv, ff, _ in r['hist'])),
                  flush=True)
    if errs:
        raise BenchError("; ".join(errs))
    bands = [p[0] for p in points]

    def extreme(group, pick):
        keys = [(b, s) for b in bands for s in group]
        key = pick(keys, key=lambda x: res[x]['duty'])
        return res[key]['duty'], key

    for b in bands:
        ds = np.array([res[b, s]['duty'] for s in seeds])
        if len(seeds) > 1 and np.ptp(ds) == 0.0:
            raise BenchError("every seed gives the same duty: the offsets do not reach the circuit")
        figure(f'duty_nominal_b{b:02d}_pct', res[b, 0]['duty'])
        if len(seeds) > 1:
            figure(f'duty_mean_b{b:02d}_pct', float(ds.mean()))
            figure(f'duty_sigma_b{b:02d}_pct', float(ds.std(ddof=1)))
        figure(f'vctrl_4g_b{b:02d}_v', points[bands.index(b)][1])
    row = [s for s in SEEDS_ROW if s in seeds]
    if row:
        (lo, klo), (hi, khi) = extreme(row, min), extreme(row, max)
        figure('duty_min_pct', lo)
        figure('duty_max_pct', hi)
        figure('duty_seed_min', klo[1], "{:d}")
        figure('duty_seed_max', khi[1], "{:d}")
        figure('duty_band_min', klo[0], "{:d}")
        figure('duty_band_max', khi[0], "{:d}")
    if seeds:
        (lo, klo), (hi, khi) = extreme(seeds, min), extreme(seeds, max)
        figure('duty_min_100_pct', lo)
        figure('duty_max_100_pct', hi)
        figure('duty_seed_min_100', klo[1], "{:d}")
        figure('duty_seed_max_100', khi[1], "{:d}")
    b0 = bands[0]
    figure('duty_nominal_pct', res[b0, 0]['duty'])
    figure('f_nominal_ghz', res[b0, 0]['f'] / 1e9)
    figure('f_err_max_pct', max(100 * abs(r['f'] / F_T - 1) for r in res.values()))
    figure('band_4g', b0, "{:d}")
    figure('bands_run', len(bands), "{:d}")
    figure('vctrl_4g_v', points[0][1])
    figure('kvco_ghz_per_v', points[0][2] / 1e9)
    figure('runs', sum(r['runs'] for r in res.values()), "{:d}")
    figure('draws_per_seed', res[b0, seeds[0] if seeds else 0]['ndraws'], "{:d}")
    figure('cpu_min', (sum(CPU) + sum(r['cpu'] for r in res.values())) / 60.0)


if __name__ == '__main__':
    try:
        main()
    except BenchError as e:
        print(f"duty bench failed: {e}", file=sys.stderr)
        sys.exit(1)
