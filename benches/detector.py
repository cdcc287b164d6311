#!/usr/bin/env python3
"""Bench `detector`: block checks of the transistor detector (pfd) and range-extension
detector (red) together, with ideal reference and divided clocks (20 ps edges) at one corner.

The two decks are templates beside this script, benches/detector_main.sp and
benches/detector_seeds.sp: the script fills in the clocks' and levels' PWL points, the stop
time, the seeds' cell copies and instances and the waves to write, and runs them.

Deck "main", one transient in segments (reference period 4 ns):
  A  en = 0, ref and div toggling with div 1 ns late: up, dn, up2, dn2 must stay low (DR-4);
  B  en = 1 (raised on a falling reference edge), div on ref: the reset pulse (overlap of UP
     and DN at VDD/2), the refm-divm delay mismatch, the up/upb and dn/dnb skews, power;
  C  div lags by 250 ps more each cycle up to 1.25 periods, then back to 0: k enters +1 (up2)
     near 2 pi and leaves it on the way back (section 5);
  D  the same with div leading: k enters and leaves -1 (dn2);
  E  red_en = 0 and div lagging out to 1.25 periods: up2 and dn2 stay low.
The detector's outputs carry their real load (design review RV-11): an instance of cp_main
(code 160, ib from an ideal 5 uA source) with cp_amp on its dump node and vctrl on an ideal
0.35 V source, so up, upb, dn and dnb drive the pump's own steering switches (8-fin gates,
with their drains and sources where they are in the pump), and up2, dn2 drive cp_aux; plus the
0.15 fF wire between blocks.

Deck "seeds" (design review RV-9): the same red and pfd under mismatch, seeds 1 to 30, each
seed a copy of both cells with its own threshold offsets (delvtrand on every transistor,
Gaussian, sigma 10 mV, numpy's generator seeded with (seed, crc32 of "cell.instance"), the
pump bench's draws), all copies driven by one ideal ref and div with div on ref;
en raised on the falling reference edge after the first; the refm/divm delay mismatch of each
copy at the two reference edges after that. Its pfd outputs
carry a fixed 0.6 fF (the delays to refm and divm do not depend on them: mr and md are settled
low in lock).

Figures: reset_min_ps, reset_max_ps (least and greatest reset pulse, real load), match_ps
(worst over the 30 seeds of |refm-divm delay difference|: a gated path slower on one side, or
a mask gate drawn unlike its twin, fails it; the nominal netlist's figure is printed as
match_nominal_ps), up_skew_ps and dn_skew_ps (worst crossing skew of up against upb and of dn
against dnb at VDD/2, real load: a pass gate that is too weak or too strong for the load fails
the 2 ps check), skew_ps (the larger), en0_max_mv, red_en0_max_mv (largest output level where
they must be low), k_plus, k_minus (1 when k entered and left +1, -1 exactly once each, at a
lag within 10 % of a period of 2 pi), locked_cp2 (up2/dn2 pulses in segment B), power_uw
(red and pfd alone), failures (the checks below other than the delay match, which its own row
judges). The bench exits 1 only when a run fails or a measure is missing.
"""
import pathlib
import re
import sys
import zlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import kspice  # noqa: E402
import redlib  # noqa: E402
import mismatch  # noqa: E402  (the runner with a given netlist)
import numpy as np  # noqa: E402

T = redlib.TREF
STEP = 250e-12
PEAK = 1.25 * T
START = STEP             # the k sweeps start one step from 0 (a jump of the lag is a frequency glitch)
SIGMA_VT = 0.010         # V: threshold offset sigma per transistor instance (specification)
SEEDS = list(range(1, 31))
SKEW_MAX = 2e-12         # up/upb and dn/dnb crossing skew allowed
HERE = pathlib.Path(__file__).resolve().parent
MAIN_TEMPLATE = HERE / "detector_main.sp"     # the deck templates this script fills in
SEEDS_TEMPLATE = HERE / "detector_seeds.sp"


def ramp():
    n0, n = int(round(START / STEP)), int(round(PEAK / STEP))
    up = [i * STEP for i in range(n0, n + 1)]
    return up + up[-2::-1] + [0.0]


def schedule():
    """Per reference cycle: (lag of the divided edge, en, red_en)."""
    cyc = [(1e-9, 0, 1)] * 5                        # A
    cyc += [(0.0, 1, 1)] * 6                        # B
    cyc += [(x, 1, 1) for x in ramp()]              # C
    cyc += [(-x, 1, 1) for x in ramp()]             # D
    cyc += [(0.0, 1, 1)] * 2
    cyc += [(i * STEP, 1, 0) for i in range(1, int(round(PEAK / STEP)) + 1)]   # E (red_en = 0)
    return cyc


