#!/usr/bin/env python3
"""vco bench: the transistor ring (four ring_stage cells, eight banks) with the
d2s buffer on p3/n3, 20 fF clock-tree load plus 1 fF for the prescaler input,
Vctrl from an ideal source.

For each of the 16 bands one transient steps Vctrl through 0.50 VDD (start-up),
0.20 V and 0.50 V; the frequency is measured on the d2s output over several
cycles once each step has settled.  From the table it prints the range, the
band overlap (specification, section 3, row band_overlap), the band steps, the
in-band reach about f(0.50 VDD) and the band chosen for 4.0 GHz.  That band (design review
RV-1) is stepped in one run over the window in 50 mV steps; its 4.0 GHz point comes from the
monotone cubic through those points (the curve is S-shaped: never one slope) and is checked
in a run of its own (frequency, duty, ring and buffer power; a second run one local-slope step
away when the first misses 4.0 GHz by more than 0.5 %); a pair 15 mV either side of it gives
the local slope there (kvco_lock_ghz_per_v, the one definition of Kvco, as the loop bench; a
ring whose gain at the lock point differs from the one the filter was sized for moves it),
and kvco_ratio is the largest over the least 50 mV chord slope over the window (an oscillator
whose gain collapses near a window end, which a loop designed from the lock-point slope would
not see, shows as a large ratio).  Each band's run has its own maximum time step (1/50 of its
period at 0.50 V) and starts from the operating point with a small kick.  Last, the temperature hold: at the corner's process and
supply, the bands chosen by the nearest-f(Vmid) rule for 4.0 and 2.5 GHz at
-40 C must still reach their targets inside 0.20 to 0.50 V at 125 C, and the
bands chosen at 125 C must reach them at -40 C.

Decks: the templates benches/vco_table.sp (the band table, and the tables of the temperature
hold), benches/vco_4g.sp (the 4.0 GHz check) and the oscillator search's benches/lib/osc_levels.sp
(Vctrl stepped through a list of levels: the window in 50 mV steps and the pair; the duty and
jitter benches' searches run it too).
The script fills in the numbers it found (band bits, times, steps, levels) and the blocks that
vary in length (each band's run of the table, the levels' PWL points and measures) and runs
them through kspice.

Run while designing:  python3 benches/vco.py --corner tt
Under the sign-off command it prints `name = number` figures and exits non-zero
when any simulation or measure fails.
"""
import csv
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / 'lib'))
import kspice  # noqa: E402
import osc  # noqa: E402  (the oscillator search: estimates, stepped deck, monotone cubic)
from kspice import BenchError, figure  # noqa: E402

VLO, VHI = 0.20, 0.50          # Vctrl window (specification, "Conditions")
F_4G, F_25G = 4.0e9, 2.5e9     # targets of the temperature hold
T_COLD, T_HOT = -40.0, 125.0
STEPS = 50                     # time steps per oscillator cycle (trap)
N_START, N_SETTLE, N_MEAS = 3, 1, 2   # cycles: start-up, settle after a step, measured (the
                                      # period from VDD/2 crossings of one polarity, interpolated
                                      # between steps of 1/50 cycle: 2 cycles give it to 1e-4)
SLACK = 0.5                           # the first crossing after the settling falls within half
                                      # a cycle (rising or falling, whichever comes first)
MARGIN = 1.1                          # segment length over the cycles it needs, at the low
                                      # estimate below (the estimates run 3 to 35 % low)
PAIR_MEAS = 4                         # cycles measured at each level of the pair run
SLOPE_MEAS = 2                        # cycles measured at each level of the 50 mV grid
MID_MEAS = 3                          # cycles measured at 0.50 VDD right after the start: the
                                      # ring still drifts there (band 1 reads 0.33 % lower over
                                      # 2 cycles than over 3 at tt), so its first level keeps 3
CHECK_START = 3                       # cycles before the 4.0 GHz check run's 20 measured
PAIR_DV = 0.015                       # the local slope: a pair 15 mV either side (as the loop bench)
SLOPE_GRID = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]   # the window in 50 mV steps

# Expected f(0.50 VDD) of a band (the oscillator search's estimates, osc.f_est): used only to
# size the time step and the segment lengths (a segment holds its cycles with 30 % to spare; a
# measure that finds too few cycles fails the run).
f_est = osc.f_est


