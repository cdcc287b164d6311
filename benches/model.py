#!/usr/bin/env python3
"""Bench `model`: the real-number models of every block around the real logic, at one corner
(specification rows settle, bandwidth_min, bandwidth_max, phase_margin, trim_accuracy,
model_checks; architecture sections 3, 4, 5, 7, 8; design review DR-1, DR-2, DR-4, DR-5, RV-1,
RV-6, RV-8).

1. Block measurements at this corner through $SIGNOFF_HEADER / $SIGNOFF_NETLIST (kspice; the
   functions are in benches/lib/modelrun.py, their decks are the templates benches/model_osc.sp,
   model_pump.sp and model_reset.sp and the preset bench's own deck): the preset's taps 1, 8,
   14, its trim step and settling (with the bias cell, whose ib0 is read too); the pumps' up and
   down currents for codes 64, 112, 160, 208, 255 at 0.22, 0.34, 0.46 V, and cp_aux's, fed by
   the bias cell; the detector's reset pulse with the pumps' switches as load; the oscillator
   (ring + bank + d2s + 21 fF, gear at 5 ps as the transistor loop, RV-8) for every band at the
   three tap voltages, then for each band the loop can lock in (for each N = 10..16, the band
   the sequencer's search chooses from the frequencies at tap 8, the nearest to N x 250 MHz, and
   the runner-up where the two lie within 2 % alike; at N = 16 also at each skewed run's own tap
   8) at 0.20 to 0.50 V in 50 mV steps, a step within 10 mV of a tap left out (nine or ten
   points with the taps); the preset again with R and C skewed (DR-1, below); the filter's R,
   C1, C2 from spice/lpf.sp with the corner's spreads. They go to the run's parameter folder
   (params/), read by model/*.sv. A band the search chooses without a full table fails the run's
   assertions (failures).
2. Model runs (Icarus, model/*.sv with rtl/*.sv as synthesised, bench model/tb/kv_model_tb.sv):
   start-ups at N = 10..14; N = 15 locked after its start-up, then N written to 16; N = 16
   locked, then the 3 pi reference step (1.5 cycles over three periods, red_en = 1, manual = 0:
   second review, case 2); a reference of 600 MHz (N = 16: 9.6 GHz, above every band); and
   the trim at N = 16 with R +20 % and C -20 % and the reverse (DR-1), where the filter, the
   preset's step (measured again with those spreads) and the pump currents (scaled by the bias
   cell's ib0 measured with those spreads) follow and the oscillator keeps this corner's table.
3. Figures, from the runs by the specification's definitions:
   settle_us      last time after N is written (15 -> 16) that the output frequency, averaged
                  over each reference period, lies outside 4.0 GHz +- 0.1 %
   bw_min_mhz, bw_max_mhz, pm_min_deg   crossover and margin of
                  L(s) = Icp Kvco Z(s) e^(-s Tref/2) / (N s) at each N: Icp the mean of the up
                  and down currents at the code the sequencer chose and the lock point's vctrl,
                  Kvco the local slope of the model's tuning curve at its lock point (RV-1),
                  Z the filter with this corner's R, C1, C2
   trim_error_pct worst over N of |K / K_target - 1|, K = Icp Kvco / N, K_target = wc / |Z(j wc)|
                  at wc = 2 pi 5 MHz
   trim_error_rhi_cl_pct, trim_error_rlo_ch_pct   the same at N = 16 with R +20 %, C -20 % and
                  R -20 %, C +20 % (DR-1's test)
   slips_3pi_red_off   cycle slips of the same 3 pi step with red_en = 0 (DR-5: the fallback
                  slips; a range extension that does nothing would make the step with red_en = 1
                  slip too, a failure)
   failures       failed assertions: band in range (the chosen band's measured range holds N
                  fref), monotonic binary search (each step moves away from the side its count
                  rules out), N + 1 and N - 1 inside the chosen band (DR-2, where they are
                  10..16), lock reached and held through 8 windows, second pump idle while
                  locked, no pump current outside CLOSE, LOCK_WAIT and LOCKED (DR-4), lock
                  regained after the N step, the 3 pi step (no cycle slip, no entry into PRESET,
                  lock regained), the unreachable reference (NO_BAND, lock never asserted)
Broken circuits each figure catches: a trim that holds K R instead of K (DR-1) moves
trim_error_pct and the skewed runs by 4 to 6 %; a filter sized from the wrong Kvco moves bw and
pm; a bank with a 20 % step leaves N + 1 outside the band (failures); a lock detector that
never fires, a sequencer that leaves en low or lets the pumps run in BAND, a range extension
that slips or re-enters PRESET, a no-band test that accepts an unreachable target: failures.

Run while designing:  python3 benches/model.py --corner tt
"""
import cmath
import concurrent.futures as cf
import math
import os
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import kspice  # noqa: E402
import modelrun as mr  # noqa: E402
from kspice import BenchError, figure  # noqa: E402