_DEV = re.compile(r"^(N\S*)(\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+[^$\n]*?)(\s*\$.*)?$", re.I)


def seeded_cell(text, cell, seed):
    """The subcircuit `cell` renamed CELL_sSEED, delvtrand on each transistor: Gaussian with
    SIGMA_VT from numpy's generator seeded with (seed, crc32 of "cell.instance"), the draw the
    pump bench gives the same instance."""
    sub = kspice._subckts(text)[cell]
    out = []
    for line in sub.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") or low.startswith(".ends"):
            line = re.sub(rf"\b{cell}\b", f"{cell}_s{seed}", line, count=1, flags=re.I)
        elif line[:1] in "Nn":
            m = _DEV.match(line)
            if not m:
                raise kspice.BenchError(f"cannot read the device line {line!r}")
            key = f"{cell}.{m.group(1).lower()}"
            v = float(np.random.default_rng([seed, zlib.crc32(key.encode())]).normal(0, SIGMA_VT))
            line = f"{m.group(1)}{m.group(2)} delvtrand={v:.6e}{m.group(3) or ''}"
        out.append(line)
    return "\n".join(out)


def seed_match(c, wd):
    """refm/divm delay mismatch of each seed's red and pfd: {seed: ps}."""
    V = c["vdd"]
    text = kspice.netlist_text(["red", "pfd"])
    cells = "\n".join(seeded_cell(text, cl, sd) for sd in SEEDS for cl in ("red", "pfd"))
    ref = [1e-9 + i * T for i in range(3)]
    # en rises on the falling reference edge after the first (the operating point with en = 1
    # and the clocks low leaves the flip-flops' dynamic nodes undetermined)
    en = redlib.level_pwl([(ref[0] + T / 2 + 0.1e-9, 1)], 0)
    L = []
    vec = []
    for sd in SEEDS:
        L.append(f"Xr{sd} ref div u{sd} d{sd} en red_en rm{sd} dm{sd} a{sd} b{sd} vdd 0 red_s{sd}")
        L.append(f"Xp{sd} rm{sd} dm{sd} en u{sd} ub{sd} d{sd} db{sd} vdd 0 pfd_s{sd}")
        for n in ("u", "ub", "d", "db", "a", "b"):
            L.append(f"C{n}{sd} {n}{sd} 0 {{0.6f+0.15f*cspread}}")
        for n in ("rm", "dm"):
            L.append(f"C{n}{sd} {n}{sd} 0 {{0.15f*cspread}}")
        vec += [f"v(rm{sd})", f"v(dm{sd})"]
    tstop = ref[-1] + 0.25 * T
    body = kspice.fill(SEEDS_TEMPLATE, en_pwl=en, clock_pwl=redlib.clock_pwl(ref), cells=cells,
                       seeds="\n".join(L), tstop=f"{tstop:.6e}", vectors=" ".join(vec))
    # the seeded copies come in the body; the deck holds no other cell. Its operating point
    # (30 copies, -40 C at ff) may pass through a singular-matrix warning in gmin stepping
    # before the transient operating point converges: tolerated, the edges must all exist.
    import resource
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    mismatch.run_deck(body, c, wd, "detector_seeds", "", {}, expect=["done"],
                      tolerate=r"^Warning: singular matrix")
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    f = {"_cpu_s": (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)}
    names = ["ref", "div"] + [x[2:-1] for x in vec]
    w = redlib.read_wave(wd / "seeds.txt", names)
    t = w["t"]
    rr = redlib.edges(t, w["ref"], V / 2)[1:]
    rd = redlib.edges(t, w["div"], V / 2)[1:]
    if len(rr) < 2:
        raise kspice.BenchError("seeds deck: fewer than two reference edges after en")
    out = {}
    for sd in SEEDS:
        rm = redlib.edges(t, w[f"rm{sd}"], V / 2)
        dm = redlib.edges(t, w[f"dm{sd}"], V / 2)
        rm, dm = rm[rm > rr[0] - 1e-12][:len(rr)], dm[dm > rd[0] - 1e-12][:len(rd)]
        if len(rm) < len(rr) or len(dm) < len(rd):
            raise kspice.BenchError(f"seed {sd}: refm or divm edges missing")
        out[sd] = 1e12 * abs(np.mean(dm - rd) - np.mean(rm - rr))
    return out, f["_cpu_s"]


