#!/usr/bin/env python3
"""Bench `jitter`: the random-jitter budget at N = 16, 4.0 GHz (specification, row jitter), an
estimate built from the transistor cells' impulse sensitivity and .noise.

Decks (templates beside this script; the script fills in the numbers it found):
  lib/osc_levels.sp  ring + banks + d2s + 21 fF, vctrl stepped: the 4.0 GHz lock point (the
                   oscillator search, benches/lib/osc.py)
  jitter_isf.sp    the same ring at the lock point, trap at 200 steps a cycle, NKICK charge kicks
  jitter_noise.sp  the ring frozen at NPTS bias points of its free cycle, .noise of each node
                   (the d2s buffer, on the ring's nodes by its gates only, left out)
  jitter_loop.sp   cp_main (code 160) + cp_amp + cp_aux + bias + lpf: Icp and .noise into vctrl
and, for the reset overlap of the locked pumps, modelrun.reset_pulse (red + pfd + both pumps).

1. Lock point (as the loop bench, with the oscillator's own method, trap): the band nearest
   4.0 GHz at vctrl = 0.50 VDD (binary search), the band's curve at 0.20 to 0.50 V in 50 mV
   steps, vctrl at 4.0 GHz from its monotone cubic, Kvco = the local slope from a pair 15 mV
   either side (design review RV-1).
2. Impulse sensitivity (Hajimiri and Lee, "A general theory of phase noise in electrical
   oscillators"). A kick of charge q into node j at phase theta shifts every later edge by
   dt; the phase shift is dphi = -2 pi dt / T0 and the ISF in radians per coulomb is
       h_j(theta) = dphi / q      (= Gamma_j(theta) / q_max).
   One transient holds NKICK kicks, node i mod 8 for kick i, spaced (3 + 1/NKICK) cycles so that
   their phases, each taken from the kicked node's own last rising crossing, cover the cycle.
   Every VDD/2-level crossing of the eight nodes (both polarities, the settling cycles after each
   kick left out) is fitted at once by least squares: t = o_series + n T0 + sum of the dt of the
   kicks before it. The eight nodes are one cell repeated: their samples, each at its own node's
   phase, make one curve h(theta) (periodic linear interpolation); the log prints each node's
   deviation from it. The same run at twice the charge shows that dt is linear in q.
3. Device noise at the cycle's bias points: the free cycle's node voltages at NPTS points t_m
   hold the eight nodes; .noise gives each device's short-circuit noise current into each node,
   thermal (S_th) and flicker (S_fl(f), the model's 1/f part) apart.
4. Free-ring phase noise, each device and node a source with its own noise-modulating function
   (Hajimiri's effective ISF h(theta) alpha(theta), sources taken as uncorrelated):
       S_phi,free(f) = [ W + F(f) ] / (2 pi f)^2            (single-sided, rad^2/Hz)
       W    = sum_(dev,j) < h_j(theta_m)^2 S_th(dev,j,m) >_m                 (white: Gamma_rms)
       F(f) = sum_(dev,j) < h_j(theta_m) sqrt(S_fl(dev,j,m,f)) >_m ^2        (flicker: Gamma_dc)
   and L(f) = S_phi / 2.
5. Loop noise: the short-circuit noise current into vctrl with both pumps steered to vctrl
   (S_on, during the reset overlap t_ov of each reference cycle, d = t_ov / Tref) and steered to
   dump (S_off, the rest). White parts add by duty, flicker amplitudes by duty:
       S_i(f) = d S_on,th + (1 - d) S_off,th + [ d a_on(f) + (1 - d) a_off(f) ]^2,
   per device (a = sqrt of its flicker part). The filter resistor is there as the current its
   R-C1 branch drives into the held vctrl, 4kT/R |s R C1 / (1 + s R C1)|^2.
6. Loop transfer (architecture, sections 3 and 8): Z(s) = (1 + s R C1) / (s Ct (1 + s tau)),
   Ct = C1 + C2, tau = R C1 C2 / Ct; L(s) = Icp Kvco Z(s) e^(-s Tref/2) / (N s);
       S_phi,out = |1/(1 + L)|^2 S_phi,free + |Z Kvco / (j f) / (1 + L)|^2 S_i
   (Kvco in Hz/V, s = j 2 pi f); the reference is ideal (specification, "Conditions").
7. rj = sqrt( integral from 10 kHz to 125 MHz of S_phi,out df ) / (2 pi f0), f0 = 4.0 GHz,
   printed as rj_ps with the word "estimate" and each source's share of rj^2 in the log.

Options: --corner tt|ss|ff (tt is the row's), --wire 1x|2x, --trnoise (the check of item 3 of
the issue "oscillator margins": the free ring with trrandom current noise on each node sized from
the .noise results, fixed seed, against this estimate's period jitter; run by hand, not in the
sign-off). Exit non-zero when any simulation fails or any measure is missing.
"""
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import numpy as np  # noqa: E402