FREF = 250e6
NS, SKEWS = mr.NS, mr.SKEWS   # the model's block measurements (modelrun.measure_blocks)
FC = 5e6
HOLD = 8                       # windows held after LOCKED
FAILS = []


def fail(what):
    FAILS.append(what)
    print(f"# FAIL: {what}", flush=True)


# ------------------------------------------------------------------ loop equations
def icp_at(p, code, v):
    """Mean of the up and down currents at (code, v), as kv_cp_main interpolates them."""
    codes = sorted({k[0] for k in p["pump"]})
    vcs = sorted({k[1] for k in p["pump"]})

    def side(s):
        def at_code(cd):
            tab = [p["pump"][(cd, x)][s] for x in vcs]
            if v <= vcs[0]:
                return tab[0]
            if v >= vcs[-1]:
                return tab[-1]
            j = max(i for i in range(len(vcs) - 1) if vcs[i] <= v)
            u = (v - vcs[j]) / (vcs[j + 1] - vcs[j])
            return (1 - u) * tab[j] + u * tab[j + 1]
        a = [cd for cd in codes if cd <= code]
        if not a:
            return at_code(codes[0]) * code / codes[0]
        a = a[-1]
        if a == codes[-1]:
            return at_code(a) * code / a
        b = codes[codes.index(a) + 1]
        return at_code(a) + (at_code(b) - at_code(a)) * (code - a) / (b - a)
    return 0.5 * (side(0) + side(1))


def zf(s, R, C1, C2):
    ct = C1 + C2
    tau = R * C1 * C2 / ct
    return (1 + s * R * C1) / (s * ct * (1 + s * tau))


def loop_gain(K, N_unused, w, R, C1, C2):
    s = 1j * w
    return K * zf(s, R, C1, C2) * cmath.exp(-s / FREF / 2) / s


def crossover(K, R, C1, C2):
    """(fc, pm_deg) of L(s) = K Z(s) e^(-s Tref/2) / s, K = Icp Kvco / N."""
    lo, hi = 2 * math.pi * 1e4, 2 * math.pi * 1e9
    for _ in range(200):
        m = math.sqrt(lo * hi)
        if abs(loop_gain(K, 0, m, R, C1, C2)) > 1:
            lo = m
        else:
            hi = m
    w = math.sqrt(lo * hi)
    pm = 180.0 + math.degrees(cmath.phase(loop_gain(K, 0, w, R, C1, C2)))
    return w / (2 * math.pi), pm


def k_target(R, C1, C2):
    wc = 2 * math.pi * FC
    return wc / abs(zf(1j * wc, R, C1, C2))


# ------------------------------------------------------------------ model runs
def run_model(sim, wd, tag, pdir, args):
    run = wd / tag
    run.mkdir(exist_ok=True)
    mr.run_vvp(run, sim, [f"+pdir={pdir}/", "+log=model.log"] + args)
    ev, end = mr.read_log(run / "model.log")
    if len(end) > 4 and end[4] == "timeout":
        fail(f"{tag}: run timed out in state {end[1]}")
    return ev, end


def state_at(ev, t):
    st = 0
    for tt, s in ev["s"]:
        if tt <= t:
            st = int(s)
    return st


def value_at(rows, t, default=0):
    v = default
    for r in rows:
        if r[0] <= t:
            v = r[1]
    return v