HERE = pathlib.Path(__file__).resolve().parent
TABLE_SP = HERE / 'vco_table.sp'     # the band-table deck (table_body)
CHECK_SP = HERE / 'vco_4g.sp'        # the 4.0 GHz check deck (check_body)


def table_body(c, runs, temp=None):
    """runs: list of (tag, band, temp_factor, full) for the stepped table.  Returns the deck
    body: benches/vco_table.sp with every band's run written into its `runs` block."""
    vmid = 0.5 * c['vdd']
    vh = 0.5 * c['vdd']
    L = []
    # `reset` restores the deck's .temp, so the temperature is set after each one
    settemp = f"option temp={temp}\n" if temp is not None else ""
    for tag, band, tf, full in runs:
        bits = [(band >> i) & 1 for i in (3, 2, 1, 0)]
        fm, fl, fh = (f_est(c['process'], band, k, tf) for k in ('mid', VLO, VHI))
        # segment ends: start-up at Vmid, then 0.20 V, then 0.50 V (a run that only
        # chooses a band stops after Vmid)
        t1 = MARGIN * (N_START + MID_MEAS + SLACK) / fm
        t2 = t1 + MARGIN * (N_SETTLE + N_MEAS + SLACK) / fl
        t3 = t2 + MARGIN * (N_SETTLE + N_MEAS + SLACK) / fh
        # maximum step: 1/50 of the band's shortest period (at 0.50 V)
        tstep = 1.0 / (STEPS * (fh if full else fm))
        tend = t3 if full else t1
        L.append(f"alterparam k3={bits[0]}\nalterparam k2={bits[1]}\n"
                 f"alterparam k1={bits[2]}\nalterparam k0={bits[3]}\n"
                 f"alterparam ta={t1:.4e}\nalterparam tb={t2:.4e}\nalterparam tc={t3:.4e}\n"
                 f"alterparam va={vmid:.4f}\nalterparam vb={VLO}\nalterparam vc={VHI}\n"
                 "reset\n" + settemp +
                 f"tran {tstep:.4e} {tend:.4e} 0 {tstep:.4e}\n")
        segs = ((0.0, N_START, 'mid'), (t1, N_SETTLE, 'lo'), (t2, N_SETTLE, 'hi'))
        for seg, (t0, nset, key) in enumerate(segs if full else segs[:1]):
            ff = (fm, fl, fh)[seg]
            td = t0 + 10e-12 + nset / ff
            n = f"{tag}_{key}"
            nm = MID_MEAS if key == 'mid' else N_MEAS
            L.append(f"meas tran ta_{n} when v(out)={vh:.4f} cross=1 td={td:.4e}\n"
                     f"meas tran tb_{n} when v(out)={vh:.4f} cross={1 + 2 * nm} td={td:.4e}\n"
                     f"let f_{n} = {nm}/(tb_{n}-ta_{n})\n"
                     f"echo \"@@ f_{n} $&f_{n}\"\n")
    return kspice.fill(TABLE_SP, runs="".join(L).rstrip("\n"))


def check_body(c, band, vct, fexp):
    """The 4.0 GHz point: `band` at Vctrl `vct` expected at `fexp`, 20 measured cycles after
    CHECK_START (frequency, duty, ring and buffer power).  Returns the deck body
    (benches/vco_4g.sp filled in)."""
    vdd = c['vdd']
    bits = [(band >> i) & 1 for i in (3, 2, 1, 0)]
    t1 = (CHECK_START + 26) / fexp
    tstep = 1.0 / (STEPS * fexp)
    td = CHECK_START / fexp
    return kspice.fill(CHECK_SP, k3=f"{bits[0]}", k2=f"{bits[1]}", k1=f"{bits[2]}",
                       k0=f"{bits[3]}", ta=f"{2 * t1:.4e}", tb=f"{3 * t1:.4e}",
                       tc=f"{4 * t1:.4e}", vctrl=f"{vct:.5f}", tstep=f"{tstep:.4e}",
                       tstop=f"{t1:.4e}", vh=f"{0.5 * vdd:.4f}", td=f"{td:.4e}",
                       vdd=f"{vdd}")