import kspice  # noqa: E402
import modelrun  # noqa: E402
from kspice import BenchError, figure  # noqa: E402
from redlib import edges  # noqa: E402
import osc  # noqa: E402  (the oscillator search)
from jitterlib import RING, band_kv, bits, fill  # noqa: E402  (shared with its check)
import trnoise_check  # noqa: E402  (the transient-noise check, --trnoise)

HERE = pathlib.Path(__file__).resolve().parent
N = 16
FREF = 250e6
TREF = 1.0 / FREF
F0 = N * FREF
TRIM = 160                 # the power-up code (the loop bench's; the trim holds K near it at tt)
F_LO, F_HI = 10e3, 125e6   # integration band (specification, row jitter)
VLO, VHI = 0.20, 0.50
GRID = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
PAIR_DV = 0.015            # Kvco: a pair 15 mV either side of the lock point (RV-1)
SEARCH_STEPS = 100         # trap steps a cycle while searching (RV-8: 5 ps trap is 0.27 % slow)
ISF_STEPS = 200            # trap steps a cycle of the ISF run (known here: 200 for jitter)
NKICK = 48                 # kicks in one transient (20 to 50): 6 on each node, 1/48 cycle apart
NKICK2 = 16                # the linearity run at twice the charge: the first 16 of the same kicks
Q_KICK = 0.25e-15          # charge of a kick (about 2 % of the node's swing charge)
KW = 4e-12                 # kick triangle, base width
SPACING = 3 + 1.0 / NKICK  # cycles between kicks
SETTLE = 1.5               # cycles after a kick left out of the fit (amplitude settling)
FREE_CYC = 6               # free cycles before the first kick
START = 0.5e-9             # start-up from the operating point with the 6 fC kick
NPTS = 16                  # bias points of one cycle for .noise
NODES = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]   # in the order of their phase (j/8)
LOOP_NPD = 10              # .noise points a decade of the loop deck
KB = 1.380649e-23
CPU = {}


# ---------------------------------------------------------------- 1. lock point
def lock_point(c, wd):
    """The oscillator search (benches/lib/osc.py) with this bench's settings: the stepped deck
    read from its wave (osc.levels_wave: trap at SEARCH_STEPS a cycle, the mean of the rising and
    falling crossings' frequency), band by bisection at 0.50 VDD from a low guess (0.7 of the
    estimate), the band's curve over GRID, the point from its monotone cubic, then the pair
    PAIR_DV either side with the point (one step along their slope when it misses by more than
    0.2 %). Returns (band, vctrl, Kvco)."""
    vmid = 0.5 * c["vdd"]
    est = lambda b: 0.7 * osc.F0_EST[c["process"]] * osc.R_EST[c["process"]] ** b   # low guess

    def run(b, levels, fguess, tag):
        return osc.levels_wave(c, wd, b, levels, fguess, tag, CPU, steps=SEARCH_STEPS,
                               start=START)

    r = osc.search(F0, c["vdd"],
                   fmid=lambda b, fm: run(b, [vmid], lambda v: est(b), f"osc_b{b}")[0],
                   grid_run=lambda b, levels, fguess, tag: run(b, levels, fguess, f"osc_{tag}"),
                   band="bisect", point="cubic", grid=GRID,
                   grid_guess=lambda fm: (lambda v: 0.8 * fm * (0.76 + 0.47 * (v - VLO) / 0.30)),
                   pair="three", pair_guess=lambda v: 0.85 * F0)
    band, v4, kvco, fp = r["band"], r["v"], r["kvco"], r["pair"]
    print(f"# lock point: band {band} (f(0.50 VDD) {r['fmid'][band] / 1e9:.4f} GHz), curve "
          f"{' '.join(f'{x / 1e9:.4f}' for x in r['fg'])} GHz at 0.20..0.50 V; vctrl {v4:.4f} V "
          f"(pair {' '.join(f'{x / 1e9:.5f}' for x in fp)} GHz), Kvco {kvco / 1e9:.3f} GHz/V",
          flush=True)
    return band, v4, kvco