def check_startup(p, ev, n, tag, fref=FREF):
    """Assertions on a start-up; returns (band, code, t_locked) or None."""
    ft = n * fref
    # the binary search at tap 8: bands set while state = BAND and pre_sel = 8, before the taps
    t_band = [t for t, s in ev["s"] if int(s) == 2]
    t_trim = [t for t, s in ev["s"] if int(s) in (3, 7)]
    if not t_band or not t_trim:
        fail(f"{tag}: the sequencer never finished the band search")
        return None
    t0, t1 = t_band[0], t_trim[0]
    visited = [int(b) for t, b in ev["b"] if t0 <= t <= t1]
    sar = visited[:4] if visited and visited[0] == 8 else []
    if len(sar) < 4:
        # the first SAR band may equal the band already set (8): it logs no change
        sar = ([8] + visited)[:4]
    lo_b, hi_b = -1, 16
    tap8 = p["taps"][1]
    for b in sar:
        if not lo_b < b < hi_b:
            fail(f"{tag}: binary search visits band {b} outside ({lo_b}, {hi_b})")
        f8 = mr.pchip_eval(*_xym(p, b), tap8)[0]
        if f8 * 256 / ft <= 256:
            lo_b = b
        else:
            hi_b = b
    final = [int(s) for t, s in ev["s"]]
    if 7 in final:
        return ("no_band",)
    band = int(value_at(ev["b"], t1 + 1))
    lv, fs = p["osc"][band]
    if len(lv) < 7:
        fail(f"{tag}: chosen band {band} has no full table (range not measured)")
        return None
    f20 = mr.pchip_eval(*_xym(p, band), 0.20)[0]
    f50 = mr.pchip_eval(*_xym(p, band), 0.50)[0]
    if not f20 <= ft <= f50:
        fail(f"{tag}: band {band} ({f20 / 1e9:.3f} to {f50 / 1e9:.3f} GHz) does not hold "
             f"{ft / 1e9:.3f} GHz")
    for m in (n - 1, n + 1):
        if 10 <= m <= 16 and not f20 <= m * fref <= f50:
            fail(f"{tag}: N = {m} ({m * fref / 1e9:.2f} GHz) lies outside band {band} "
                 f"({f20 / 1e9:.3f} to {f50 / 1e9:.3f} GHz) (DR-2)")
    t_lock = [t for t, s in ev["s"] if int(s) == 6]
    if not t_lock:
        fail(f"{tag}: never LOCKED")
        return None
    tl = t_lock[0]
    code = int(value_at(ev["t"], tl))
    return band, code, tl


_XYM = {}


def _xym(p, b):
    key = (id(p), b)
    if key not in _XYM:
        x, y = p["osc"][b]
        _XYM[key] = (x, y, mr.pchip_slopes(x, y))
    return _XYM[key]


def check_held(ev, tag, t_from, t_to):
    """Lock held and the second pump idle from t_from to t_to."""
    for t, l in ev["l"]:
        if t_from < t < t_to and int(l) == 0:
            fail(f"{tag}: lock dropped at {t * 1e-6:.3f} us while held")
            break
    for t, u2, d2 in ev["k"]:
        if t_from < t < t_to and (u2 or d2):
            fail(f"{tag}: second pump active at {t * 1e-6:.3f} us while locked")
            break


def k_of(p, band, code, n):
    ft = n * FREF
    v, kv = mr.osc_solve(*p["osc"][band], ft)
    icp = icp_at(p, code, v)
    return icp * kv / n, v, kv, icp