def levels_body(c, band, levels, fguess, meas=PAIR_MEAS):
    """The oscillator search's stepped-Vctrl deck (osc.levels_body, benches/lib/osc_levels.sp)
    with this bench's run lengths: trap at STEPS steps a cycle of the fastest level, each level
    N_START (first) or N_SETTLE cycles, `meas` measured cycles and SLACK, times MARGIN, at its
    guessed frequency fguess(v)."""
    return osc.levels_body(c, band, levels, fguess, meas, steps=STEPS, margin=MARGIN,
                           start=N_START, settle=N_SETTLE, slack=SLACK)


def run_table(c, wd, name, bands, temp=None, temp_factor=1.0, full=True):
    """f(0.20 V), f(0.50 VDD), f(0.50 V) of each band; with full=False only f(0.50 VDD)
    (the other two are nan)."""
    runs = [(f"b{b}", b, temp_factor, full) for b in bands]
    keys = ('lo', 'mid', 'hi') if full else ('mid',)
    expect = [f"f_b{b}_{k}" for b in bands for k in keys]
    figs = kspice.run(table_body(c, runs, temp=temp), c, wd, name=name, expect=expect)
    nan = float('nan')
    tab = {b: (figs.get(f"f_b{b}_lo", nan) if full else nan, figs[f"f_b{b}_mid"],
               figs.get(f"f_b{b}_hi", nan) if full else nan) for b in bands}
    return tab, figs['_cpu_s']


def nearest_band(tab, ft):
    return min(tab, key=lambda b: abs(tab[b][1] - ft))