# ---------------------------------------------------------------- 2. impulse sensitivity
def kick_times(t0, T, nkick=NKICK):
    return [t0 + FREE_CYC * T + i * SPACING * T for i in range(nkick)]


def isf_deck(c, band, v4, T, q, tag, nkick=NKICK):
    tk = kick_times(START, T, nkick)
    ipk = 2 * q / KW
    pwl = {n: ["0 0"] for n in NODES}
    for i, t in enumerate(tk):
        n = NODES[i % 8]
        pwl[n].append(f"{t - KW / 2:.6e} 0 {t:.6e} {ipk:.6e} {t + KW / 2:.6e} 0")
    tstop = tk[-1] + 4 * T
    kv = {f"PWL_{n.upper()}": " ".join(p) for n, p in pwl.items()}
    body = fill("jitter_isf.sp", VCTRL=f"{v4:.6f}", STEPS=ISF_STEPS, T_FIRST=f"{tk[0]:.3e}",
                NKICK=nkick, QKICK=f"{q:.3e}", KW=f"{KW:.1e}", SPACING=f"{SPACING:.5f}",
                TSTEP=f"{T / ISF_STEPS:.5e}", TSTOP=f"{tstop:.6e}", TAG=tag,
                **band_kv(c, band), **kv)
    return body, tk


def isf_decks(c, band, v4, T):
    """The two ISF decks, q and 2q: {tag: (body, kick times, q)}."""
    return {tag: isf_deck(c, band, v4, T, q, tag, nk) + (q,)
            for tag, q, nk in (("isf_q1", Q_KICK, NKICK), ("isf_q2", 2 * Q_KICK, NKICK2))}


def isf_pair(c, wd, decks, T):
    """The two ISF runs of isf_decks side by side from two threads (two ngspice processes), each
    in its own folder WD/TAG (one run folder a worker, design review RV-22); their CPU into CPU;
    returns {tag: isf_fit}. tests/jitter_isf_pairs.py repeats this part."""
    for tag in decks:
        (wd / tag).mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        futs = {tag: ex.submit(kspice.run, body, c, wd / tag, tag, expect=["done"], **RING)
                for tag, (body, tk, q) in decks.items()}
        res = {tag: f.result() for tag, f in futs.items()}
    for tag in res:
        CPU[tag] = res[tag]["_cpu_s"]
    return {tag: isf_fit(c, wd / tag, tag, decks[tag][1], T, decks[tag][2]) for tag in decks}


