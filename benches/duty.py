#!/usr/bin/env python3
"""duty bench (rows duty_low and duty_high): the output duty cycle of the transistor oscillator
at 4.0 GHz under mismatch, at one corner.

Circuit (deck template benches/duty.sp; this script fills in only the numbers it found and the
seed's cell copies, and runs it through kspice): the ring (four ring_stage cells, one bank on
each of its eight nodes) with the d2s buffer on p3/n3, 20 fF clock-tree load plus 1 fF of
prescaler input on the output, band<3:0> and Vctrl from ideal sources; trap with a largest step
of 1/50 of the 4.0 GHz period, from the operating point with a 6 fC kick into p0.

Mismatch: seeds 1 to 30. Every transistor INSTANCE draws its own threshold offset, the
BSIM-CMG instance parameter delvtrand, Gaussian with SIGMA_VT = 10 mV (specification,
"Conditions"). The ring's four ring_stage and eight bank instances are each given their own
copy of the subcircuit (ring_stage_xs0 .. ring_stage_xs3, bank_xbp0 .. bank_xbn3, the ring
itself as ring_mm pointing at them; d2s as d2s_mm), so 4 x 11 + 8 x 32 + 12 = 312 draws a seed.
The draw of a device comes from numpy's generator seeded with (seed, crc32 of its instance path,
e.g. "xring.xs2.nna"): fixed for a seed, and a device keeps its draw when others are added.
Every run reads back the delvtrand that ngspice applied to eight devices in five copies and
fails unless they equal the draws and differ from one another. The nominal run (seed 0) has
every offset at 0.

Band and Vctrl (RV-1: the tuning curve is S-shaped, never one slope): once per corner, without
mismatch, the band by a search on f(0.50 VDD) (the band whose f(0.50 VDD) is nearest
4.0 GHz, architecture section 4), then that band over the window in 50 mV steps in one run
(the oscillator search's stepped deck, benches/lib/osc.py levels_body) and its 4.0 GHz
point v0 with the local slope k there from the monotone cubic through those points (the search
is benches/lib/osc.py's, with this bench's settings). Each seed then runs at v0; when its
measured frequency f is more than TOL (1 %) from 4.0 GHz, it runs again at
v + (4.0 GHz - f) / k (in the next band when that leaves the window), up to MAX_RUNS runs; a
seed still outside 4.0 GHz +- 1 % fails the bench. The duty of a seed is that of its accepted
run. A run stops after its first PROBE (5) measured cycles when their frequency is already more
than 1 % off (the deck's probe, `stop when` and `resume`): a missed run then costs about a
quarter of a whole one (f is then the probe's 5-cycle figure, good to about 0.05 %).

Duty: high time over period at VDD/2 at the output, averaged over 20 cycles after settling:
100 * sum(f_k - r_k) / (r_21 - r_1), k = 1..20, with r_k the rising and f_k the falling
crossings after the settling delay of SETTLE cycles (measured at tt, nominal: the duty of
cycle 2 after the kick is within 0.01 point of cycle 50's); frequency 20 / (r_21 - r_1). At 1 ps
steps instead of 5 ps the duty moves by 0.03 point at most (ss, nominal and seed 25).

Cost (measured, ngspice's rusage): about 7 CPU s a whole run (1250 time points of 312
BSIM-CMG instances, most of them the banks' static switches), 1.5 s a probe that misses;
31 seeds with 6 to 11 second runs and the search (10 to 20 s) take 3.9 to 4.2 CPU min a corner
(architecture, section 8: 5), more on a machine busy with other simulations.

Figures: duty_min_pct, duty_max_pct (rows duty_low, duty_high: least and greatest over the 30
seeds), duty_seed_min, duty_seed_max (their seeds), duty_nominal_pct (seed 0), duty_mean_pct,
duty_sigma_pct, f_seed_NN_ghz and duty_seed_NN_pct for each seed, f_err_max_pct (worst
|f / 4.0 GHz - 1| of the accepted runs), band_4g, vctrl_4g_v, kvco_ghz_per_v, runs (ngspice
runs of the seeds) and cpu_min; kspice prints bench_cpu_min. The bench exits non-zero when a
run fails, a measure is missing, a draw was not applied, or a seed stays outside 4.0 GHz +- 1 %.

Run while designing:  python3 benches/duty.py --corner tt   [--wire 1x] [--seeds 1,2,3]
  designing aids (never under the sign-off): --mix ring|stages|banks|d2s|d2s_in|d2s_out puts
  the draws on those instances only (the others at 0); --steps N runs N time steps a cycle.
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
SEEDS = list(range(1, 31))
STEPS = 50                     # time steps per cycle (trap)
SETTLE = 2                     # cycles after the kick before the first measured rising edge
PROBE = 5                      # cycles of the probe: the run stops there when 1 % off
CYCLES = 20                    # measured cycles
F_LOW = 0.95                   # the run is long enough for 21 rising edges down to 0.95 F_T
MAX_RUNS = 4                   # runs of one seed at most (the first at v0, then corrections)
JOBS = 2                       # ngspice processes at once (at most 2)
VLO, VHI = osc.VLO, osc.VHI    # the Vctrl window
MIX_CELLS = ("ring_stage", "bank", "d2s")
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
    figs = kspice.run(body, c, wd, name=name, cells=list(MIX_CELLS), parents=["ring"],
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


def one_seed(c, base, seed, band0, v0, k):
    """Band and Vctrl for 4.0 GHz +- 1 % at this seed, and the duty there."""
    wd = base / f"seed{seed:02d}"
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
        if vn > VHI and band < 15:
            band, vn = band + 1, v
        elif vn < VLO and band > 0:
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


def search(c, wd):
    """Band nearest 4.0 GHz by f(0.50 VDD), its 4.0 GHz point and local slope: the oscillator
    search (benches/lib/osc.py) with this bench's settings: the stepped deck measured in the
    deck (trap, 50 steps a cycle), the band by jumps of the band ratio from the band the
    estimates predict, the band over the window in 50 mV steps in one run (2 cycles a level)
    and the point and slope from their monotone cubic."""
    ratio = osc.R_EST[c['process']]
    start = int(round(math.log(F_T / osc.f_est(c['process'], 0, 'mid')) / math.log(ratio)))

    def grid_guess(fm):
        g0 = 0.75 * fm
        return lambda v: g0 * (1 + 1.5 * (v - osc.SLOPE_GRID[0]))

    r = osc.search(F_T, c['vdd'], fmid=lambda b, fm: f_mid(c, wd, b, fm),
                   grid_run=lambda b, levels, fguess, tag: osc.levels_meas(
                       c, wd, b, levels, fguess, osc.SLOPE_MEAS, tag, CPU),
                   band="ratio", band_start=start, band_ratio_=ratio, point="cubic",
                   grid=osc.SLOPE_GRID, grid_guess=grid_guess, pair="none")
    band, v0, k, fm, fg, grid = r["band"], r["v"], r["kvco"], r["fmid"], r["fg"], osc.SLOPE_GRID
    print(f"# search: f(0.50 VDD) by band {', '.join(f'{b}: {x / 1e9:.4f}' for b, x in sorted(fm.items()))}"
          f" GHz; band {band} over {grid[0]:.2f} to {grid[-1]:.2f} V: "
          f"{' '.join(f'{x / 1e9:.4f}' for x in fg)} GHz; 4.0 GHz at {v0:.4f} V, "
          f"local slope {k / 1e9:.3f} GHz/V", flush=True)
    return band, v0, k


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
    if '--seeds' in sys.argv:          # designing aid only: a few seeds
        seeds = [int(x) for x in sys.argv[sys.argv.index('--seeds') + 1].split(',')]
    print(f"# duty bench at {cname}: threshold offset sigma {SIGMA_VT * 1e3:.0f} mV per transistor "
          f"instance (delvtrand), seeds {seeds[0]}..{seeds[-1]} and the nominal run (seed 0); "
          f"trap, {STEPS} steps a cycle; duty over {CYCLES} cycles after {SETTLE}"
          + ("" if mix == 'all' else f"; draws only on {', '.join(MIX)} (designing aid)"), flush=True)
    (wd / 'search').mkdir(parents=True, exist_ok=True)
    band, v0, k = search(c, wd / 'search')
    res, errs = {}, []
    with cf.ThreadPoolExecutor(JOBS) as ex:
        futs = {ex.submit(one_seed, c, wd, s, band, v0, k): s for s in [0] + seeds}
        for fu in cf.as_completed(futs):
            s = futs[fu]
            try:
                r = fu.result()
            except BenchError as e:
                errs.append(f"seed {s}: {e}")
                print(f"# seed {s}: FAILED: {e}", flush=True)
                continue
            res[s] = r
            print(f"# seed {s:2d}: band {r['band']} vctrl {r['v']:.4f} V, {r['f'] / 1e9:.4f} GHz, "
                  f"duty {r['duty']:.3f} %, {r['runs']} run(s), {r['cpu']:.1f} CPU s"
                  + ("" if r['runs'] == 1 else "; runs: " + "; ".join(
                      f"band {b} {vv:.4f} V {ff / 1e9:.4f} GHz" for b, vv, ff, _ in r['hist'])),
                  flush=True)
    if errs:
        raise BenchError("; ".join(errs))
    ds = np.array([res[s]['duty'] for s in seeds])
    if len(seeds) > 1 and np.ptp(ds) == 0.0:
        raise BenchError("every seed gives the same duty: the offsets do not reach the circuit")
    smin = seeds[int(np.argmin(ds))]
    smax = seeds[int(np.argmax(ds))]
    figure('duty_min_pct', float(ds.min()))
    figure('duty_max_pct', float(ds.max()))
    figure('duty_seed_min', smin, "{:d}")
    figure('duty_seed_max', smax, "{:d}")
    figure('duty_nominal_pct', res[0]['duty'])
    figure('duty_mean_pct', float(ds.mean()))
    figure('duty_sigma_pct', float(ds.std(ddof=1)) if len(ds) > 1 else 0.0)
    figure('f_nominal_ghz', res[0]['f'] / 1e9)
    figure('f_err_max_pct', max(100 * abs(res[s]['f'] / F_T - 1) for s in [0] + seeds))
    figure('band_4g', band, "{:d}")
    figure('vctrl_4g_v', v0)
    figure('kvco_ghz_per_v', k / 1e9)
    figure('runs', sum(res[s]['runs'] for s in [0] + seeds), "{:d}")
    figure('draws_per_seed', res[seeds[0]]['ndraws'], "{:d}")
    for s in seeds:
        figure(f'f_seed_{s:02d}_ghz', res[s]['f'] / 1e9, "{:.5g}")
        figure(f'duty_seed_{s:02d}_pct', res[s]['duty'], "{:.5g}")
    figure('cpu_min', (sum(CPU) + sum(res[s]['cpu'] for s in res)) / 60.0)


if __name__ == '__main__':
    try:
        main()
    except BenchError as e:
        print(f"duty bench failed: {e}", file=sys.stderr)
        sys.exit(1)