def quad(v, f):
    """Lagrange quadratic through three points: returns (f(x), f'(x)) functions."""
    (x0, x1, x2), (y0, y1, y2) = v, f

    def val(x):
        return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))

    def der(x):
        return (y0 * (2 * x - x1 - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (2 * x - x0 - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (2 * x - x0 - x1) / ((x2 - x0) * (x2 - x1)))
    return val, der


def solve_vctrl(vmid, fr, ft):
    """Vctrl giving ft in a band measured as fr = (f02, fmid, f05)."""
    if not (fr[0] <= ft <= fr[2]):
        raise BenchError(f"{ft / 1e9:.3f} GHz lies outside the band ({fr[0] / 1e9:.3f} to {fr[2] / 1e9:.3f} GHz)")
    val, der = quad((VLO, vmid, VHI), fr)
    lo, hi = VLO, VHI
    for _ in range(60):                      # bisection: the band is monotonic in Vctrl
        m = 0.5 * (lo + hi)
        if val(m) < ft:
            lo = m
        else:
            hi = m
    v = 0.5 * (lo + hi)
    return v, der(v)


def choose_at(c, wd, name, temp, ft, known, guess_factor):
    """Band nearest ft by f(Vmid) at `temp`, measuring only the bands needed.
    `known` holds the bands already measured at that temperature (updated)."""
    for it in range(4):
        if known:
            # scale the corner's table by the measured temperature factor
            k = sum(known[b][1] / REF_TAB[b][1] for b in known) / len(known)
        else:
            k = guess_factor
        pred = {b: (known[b][1] if b in known else k * REF_TAB[b][1]) for b in REF_TAB}
        below = [b for b in pred if pred[b] <= ft]
        above = [b for b in pred if pred[b] > ft]
        need = set()
        if below:
            need.add(max(below))
        if above:
            need.add(min(above))
        todo = sorted(b for b in need if b not in known)
        if not todo:
            cand = {b: known[b] for b in need}
            return nearest_band(cand, ft)
        tab, cpu = run_table(c, wd, f"{name}_{it}", todo, temp=temp, temp_factor=k,
                             full=False)
        CPU.append(cpu)
        known.update(tab)
    raise BenchError(f"no band decided for {ft / 1e9} GHz at {temp} C")


def hold_margin(fr, ft):
    """Least distance of ft inside [f(0.20 V), f(0.50 V)], in % of ft (> 0 = held)."""
    return 100.0 * min(fr[2] - ft, ft - fr[0]) / ft


CPU = []
REF_TAB = {}


def main():
    cname, c = kspice.corner_from_args()
    # one run folder per corner while designing (signoff gives its own)
    wd = kspice.workdir('vco' if os.environ.get('SIGNOFF_DIR') else f'vco/{cname}')
    vmid = 0.5 * c['vdd']
    bands = list(range(16))
    if '--bands' in sys.argv:          # designing aid: a few bands, no hold
        bands = [int(x) for x in sys.argv[sys.argv.index('--bands') + 1].split(',')]

    # 1. the band table at the corner
    tab, cpu = run_table(c, wd, 'vco_table', bands)
    CPU.append(cpu)
    REF_TAB.update(tab)
    with open(wd / 'vco_table.csv', 'w', newline='') as fh:
        w = csv.writer(fh)
        w.writerow(['corner', cname, 'vdd', c['vdd'], 'temp', c['temp']])
        w.writerow(['band', 'f_0.20V_ghz', f'f_{vmid:.4f}V_ghz', 'f_0.50V_ghz'])
        for b in bands:
            w.writerow([b] + [f"{x / 1e9:.5f}" for x in tab[b]])

    if '--bands' in sys.argv:
        for b in bands:
            print(b, ' '.join(f"{x / 1e9:.4f}" for x in tab[b]), f"up {tab[b][2] / tab[b][1]:.3f} dn {tab[b][0] / tab[b][1]:.3f}")
        print('cpu', CPU)
        return

    f_low = min(tab[b][0] for b in bands)
    f_high = max(tab[b][2] for b in bands)
    order = sorted(bands, key=lambda b: tab[b][1])
    overlap = min(100.0 * (tab[lo][2] - tab[up][0])
                  / max(tab[lo][2] - tab[lo][0], tab[up][2] - tab[up][0])
                  for lo, up in zip(order, order[1:]))
    steps = [100.0 * (tab[b + 1][1] / tab[b][1] - 1.0) for b in bands[:-1]]
    monotonic = 1.0 if all(s > 0 for s in steps) and all(
        tab[b][0] < tab[b][1] < tab[b][2] for b in bands) else 0.0
    reach_up = min(100.0 * (tab[b][2] / tab[b][1] - 1.0) for b in bands)
    reach_dn = min(100.0 * (1.0 - tab[b][0] / tab[b][1]) for b in bands)
    b4 = nearest_band(tab, F_4G)

    # 2. design review RV-1: the 4.0 GHz band over the window in 50 mV steps (one stepped run);
    # its 4.0 GHz point from the monotone cubic through those points (never one slope: the
    # curve is S-shaped), checked in a run of its own (frequency, duty, power), then the local
    # slope there from a pair 15 mV either side (a second stepped run)
    if not tab[b4][0] <= F_4G <= tab[b4][2]:
        raise BenchError(f"4.0 GHz lies outside band {b4}")
    val, _ = quad((VLO, vmid, VHI), tab[b4])
    sl = kspice.run(levels_body(c, b4, SLOPE_GRID, lambda v: 0.9 * val(v), SLOPE_MEAS), c, wd,
                    name='vco_slope', expect=[f"lf{i}" for i in range(len(SLOPE_GRID))])
    CPU.append(sl['_cpu_s'])
    fg = [sl[f"lf{i}"] for i in range(len(SLOPE_GRID))]
    slopes = [(b - a) / (SLOPE_GRID[1] - SLOPE_GRID[0]) for a, b in zip(fg, fg[1:])]
    if min(slopes) <= 0:
        raise BenchError(f"band {b4}: the tuning curve is not monotonic: {fg}")
    v4, k4 = osc.cubic_point(SLOPE_GRID, fg, F_4G, b4)
    figs = kspice.run(check_body(c, b4, v4, F_4G), c, wd, name='vco_4g',
                      expect=['ck_f', 'ck_duty', 'ck_pr', 'ck_pd'])
    CPU.append(figs['_cpu_s'])
    if abs(figs['ck_f'] / F_4G - 1.0) > 0.005:
        # the curve missed by more than 0.5 %: one step along its local slope
        v4 += (F_4G - figs['ck_f']) / k4
        figs = kspice.run(check_body(c, b4, v4, F_4G), c, wd, name='vco_4g_2',
                          expect=['ck_f', 'ck_duty', 'ck_pr', 'ck_pd'])
        CPU.append(figs['_cpu_s'])
    pr = kspice.run(levels_body(c, b4, [v4 - PAIR_DV, v4 + PAIR_DV], lambda v: 0.9 * val(v)),
                    c, wd, name='vco_pair', expect=["lf0", "lf1"])
    CPU.append(pr['_cpu_s'])
    k_lock = (pr["lf1"] - pr["lf0"]) / (2 * PAIR_DV)
    print("# band %d over the window: %s GHz; slopes %s GHz/V; 4.0 GHz point %.4f V "
          "(slope and pair runs %.1f CPU s)" % (
              b4, ' '.join(f"{x / 1e9:.4f}" for x in fg), ' '.join(f"{x / 1e9:.2f}" for x in slopes),
              v4, sl['_cpu_s'] + pr['_cpu_s']), flush=True)

    # 3. temperature hold at the corner's process and supply
    temps = {T_COLD: {}, T_HOT: {}}
    for t in temps:
        if abs(c['temp'] - t) < 0.5:
            temps[t].update(tab)
    chosen = {}
    for t, other in ((T_COLD, T_HOT), (T_HOT, T_COLD)):
        for ft in (F_4G, F_25G):
            guess = 1.0 + 0.12 * (c['temp'] - t) / 165.0    # cold runs faster
            chosen[(t, ft)] = choose_at(c, wd, f"vco_t{int(t)}_{int(ft / 1e8)}", t, ft,
                                        temps[t], guess)
    margins = []
    for (t, ft), b in sorted(chosen.items()):
        other = T_HOT if t == T_COLD else T_COLD
        if b not in temps[other] or not math.isfinite(temps[other][b][0]):
            guess = 1.0 + 0.12 * (c['temp'] - other) / 165.0
            tb_, cpu = run_table(c, wd, f"vco_hold_t{int(other)}_b{b}", [b], temp=other,
                                 temp_factor=guess)
            CPU.append(cpu)
            temps[other].update(tb_)
        m = hold_margin(temps[other][b], ft)
        margins.append(m)
        print(f"# hold: band {b} chosen at {t:.0f} C for {ft / 1e9:.1f} GHz, at {other:.0f} C "
              f"spans {temps[other][b][0] / 1e9:.3f} to {temps[other][b][2] / 1e9:.3f} GHz: "
              f"margin {m:.2f} %", flush=True)

    # figures
    figure('f_low_ghz', f_low / 1e9)
    figure('f_high_ghz', f_high / 1e9)
    figure('overlap_min_pct', overlap)
    figure('step_max_pct', max(steps))
    figure('step_min_pct', min(steps))
    figure('monotonic', monotonic)
    figure('reach_up_min_pct', reach_up)
    figure('reach_dn_min_pct', reach_dn)
    figure('band_4g', b4)
    figure('vctrl_4g_v', v4)
    figure('kvco_lock_ghz_per_v', k_lock / 1e9)
    figure('kvco_ratio', max(slopes) / min(slopes))
    figure('f_4g_check_ghz', figs['ck_f'] / 1e9)
    figure('duty_4g_pct', figs['ck_duty'])
    figure('ring_power_mw', figs['ck_pr'] * 1e3)
    figure('d2s_power_mw', figs['ck_pd'] * 1e3)
    figure('temp_hold_min_pct', min(margins))
    # slowdown of the band chosen at -40 C for 4.0 GHz, at fixed Vctrl (0.50 VDD)
    bs = chosen[(T_COLD, F_4G)]
    figure('temp_slowdown_pct', 100.0 * (1.0 - temps[T_HOT][bs][1] / temps[T_COLD][bs][1]))
    for b in bands:
        for k, x in zip(('lo', 'mid', 'hi'), tab[b]):
            figure(f'f_band_{b}_{k}_ghz', x / 1e9)
    figure('cpu_min', sum(CPU) / 60.0)
    with open(wd / 'vco_temp.csv', 'w', newline='') as fh:
        w = csv.writer(fh)
        w.writerow(['temp_c', 'band', 'f_0.20V_ghz', 'f_mid_ghz', 'f_0.50V_ghz'])
        for t in temps:
            for b, fr in sorted(temps[t].items()):
                w.writerow([t, b] + [f"{x / 1e9:.5f}" for x in fr])


if __name__ == '__main__':
    try:
        main()
    except BenchError as e:
        print(f"vco bench failed: {e}", file=sys.stderr)
        sys.exit(1)