def main():
    cname, c = kspice.corner_from_args()
    wd = kspice.workdir("model" if os.environ.get("SIGNOFF_DIR") else f"model/{cname}")
    print(f"model bench at {cname}", flush=True)
    p = mr.measure_blocks(c, wd)
    R, C1, C2 = p["filter"]
    pdir = mr.write_params(wd / "params", p)
    sim = mr.compile_model(wd, mr.MODEL / "tb" / "kv_model_tb.sv", rtl=True)

    # skewed R and C (DR-1): the preset's step and ib0 measured with those spreads
    skew_p = {}
    for key, (rs, cs) in SKEWS.items():
        c2 = mr.with_spread(c, rs, cs)
        w2 = wd / f"skew_{key}"
        pre2 = p["skew_pre"][key]
        sc = pre2["ib0"] / p["preset"]["ib0"]
        p2 = dict(p, preset=pre2, filter=mr.filter_values(c2),
                  pump={k: (u * sc, d * sc) for k, (u, d) in p["pump"].items()})
        skew_p[key] = (p2, mr.write_params(w2 / "params", p2))
        print(f"# skew {key} (R x{rs}, C x{cs}): step {pre2['step'] * 1e3:.2f} mV, ib0 x{sc:.4f}",
              flush=True)

    jobs = {}
    for n in NS[:-2]:
        jobs[f"start_n{n}"] = (pdir, [f"+scenario=0", f"+n={n}", f"+hold={HOLD}"])
    jobs["nstep"] = (pdir, ["+scenario=1", "+n=15", "+n2=16", f"+hold={HOLD}", "+after_ns=7000"])
    jobs["step3pi"] = (pdir, ["+scenario=2", "+n=16", f"+hold={HOLD}", "+after_ns=12000"])
    jobs["step3pi_off"] = (pdir, ["+scenario=2", "+n=16", "+hold=2", "+after_ns=3000",
                                  "+red_off=1"])
    jobs["noband"] = (pdir, ["+scenario=3", "+n=16", "+fref_mhz=600", "+after_ns=4000"])
    for key in SKEWS:
        jobs[f"skew_{key}"] = (skew_p[key][1], ["+scenario=0", "+n=16", "+hold=2"])
    res = {}
    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        futs = {k: pool.submit(run_model, sim, wd, k, pd, a) for k, (pd, a) in jobs.items()}
        for k, fu in futs.items():
            res[k] = fu.result()

    # ---- start-ups and the loop figures
    kt = k_target(R, C1, C2)
    per_n = {}
    for n in NS:
        tag = {15: "nstep", 16: "step3pi"}.get(n, f"start_n{n}")
        ev, end = res[tag]
        r = check_startup(p, ev, n, f"N = {n}")
        if r is None or r[0] == "no_band":
            if r is not None:
                fail(f"N = {n}: NO_BAND at a reachable target")
            continue
        band, code, tl = r
        t_hold_end = tl + HOLD * 256 / FREF * 1e12
        check_held(ev, f"N = {n}", tl, t_hold_end - 1e3)
        K, v, kv, icp = k_of(p, band, code, n)
        fcx, pm = crossover(K, R, C1, C2)
        dcount = int(ev["d"][0][1]) if ev["d"] else -1
        # the code that would put K on K_target here, and the trim constant that would choose it
        lo, hi = 1.0, 255.0
        for _ in range(60):
            m = 0.5 * (lo + hi)
            if icp_at(p, m, v) * kv / n < kt:
                lo = m
            else:
                hi = m
        per_n[n] = (band, code, v, kv, icp, K, fcx, pm, dcount, lo * dcount)
        print(f"# N = {n}: band {band}, code {code}, lock at {v:.4f} V, Kvco {kv / 1e9:.3f} GHz/V, "
              f"Icp {icp * 1e6:.2f} uA, K/K_target {K / kt:.4f}, fc {fcx / 1e6:.3f} MHz, "
              f"pm {pm:.2f} deg, locked at {tl * 1e-6:.2f} us; dcount {dcount}, code for "
              f"K_target {lo:.2f}, TRIM_P for it {lo * dcount:.0f}", flush=True)
    viol = sum(int(res[k][1][3]) for k in res)
    if viol:
        fail(f"pump current outside CLOSE, LOCK_WAIT and LOCKED: {viol} times (DR-4)")

    # ---- N step 15 -> 16: settle
    ev, end = res["nstep"]
    settle = float("nan")
    if ev["w"]:
        tw = ev["w"][0][0] * 1e-12
        r_ = [(t * 1e-12, th) for t, th, _ in ev["r"]]
        last_out = None
        for (ta, tha), (tb, thb) in zip(r_, r_[1:]):
            if ta < tw:
                continue
            f = (thb - tha) / (tb - ta)
            if abs(f / 4.0e9 - 1) > 1e-3:
                last_out = tb
        if r_[-1][0] - tw < 3e-6:
            fail("N step: run too short to judge the settling")
        settle = 0.0 if last_out is None else (last_out - tw) * 1e6
        if int(end[1]) != 6:
            fail(f"N step: not LOCKED again at the end (state {end[1]})")
    else:
        fail("N step: N was never written (no lock at N = 15)")

    # ---- 3 pi step (range extension on; and off, DR-5's other half, printed only)
    def slips_of(ev):
        tx = ev["x"][0][0]
        e = [(t, k - th / 16.0) for k, (t, th, _) in enumerate(ev["r"])]
        before = [x for t, x in e if tx - 64 * 4000 < t < tx]
        after = [x for t, x in e[-64:]]
        peak = max(abs(x - before[-1]) for t, x in e if t > tx)
        return tx, abs(round(sum(after) / len(after) - sum(before) / len(before))), peak
    ev, end = res["step3pi"]
    if ev["x"]:
        tx, slips, peak = slips_of(ev)
        print(f"# 3 pi step: error peak {2 * peak:.2f} pi, slips {slips}", flush=True)
        if slips:
            fail(f"3 pi step: {slips} cycle slip(s)")
        if any(int(s) == 1 and t > tx for t, s in ev["s"]):
            fail("3 pi step: the sequencer entered PRESET")
        if int(end[1]) != 6 or int(end[2]) != 1:
            fail(f"3 pi step: lock not regained (state {end[1]}, lock {end[2]})")
        if not any(t > tx and (u2 or d2) for t, u2, d2 in ev["k"]):
            print("# 3 pi step: note: the second pump never acted")
    else:
        fail("3 pi step: the step was never applied (no lock at N = 16)")
    ev, end = res["step3pi_off"]
    slips_off = float("nan")
    if ev["x"]:
        _, slips_off, peak = slips_of(ev)
        print(f"# 3 pi step with red_en = 0: slips {slips_off}", flush=True)

    # ---- unreachable reference
    ev, end = res["noband"]
    if int(end[1]) != 7:
        fail(f"unreachable reference: ends in state {end[1]}, not NO_BAND")
    if any(int(l) == 1 for t, l in ev["l"]):
        fail("unreachable reference: lock asserted")

    # ---- skewed R and C at N = 16
    skew_err = {}
    for key in SKEWS:
        p2 = skew_p[key][0]
        ev, end = res[f"skew_{key}"]
        r = check_startup(p2, ev, 16, f"skew {key}")
        if r is None or r[0] == "no_band":
            fail(f"skew {key}: no trim result")
            continue
        band, code, tl = r
        R2, C12, C22 = p2["filter"]
        K, v, kv, icp = k_of(p2, band, code, 16)
        skew_err[key] = 100 * (K / k_target(R2, C12, C22) - 1)
        print(f"# skew {key}: band {band}, code {code}, K/K_target - 1 = {skew_err[key]:+.3f} %",
              flush=True)

    if not per_n:
        raise BenchError("no N locked: no loop figures")
    figure("settle_us", settle)
    figure("bw_min_mhz", min(v[6] for v in per_n.values()) / 1e6)
    figure("bw_max_mhz", max(v[6] for v in per_n.values()) / 1e6)
    figure("pm_min_deg", min(v[7] for v in per_n.values()))
    figure("trim_error_pct", max(abs(v[5] / kt - 1) for v in per_n.values()) * 100)
    for key in SKEWS:
        if key in skew_err:
            figure(f"trim_error_{key}_pct", skew_err[key])
    tp = [v[9] for v in per_n.values() if v[8] > 0]
    if tp:
        print(f"# TRIM_P that puts K on K_target: {min(tp):.0f} to {max(tp):.0f} over N; geometric "
              f"middle {math.sqrt(min(tp) * max(tp)):.0f}", flush=True)
    if math.isfinite(slips_off):
        figure("slips_3pi_red_off", slips_off)
    figure("k_target", kt)
    figure("reset_ps", p["reset"] * 1e12)
    figure("locked_n_count", len(per_n))
    figure("failures", len(FAILS))


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