def main():
    name, c = kspice.corner_from_args()
    wd = kspice.workdir("detector") / name
    wd.mkdir(exist_ok=True)
    V = c["vdd"]
    cyc = schedule()
    t0 = 4e-9
    ref = [t0 + i * T for i in range(len(cyc) + 1)]
    div = [t0 + i * T + lag for i, (lag, _, _) in enumerate(cyc)]
    seg = {}
    idx = 0
    for key, n in (("A", 5), ("B", 6), ("C", len(ramp())), ("D", len(ramp())), ("B2", 2),
                   ("E", int(round(PEAK / STEP)))):
        seg[key] = (ref[idx], ref[idx + n] if idx + n < len(ref) else ref[-1])
        idx += n
    # en rises on the falling reference edge before segment B; red_en falls before E
    en_changes = [(seg["B"][0] - T / 2 + 0.1e-9, 1)]
    re_changes = [(seg["E"][0] - T / 2 + 0.1e-9, 0)]
    tstop = ref[-1] + T / 2
    behav = redlib.choose_cells(["red", "pfd"])
    print(f"# detector ({name}): stand-ins {behav if behav else 'none'}; transistor red and pfd")
    vec = ["v(ref)", "v(div)", "v(refm)", "v(divm)", "v(up)", "v(upb)", "v(dn)", "v(dnb)",
           "v(up2)", "v(dn2)", "i(vddd)"]
    body = "\n" + kspice.fill(MAIN_TEMPLATE, en_pwl=redlib.level_pwl(en_changes, 0),
                              red_en_pwl=redlib.level_pwl(re_changes, 1),
                              ref_pwl=redlib.clock_pwl(ref), div_pwl=redlib.clock_pwl(div),
                              tstop=f"{tstop:.6e}", vectors=" ".join(vec))
    f = kspice.run(body, c, wd, name=f"detector_{name}", cells=["red", "pfd", "cp_main", "cp_amp", "cp_aux"], behav=behav,
                   expect=["done"])
    w = redlib.read_wave(wd / "wave.txt", [v.replace("v(", "").replace("i(", "i_").rstrip(")")
                                           for v in vec])
    t = w["t"]
    h = V / 2
    fails = []

    def win(key, a_off=0.0, b_off=0.0):
        a, b = seg[key]
        return (t >= a + a_off) & (t < b + b_off)

    # A: en = 0
    m = win("A", 0.5e-9)
    en0 = max(w[k][m].max() for k in ("up", "dn", "up2", "dn2"))
    # B: lock-like cycles (skip the first one after en)
    a, b = seg["B"][0] + T, seg["B"][1]
    pu = redlib.pulses(t, w["up"], h, a, b)
    pd = redlib.pulses(t, w["dn"], h, a - 0.1e-9, b)
    ov = redlib.overlap(pu, pd)
    if len(ov) < 4:
        raise kspice.BenchError(f"segment B: only {len(ov)} UP pulses")
    reset_min, reset_max = 1e12 * min(ov), 1e12 * max(ov)
    rm = redlib.edges(t, w["refm"], h)
    dm = redlib.edges(t, w["divm"], h)
    rr = redlib.edges(t, w["ref"], h)
    rd = redlib.edges(t, w["div"], h)
    sel = lambda e: e[(e >= a) & (e < b)]
    d_ref = sel(rm)[:4] - sel(rr)[:4]
    d_div = sel(dm)[:4] - sel(rd)[:4]
    match = 1e12 * abs(np.mean(d_div) - np.mean(d_ref))
    skew = {}
    for p, pb in (("up", "upb"), ("dn", "dnb")):
        er, ef = sel(redlib.edges(t, w[p], h, True)), sel(redlib.edges(t, w[p], h, False))
        br, bf = sel(redlib.edges(t, w[pb], h, True)), sel(redlib.edges(t, w[pb], h, False))
        n = min(len(er), len(bf), len(ef), len(br))
        s_on, s_off = er[:n] - bf[:n], ef[:n] - br[:n]     # > 0: the complement leads
        print(f"# {p}/{pb} skew at VDD/2 (real load): {p} rising - {pb} falling "
              f"{1e12 * np.mean(s_on):+.2f} ps, {p} falling - {pb} rising {1e12 * np.mean(s_off):+.2f} ps")
        skew[p] = 1e12 * max(np.max(np.abs(s_on)), np.max(np.abs(s_off)))
    mb = (t >= a) & (t < b)
    cp2_locked = len(redlib.pulses(t, w["up2"], h, a, b, 5e-12)) + \
        len(redlib.pulses(t, w["dn2"], h, a, b, 5e-12))
    ib = redlib.cumulative(t, -w["i_vddd"])
    power_uw = 1e6 * V * (np.interp(b, t, ib) - np.interp(a, t, ib)) / (b - a)

    # C, D: k transitions; lag at entry
    def k_check(key, pos, neg):
        a, b = seg[key]
        pp = redlib.pulses(t, w[pos], h, a, b + T)
        pn = redlib.pulses(t, w[neg], h, a, b + T, 5e-12)
        # the step back to 0 sets the other side for one reset of k (both cp_aux halves on
        # together, no net charge): allowed only at the end of the pulse and shorter than 50 ps
        pn = [p for p in pn if not (pp and abs(p[1] - pp[-1][1]) < 50e-12
                                    and p[1] - p[0] < 50e-12)]
        ok = len(pp) == 1 and len(pn) == 0
        lag_in = float("nan")
        if pp:
            i = int((pp[0][0] - t0) // T)
            lag_in = abs(cyc[i][0]) / T
            ok = ok and abs(lag_in - 1.0) <= 0.1 and pp[0][1] < b + T
        return (1 if ok else 0), lag_in, len(pp), len(pn)
    kp, kp_lag, kp_n, kp_x = k_check("C", "up2", "dn2")
    kn, kn_lag, kn_n, kn_x = k_check("D", "dn2", "up2")
    # E: red_en = 0
    m = win("E", 0.5e-9, T)
    re0 = max(w["up2"][m].max(), w["dn2"][m].max())
    lag_e = max(abs(x[0]) for x in cyc[-int(round(PEAK / STEP)):]) / T

    print(f"# k +1: {kp_n} up2 pulse(s) (entered at lag {kp_lag:.3f} T), {kp_x} dn2 pulse(s)")
    print(f"# k -1: {kn_n} dn2 pulse(s) (entered at lag {kn_lag:.3f} T), {kn_x} up2 pulse(s)")
    print(f"# segment E reached lag {lag_e:.2f} T with red_en = 0")
    ms, cpu_seeds = seed_match(c, wd)
    seed_w = max(ms, key=ms.get)
    match_w = ms[seed_w]
    print("# refm/divm match by seed, ps: " + ", ".join(f"{k}: {v:.3f}" for k, v in ms.items()))
    if len(set(round(v, 6) for v in ms.values())) < 2:
        fails.append("every seed gives the same match: the offsets do not reach the circuit")
    checks = [
        ("reset pulse <= 25 ps", reset_max <= 25.0),
        ("reset pulse >= 8 ps (pump turn-on)", reset_min >= 8.0),
        ("up/upb and dn/dnb skew <= 2 ps (real load)", max(skew.values()) <= SKEW_MAX * 1e12),
        ("en = 0 holds up, dn, up2, dn2 low", en0 < 0.1 * V),
        ("red_en = 0 holds up2, dn2 low", re0 < 0.1 * V),
        ("k enters and leaves +1", kp == 1),
        ("k enters and leaves -1", kn == 1),
        ("no up2/dn2 pulse in lock", cp2_locked == 0),
    ]
    for what, ok in checks:
        print(f"# {'pass' if ok else 'FAIL'}: {what}")
        if not ok:
            fails.append(what)
    # the delay match has its own row (detector_delay_match, figure match_ps), so it is printed
    # here but not counted in failures, which judges the other checks
    print(f"# {'pass' if match_w < 0.5 else 'FAIL'}: refm/divm match < 0.5 ps, worst of 30 seeds"
          " (row detector_delay_match)")
    kspice.figure("reset_min_ps", reset_min)
    kspice.figure("reset_max_ps", reset_max)
    kspice.figure("match_ps", match_w)
    kspice.figure("match_seed_worst", seed_w)
    kspice.figure("match_nominal_ps", match)
    kspice.figure("up_skew_ps", skew["up"])
    kspice.figure("dn_skew_ps", skew["dn"])
    kspice.figure("skew_ps", max(skew.values()))
    kspice.figure("en0_max_mv", 1e3 * en0)
    kspice.figure("red_en0_max_mv", 1e3 * re0)
    kspice.figure("k_plus", kp)
    kspice.figure("k_minus", kn)
    kspice.figure("locked_cp2", cp2_locked)
    kspice.figure("power_uw", power_uw)
    kspice.figure("cpu_s", f["_cpu_s"] + cpu_seeds)
    kspice.figure("failures", len(fails))
    return 0          # a failed check is a figure that its row judges; only a failed run exits 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kspice.BenchError as e:
        print(f"detector: {e}", file=sys.stderr)
        sys.exit(2)