def isf_fit(c, wd, tag, tk, T, q):
    """Kick phase shifts by least squares over every crossing of the eight nodes.
    Returns dict(theta, node, h, T0, resid, thr, wave)."""
    d = np.loadtxt(wd / f"{tag}.txt", skiprows=1)
    t = d[:, 0]
    free = (t > tk[0] - (FREE_CYC - 1.5) * T) & (t < tk[0] - 0.5 * T)
    series = []                                   # (node index, rising, crossing times)
    thr = []
    for j in range(8):
        v = d[:, 1 + j]
        th = 0.5 * (v[free].max() + v[free].min())
        thr.append(th)
        for rising in (True, False):
            e = edges(t, v, th, rising)
            e = e[e > tk[0] - (FREE_CYC - 1.5) * T]
            series.append((j, rising, e))
    tk = np.array(tk)
    rows, rhs = [], []
    ns = len(series)
    for s, (j, rising, e) in enumerate(series):
        if len(e) < 10:
            raise BenchError(f"{tag}: node {NODES[j]} has {len(e)} crossings")
        n = np.round((e - e[0]) / T)
        for te, ne in zip(e, n):
            if np.any((te > tk - KW) & (te < tk + SETTLE * T)):
                continue
            row = np.zeros(ns + 1 + len(tk))
            row[s] = 1.0
            row[ns] = ne
            row[ns + 1:] = (tk < te).astype(float)
            rows.append(row)
            rhs.append(te - e[0])
    A, b = np.array(rows), np.array(rhs)
    x, *_ = np.linalg.lstsq(A, b, rcond=None)
    resid = b - A @ x
    T0 = x[ns]
    dt = x[ns + 1:]
    theta, node = [], []
    for i, tki in enumerate(tk):
        j = i % 8
        e = series[2 * j][2]                       # node j, rising
        prev = e[e <= tki]
        if len(prev) == 0:
            raise BenchError(f"{tag}: no rising crossing of {NODES[j]} before kick {i}")
        theta.append(((tki - prev[-1]) / T0) % 1.0)
        node.append(j)
    h = -2 * math.pi * dt / T0 / q
    # the free cycle's reference: p0's last rising crossing before the first kick, each node's
    # rising crossing relative to it, and the node voltages at NPTS points of that cycle
    e0 = series[0][2]
    tc = e0[e0 < tk[0] - 1.0 * T][-1]
    delay = []
    for j in range(8):
        ej = series[2 * j][2]
        delay.append(((ej[ej >= tc][0] - tc) / T0) % 1.0)
    tm = tc + np.arange(NPTS) * T0 / NPTS
    wave = np.array([[np.interp(x_, t, d[:, 1 + j]) for j in range(8)] for x_ in tm])
    return dict(theta=np.array(theta), node=np.array(node), h=h, T0=T0,
                resid=float(np.sqrt(np.mean(resid ** 2))), thr=thr, delay=np.array(delay),
                wave=wave, npts=len(b))


def isf_curve(theta, h):
    """Periodic linear interpolation of the samples: h(x) for x in cycles."""
    o = np.argsort(theta)
    th, hh = theta[o], h[o]
    thp = np.concatenate([th - 1, th, th + 1])
    hp = np.concatenate([hh, hh, hh])
    return lambda x: np.interp(np.asarray(x) % 1.0, thp, hp)


def fourier_fit(theta, h, nh=5):
    cols = [np.ones_like(theta)]
    for k in range(1, nh + 1):
        cols += [np.cos(2 * math.pi * k * theta), np.sin(2 * math.pi * k * theta)]
    A = np.array(cols).T
    x, *_ = np.linalg.lstsq(A, h, rcond=None)
    return A @ x


# ---------------------------------------------------------------- ascii raw files
def read_raw(path):
    """{name: array} of an ngspice ascii raw file (real data; repeated names get a suffix #k)."""
    lines = pathlib.Path(path).read_text().split("\n")
    i = 0
    nvar = npt = None
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("No. Variables:"):
            nvar = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npt = int(ln.split(":")[1])
        elif ln.startswith("Variables:"):
            break
        i += 1
    if nvar is None or npt is None:
        raise BenchError(f"{path}: not an ngspice raw file")
    names = []
    for k in range(nvar):
        nm = lines[i + 1 + k].split()[1]
        while nm in names:
            nm += "#"
        names.append(nm)
    i += 1 + nvar
    if not lines[i].startswith("Values:"):
        raise BenchError(f"{path}: no values")
    vals = []
    for ln in lines[i + 1:]:
        s = ln.split()
        if not s:
            continue
        vals.append(float(s[-1]))
    arr = np.array(vals)
    if arr.size != nvar * npt:
        raise BenchError(f"{path}: {arr.size} values, {nvar * npt} expected")
    arr = arr.reshape(npt, nvar)
    return {n: arr[:, k] for k, n in enumerate(names)}


def device_noise(raw):
    """{device: (thermal A^2/Hz array, flicker A/sqrt(Hz) array)} and the frequency, from the
    per-device contributions of a noise1 plot (each a density in A/sqrt(Hz) through the unit
    transresistance): a device's total is onoise_DEV, its flicker onoise_DEV_1overf."""
    f = raw.get("frequency")
    if f is None:
        raise BenchError("noise raw file without frequency")
    names = [n for n in raw if n.startswith("onoise_") and n != "onoise_spectrum"]
    nset = set(names)
    devs = [n for n in names if "#" not in n and n + "_1overf" in nset and n != "onoise_rin"]
    out = {}
    for n in devs:
        tot = raw[n] ** 2
        fl = raw[n + "_1overf"]
        out[n[len("onoise_"):]] = (np.maximum(tot - fl ** 2, 0.0), fl)
    if not out:
        raise BenchError("noise raw file without device contributions")
    tot = raw["onoise_spectrum"] ** 2
    ssum = sum(a + b ** 2 for a, b in out.values())
    # the device totals must add up to the output's spectrum (a device left out would show)
    if np.max(np.abs(ssum / tot - 1)) > 0.02:
        raise BenchError(f"device contributions add up to {np.max(ssum / tot):.3f} of the spectrum")
    return np.real(f), out


