#!/usr/bin/env python3
"""Bench `detector`: block checks of the transistor detector (pfd) and range-extension
detector (red) together, with ideal reference and divided clocks (20 ps edges) at one corner.

One transient, in segments (reference period 4 ns):
  A  en = 0, ref and div toggling with div 1 ns late: up, dn, up2, dn2 must stay low (DR-4);
  B  en = 1 (raised on a falling reference edge), div on ref: the reset pulse (overlap of UP
     and DN at VDD/2), the refm-divm delay mismatch, the up/upb and dn/dnb skews, power;
  C  div lags by 250 ps more each cycle up to 1.25 periods, then back to 0: k enters +1
     (up2) near 2 pi and leaves it on the way back (section 5);
  D  the same with div leading: k enters and leaves -1 (dn2);
  E  red_en = 0 and div lagging out to 1.25 periods: up2 and dn2 stay low.
The detector's outputs carry the pump's switch gates (cp_main: one 4-fin slvt gate on each of
up, upb, dn, dnb, modelled as 0.3 fF) plus the 0.15 fF wire between blocks.

Figures: reset_ps (least and greatest reset pulse, printed reset_min_ps/reset_max_ps),
match_ps (|refm-divm delay difference|), skew_ps (worst up/upb, dn/dnb crossing skew),
en0_max_mv, red_en0_max_mv (largest output level where they must be low), k_plus, k_minus
(1 when k entered and left +1, -1 exactly once each, at a lag within 10 % of a period of
2 pi), locked_cp2 (up2/dn2 pulses in segment B), power_uw, failures.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import kspice  # noqa: E402
import redlib  # noqa: E402
import numpy as np  # noqa: E402

T = redlib.TREF
STEP = 250e-12
PEAK = 1.25 * T
# pump switch gate load (cp_main's 4-fin slvt steering device) per detector output
CPUMP = 0.3e-15


def schedule():
    """Per reference cycle: (lag of the divided edge, en, red_en)."""
    cyc = [(1e-9, 0, 1)] * 5                        # A
    cyc += [(0.0, 1, 1)] * 6                        # B
    n = int(round(PEAK / STEP))
    ramp = [i * STEP for i in range(1, n + 1)] + [i * STEP for i in range(n - 1, -1, -1)]
    cyc += [(x, 1, 1) for x in ramp]                # C
    cyc += [(-x, 1, 1) for x in ramp]               # D
    cyc += [(0.0, 1, 1)] * 2
    cyc += [(i * STEP, 1, 0) for i in range(1, n + 1)]   # E (red_en = 0)
    return cyc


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
    for key, n in (("A", 5), ("B", 6), ("C", 2 * int(round(PEAK / STEP))),
                   ("D", 2 * int(round(PEAK / STEP))), ("B2", 2), ("E", int(round(PEAK / STEP)))):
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
    body = f"""
Vddd vdd 0 {{vdd}}
Ven en 0 PWL({redlib.level_pwl(en_changes, 0)})
Vre red_en 0 PWL({redlib.level_pwl(re_changes, 1)})
Vref ref 0 PWL({redlib.clock_pwl(ref)})
Vdiv div 0 PWL({redlib.clock_pwl(div)})
Xred ref div up dn en red_en refm divm up2 dn2 vdd 0 red
Xpfd refm divm en up upb dn dnb vdd 0 pfd
* pump switch gates (cp_main) and wire between blocks
Cup up 0 {{{CPUMP}+0.15f*cspread}}
Cupb upb 0 {{{CPUMP}+0.15f*cspread}}
Cdn dn 0 {{{CPUMP}+0.15f*cspread}}
Cdnb dnb 0 {{{CPUMP}+0.15f*cspread}}
Crefm refm 0 {{0.15f*cspread}}
Cdivm divm 0 {{0.15f*cspread}}
Cup2 up2 0 {{0.3f+0.15f*cspread}}
Cdn2 dn2 0 {{0.3f+0.15f*cspread}}
{redlib.TRAN_OPTIONS}
.control
tran 5p {tstop:.6e} 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt {' '.join(vec)}
echo "@@ done 1"
quit
.endc
"""
    f = kspice.run(body, c, wd, name=f"detector_{name}", cells=["red", "pfd"], behav=behav,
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
    skews = []
    for p, pb in (("up", "upb"), ("dn", "dnb")):
        er, ef = sel(redlib.edges(t, w[p], h, True)), sel(redlib.edges(t, w[p], h, False))
        br, bf = sel(redlib.edges(t, w[pb], h, True)), sel(redlib.edges(t, w[pb], h, False))
        n = min(len(er), len(bf), len(ef), len(br))
        skews += list(np.abs(er[:n] - bf[:n])) + list(np.abs(ef[:n] - br[:n]))
    skew = 1e12 * max(skews)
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
    checks = [
        ("reset pulse <= 25 ps", reset_max <= 25.0),
        ("reset pulse >= 8 ps (pump turn-on)", reset_min >= 8.0),
        ("refm/divm match < 0.5 ps", match < 0.5),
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
    kspice.figure("reset_min_ps", reset_min)
    kspice.figure("reset_max_ps", reset_max)
    kspice.figure("match_ps", match)
    kspice.figure("skew_ps", skew)
    kspice.figure("en0_max_mv", 1e3 * en0)
    kspice.figure("red_en0_max_mv", 1e3 * re0)
    kspice.figure("k_plus", kp)
    kspice.figure("k_minus", kn)
    kspice.figure("locked_cp2", cp2_locked)
    kspice.figure("power_uw", power_uw)
    kspice.figure("cpu_s", f["_cpu_s"])
    kspice.figure("failures", len(fails))
    return 1 if fails else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kspice.BenchError as e:
        print(f"detector: {e}", file=sys.stderr)
        sys.exit(2)