def ring_group(dev):
    """The ring's device groups by instance path (n.xring.xs<k>.<dev>, n.xring.xb<node>.<dev>,
    r.xring.xb<node>.rbl<i>, n.xd2s.<dev>)."""
    parts = dev.lower().split(".")
    if "xd2s" in parts:
        return "d2s"
    if any(p.startswith("xb") for p in parts):
        return "banks"
    last = parts[-1]
    if re.match(r"^n(pa|pb|na|nb)$", last):
        return "inverters"
    if re.match(r"^nl(pa|pb|na|nb)$", last):
        return "latch"
    if re.match(r"^nt(v|l|f)$", last):
        return "tails"
    return "other"


def loop_group(dev):
    d = dev.lower()
    for key, g in ((".xm.", "cp_main"), (".xa.", "cp_amp"), (".xx.", "cp_aux"), (".xb.", "bias"),
                   (".xl.", "filter resistor")):
        if key in "." + d.replace(" ", "") + ".":
            return g
    if "ld2" in d:
        return "bias"
    return "other"


# ---------------------------------------------------------------- 3. ring noise
def ring_noise(c, wd, band, v4, wave):
    lines = []
    for m in range(NPTS):
        for j, n in enumerate(NODES):
            lines.append(f"alter vh_{n} dc={wave[m, j]:.6f}")
        for n in NODES:
            lines += [f"noise v(o_{n}) Vin dec 1 {F_LO:.0f} 1g 1", "setplot noise1",
                      f"write nz_{m}_{n}.raw", "destroy all"]
    body = fill("jitter_noise.sp", VCTRL=f"{v4:.6f}", NPTS=NPTS, POINTS="\n".join(lines),
                **band_kv(c, band))
    for p in wd.glob("nz_*.raw"):
        p.unlink()
    r = kspice.run(body, c, wd, name="ring_noise", expect=["done"], **RING)
    CPU["ring_noise"] = r["_cpu_s"]
    th, fl, freq, devs = None, None, None, None
    for m in range(NPTS):
        for j, n in enumerate(NODES):
            p = wd / f"nz_{m}_{n}.raw"
            if not p.exists():
                raise BenchError(f"ring noise: {p.name} missing")
            f, dn = device_noise(read_raw(p))
            p.unlink()
            if devs is None:
                devs = sorted(dn)
                freq = f
                th = np.zeros((len(devs), 8, NPTS))
                thf = np.zeros(len(f))
                fl = np.zeros((len(devs), 8, NPTS, len(f)))
            for k, dv in enumerate(devs):
                a, b = dn[dv]
                th[k, j, m] = np.mean(a)          # flat: the thermal part over 10 kHz..1 GHz
                thf += a
                fl[k, j, m, :] = b
    print(f"# ring noise: the thermal part over {' '.join(f'{x:.0e}' for x in freq)} Hz, relative "
          f"to its mean: {' '.join(f'{x:.4f}' for x in thf / np.mean(thf))}", flush=True)
    return freq, devs, th, fl


# ---------------------------------------------------------------- 5. loop noise
def loop_noise(c, wd, v4):
    vdd = c["vdd"]
    tb = bits(c, TRIM, 8)
    body = fill("jitter_loop.sp", TRIM=TRIM, VCTRL=f"{v4:.6f}", VDD=vdd, NPD=LOOP_NPD,
                FLO=f"{F_LO:.0f}", FHI="1g", **{f"T{i}": tb[i] for i in range(8)})
    for p in ("loop_on.raw", "loop_off.raw"):
        (wd / p).unlink(missing_ok=True)
    r = kspice.run(body, c, wd, name="loop_noise", cells=["cp_main", "cp_amp", "cp_aux", "lpf", "bias"],
                   parents=[], expect=["iup", "idn", "ib0", "done"])
    CPU["loop_noise"] = r["_cpu_s"]
    if not (r["ib0"] > 1e-6 and r["iup"] > 1e-6 and r["idn"] > 1e-6):
        raise BenchError(f"loop deck: bias {r['ib0']:.3e} A, up {r['iup']:.3e} A, down {r['idn']:.3e} A")
    out = {}
    for st in ("on", "off"):
        p = wd / f"loop_{st}.raw"
        if not p.exists():
            raise BenchError(f"loop deck: {p.name} missing")
        out[st] = device_noise(read_raw(p))
    return r["iup"], r["idn"], r["ib0"], out


# ---------------------------------------------------------------- main
def main():
    cname, c = kspice.corner_from_args()
    if os.environ.get("SIGNOFF_CORNER") and cname != "tt":
        # the sign-off runs every command bench at every corner; the rows jitter and jitter_4ps
        # are at tt only (specification, section 3), so the estimate is made there alone (by
        # hand it runs at any corner: 2.010 ps at ss, 1.238 ps at ff, docs/jitter.md)
        print(f"jitter: the rows jitter and jitter_4ps are at tt only (specification, section 3); "
              f"no estimate is made at {cname} in the sign-off", flush=True)
        return
    wd = kspice.workdir("jitter" if os.environ.get("SIGNOFF_DIR") else f"jitter/{cname}")
    print(f"# jitter bench, corner {cname}, wire {kspice.wire_from_args() if not os.environ.get('SIGNOFF_HEADER') else 'from the header'}",
          flush=True)
    band, v4, kvco = lock_point(c, wd)
    T = 1.0 / F0

    # 2. two ISF runs (q and 2q) side by side: two ngspice processes
    decks = isf_decks(c, band, v4, T)
    fits = isf_pair(c, wd, decks, T)
    f1, f2 = fits["isf_q1"], fits["isf_q2"]
    f_isf = 1.0 / f1["T0"]
    hmax = np.max(np.abs(f1["h"]))
    big = np.abs(f1["h"][:NKICK2]) > 0.2 * hmax
    ratio = f2["h"][big] / f1["h"][:NKICK2][big]
    ratio_rms = math.sqrt(np.mean(f2["h"] ** 2) / np.mean(f1["h"][:NKICK2] ** 2))
    print(f"# ISF run: f0 {f_isf / 1e9:.5f} GHz (trap, T/{ISF_STEPS}), {NKICK} kicks of "
          f"{Q_KICK * 1e15:.3f} fC, fit over {f1['npts']} crossings, residual {f1['resid'] * 1e15:.1f} fs",
          flush=True)
    print(f"# linearity: kicks of {2 * Q_KICK * 1e15:.3f} fC against {Q_KICK * 1e15:.3f} fC, "
          f"h(2q)/h(q) over the {int(big.sum())} kicks above 0.2 of the peak: mean {np.mean(ratio):.4f}, "
          f"least {np.min(ratio):.4f}, greatest {np.max(ratio):.4f}; rms over the {NKICK2} kicks "
          f"{ratio_rms:.4f} (1 = linear)", flush=True)
    for i in np.argsort(f1["theta"]):
        print(f"#   kick {i:2d} node {NODES[f1['node'][i]]} phase {f1['theta'][i]:.4f}: "
              f"dt {-f1['h'][i] * Q_KICK * f1['T0'] / (2 * math.pi) * 1e15:8.2f} fs, "
              f"h {f1['h'][i]:.4e} rad/C" + (f"; 2q: h {f2['h'][i]:.4e} rad/C" if i < NKICK2 else ""))
    hfun = isf_curve(f1["theta"], f1["h"])
    xs = np.linspace(0, 1, 4000, endpoint=False)
    h_rms = float(np.sqrt(np.mean(hfun(xs) ** 2)))
    h_dc = float(np.mean(hfun(xs)))
    fit = fourier_fit(f1["theta"], f1["h"])
    for j in range(8):
        sel = f1["node"] == j
        dev = np.sqrt(np.mean((f1["h"][sel] - fit[sel]) ** 2))
        print(f"# node {NODES[j]}: delay {f1['delay'][j]:.4f} cycle, level {f1['thr'][j]:.4f} V, "
              f"deviation of its kicks from the common ISF (5-harmonic fit) {dev / h_rms * 100:.1f} % of h_rms")
    print(f"# ISF: h_rms {h_rms:.4e} rad/C, h_dc {h_dc:.4e} rad/C (Gamma_dc/Gamma_rms {h_dc / h_rms:.4f})",
          flush=True)

    # 3. ring noise at the free cycle's bias points
    freq, devs, th, fl = ring_noise(c, wd, band, v4, f1["wave"])
    theta_jm = np.array([[(m / NPTS - f1["delay"][j]) % 1.0 for m in range(NPTS)] for j in range(8)])
    hjm = hfun(theta_jm)                                    # [8, NPTS]
    W_dev = np.sum(np.mean(hjm[None, :, :] ** 2 * th, axis=2), axis=1)               # [dev]
    g = np.mean(hjm[None, :, :, None] * fl, axis=2)                                   # [dev, 8, f]
    F_dev = np.sum(g ** 2, axis=1)                                                    # [dev, f]
    # stationary check quantity: sum_j <h_j^2> <S_th,j> (for --trnoise)
    S_node = np.mean(np.sum(th, axis=0), axis=1)                                      # [8]
    W_stat = float(np.sum(np.mean(hjm ** 2, axis=1) * S_node))
    groups = sorted(set(ring_group(d) for d in devs))
    Wg = {gname: float(sum(W_dev[k] for k, d in enumerate(devs) if ring_group(d) == gname)) for gname in groups}
    Fg = {gname: sum(F_dev[k] for k, d in enumerate(devs) if ring_group(d) == gname) for gname in groups}
    W = float(np.sum(W_dev))
    Ff = np.sum(F_dev, axis=0)
    print(f"# ring noise: {len(devs)} devices, {NPTS} bias points; W {W:.4e} rad^2/s "
          f"(cycle-mean noise: {W_stat:.4e}); F(f) {' '.join(f'{x:.3e}' for x in Ff)} rad^2/s at "
          f"{' '.join(f'{x:.0e}' for x in freq)} Hz", flush=True)
    for gname in groups:
        print(f"#   {gname}: W {Wg[gname]:.3e}, F(10 kHz) {Fg[gname][0]:.3e}, F(1 MHz) {Fg[gname][2]:.3e}")

    # 5. loop noise, the pumps' reset overlap and Icp
    (wd / "pfd").mkdir(exist_ok=True)
    t_ov, cpu = modelrun.reset_pulse(c, wd / "pfd", tag="reset")
    CPU["reset"] = cpu
    iup, idn, ib0, ln = loop_noise(c, wd, v4)
    icp = 0.5 * (iup + idn)
    d = t_ov / TREF
    R, C1, C2 = modelrun.filter_values(c)
    print(f"# loop: Icp {icp * 1e6:.2f} uA (up {iup * 1e6:.2f}, down {idn * 1e6:.2f}) at code {TRIM}, "
          f"bias {ib0 * 1e6:.2f} uA; reset overlap {t_ov * 1e12:.1f} ps (d = {d:.4e}); "
          f"R {R:.4g} ohm, C1 {C1:.4g} F, C2 {C2:.4g} F", flush=True)
    flp, on = ln["on"]
    _, off = ln["off"]
    Si_g = {}
    for dv in set(on) | set(off):
        a_th, a_fl = on.get(dv, (np.zeros_like(flp), np.zeros_like(flp)))
        b_th, b_fl = off.get(dv, (np.zeros_like(flp), np.zeros_like(flp)))
        s = d * a_th + (1 - d) * b_th + (d * a_fl + (1 - d) * b_fl) ** 2
        gname = loop_group(dv)
        Si_g[gname] = Si_g.get(gname, 0.0) + s

    # 6. transfer functions and 7. the integral
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), 600)
    s = 2j * math.pi * f
    Ct = C1 + C2
    tau = R * C1 * C2 / Ct
    Z = (1 + s * R * C1) / (s * Ct * (1 + s * tau))
    L = icp * kvco * Z * np.exp(-s * TREF / 2) / (N * s)
    Hv = 1.0 / (1 + L)
    Hi = Z * kvco / (1j * f) / (1 + L)
    lf, lfr = np.log(f), np.log(freq)

    def flick(Fx):                      # log-log interpolation of a flicker term over the grid
        Fx = np.maximum(Fx, 1e-300)
        return np.exp(np.interp(lf, lfr, np.log(Fx)))
    w2 = (2 * math.pi * f) ** 2
    comp_free = {f"ring {gname} thermal": Wg[gname] / w2 for gname in groups}
    comp_free.update({f"ring {gname} flicker": flick(Fg[gname]) / w2 for gname in groups})
    comp_out = {k: np.abs(Hv) ** 2 * v for k, v in comp_free.items()}
    lfl = np.log(flp)
    for gname, sv in Si_g.items():
        si = np.exp(np.interp(lf, lfl, np.log(np.maximum(sv, 1e-300))))
        comp_out[gname] = np.abs(Hi) ** 2 * si
    var = {k: float(np.trapezoid(v, f)) for k, v in comp_out.items()}
    tot = sum(var.values())
    rj = math.sqrt(tot) / (2 * math.pi * F0)
    free_tot = sum(comp_free.values())
    i1m = int(np.argmin(np.abs(f - 1e6)))
    Lfree_1m = 10 * math.log10(free_tot[i1m] / 2)
    Lout_1m = 10 * math.log10(sum(v[i1m] for v in comp_out.values()) / 2)
    fc = f[np.argmin(np.abs(np.abs(L) - 1))]
    # the spectra for the plot
    with open(wd / "phase_noise.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        keys = sorted(comp_free)
        okeys = sorted(comp_out)
        wr.writerow(["f_hz", "free_total"] + [f"free:{k}" for k in keys] + ["out_total"]
                    + [f"out:{k}" for k in okeys])
        for i in range(len(f)):
            wr.writerow([f"{f[i]:.6e}", f"{free_tot[i]:.6e}"] + [f"{comp_free[k][i]:.6e}" for k in keys]
                        + [f"{sum(comp_out[k][i] for k in okeys):.6e}"]
                        + [f"{comp_out[k][i]:.6e}" for k in okeys])
    print(f"# loop crossover {fc / 1e6:.2f} MHz; free ring L(1 MHz) {Lfree_1m:.1f} dBc/Hz, "
          f"closed loop L(1 MHz) {Lout_1m:.1f} dBc/Hz", flush=True)
    print("# each source's share of rj^2 (10 kHz to 125 MHz):")
    for k in sorted(var, key=lambda k: -var[k]):
        print(f"#   {k:28s} {100 * var[k] / tot:6.2f} %   ({math.sqrt(var[k]) / (2 * math.pi * F0) * 1e12:.3f} ps alone)")
    print("# rj_ps below is an ESTIMATE (the word the specification asks for: estimate): the ring's "
          "noise from its ISF (linear, time-varying) and .noise at frozen bias points, sources "
          "uncorrelated; the loop's from .noise of the transistor cells in their two steady "
          "states, weighted by the measured reset overlap; a linear loop model", flush=True)
    figure("rj_ps", rj * 1e12)
    figure("rj_estimate", 1)
    figure("lock_band", band, "{:d}")
    figure("vctrl_lock_v", v4)
    figure("kvco_ghz_per_v", kvco / 1e9)
    figure("icp_ua", icp * 1e6)
    figure("f_isf_ghz", f_isf / 1e9)
    figure("isf_rms_rad_per_fc", h_rms * 1e-15)
    figure("isf_dc_rad_per_fc", h_dc * 1e-15)
    figure("isf_linearity", ratio_rms)
    figure("pn_free_1mhz_dbc", Lfree_1m)
    figure("pn_loop_1mhz_dbc", Lout_1m)
    figure("reset_overlap_ps", t_ov * 1e12)
    figure("cpu_min", sum(CPU.values()) / 60)
    # for the transient-noise check (--trnoise)
    np.savez(wd / "jitter_state.npz", band=band, v4=v4, T0=f1["T0"], S_node=S_node, W=W,
             W_stat=W_stat, hjm=hjm, delay=f1["delay"], theta=f1["theta"], h=f1["h"])
    if "--trnoise" in sys.argv:
        trnoise_check.run(c, wd, band, v4, f1["T0"], S_node, W, W_stat, START, NODES, ISF_STEPS,
                          CPU)


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"jitter bench failed: {e}", file=sys.stderr)
        sys.exit(1)
