"""The jitter bench's transient-noise check (item 3 of the issue "oscillator margins"), run by
hand as `python3 benches/jitter.py --corner tt --trnoise`; not part of the sign-off. The jitter
bench passes its state (lock point, period, .noise results), its constants (start, nodes, ISF
steps) and its CPU ledger; the decks' helpers are benches/lib/jitterlib.py.

The free ring at the lock point with a white current-noise source on each ring node (trrandom,
Gaussian, sample time TS, fixed seed), sized from the bench's .noise results: S_j = the node's
thermal short-circuit noise current averaged over the cycle's bias points, times AMP (the
integration's own edge noise, about 5 fs in the ISF fit, would otherwise weigh), so
    sigma_j = sqrt(AMP S_j / (2 TS))     (a sample-and-hold sequence: one-sided PSD 2 sigma^2 TS).
The same sources in the ISF formulation give a phase diffusion D = AMP W_stat / 2 (rad^2/s),
W_stat = sum_j <h_j^2> S_j, so the period jitter (one period, T0) and the k-period jitter are
    sigma_T(k) = sqrt(k D T0) / (2 pi f0).
A second run with the sources at zero gives the integration's own period jitter, taken off in
quadrature. The check passes when the two period jitters agree within 30 %.
"""
import math

import numpy as np

import kspice
import jitterlib as J
from kspice import BenchError
from redlib import edges

AMP = 100.0
SEED = 1
NCYC = 160
FREE = 6


def run(c, wd, band, v4, T0, S_node, W, W_stat, start, nodes, isf_steps, cpu):
    """The check at the lock point (band, v4, period T0); start: the ring's start-up before its
    free cycles; nodes: the ring's eight nodes in the order of S_node; isf_steps: trap steps a
    cycle; each run's CPU seconds into cpu[tag]."""
    TS = T0 / 100
    T_START = start + FREE * T0
    tstop = T_START + NCYC * T0
    decks = {}
    for tag, amp in (("trnoise", AMP), ("trnoise_zero", 0.0)):
        sig = {f"SIG_{n.upper()}": f"{math.sqrt(amp * S_node[j] / (2 * TS)):.6e}"
               for j, n in enumerate(nodes)}
        decks[tag] = J.fill("jitter_trnoise.sp", VCTRL=f"{v4:.6f}", TS=f"{TS:.4e}", AMP=amp,
                            SEED=SEED, STEPS=isf_steps, NCYC=NCYC, TSTEP=f"{T0 / isf_steps:.5e}",
                            TSTOP=f"{tstop:.6e}", TAG=tag, **J.band_kv(c, band), **sig)
    import concurrent.futures
    for t in decks:           # one run folder a worker (design review RV-22)
        (wd / t).mkdir(exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        futs = {t: ex.submit(kspice.run, b, c, wd / t, t, expect=["done"], **J.RING) for t, b in decks.items()}
        res = {t: f.result() for t, f in futs.items()}
    out = {}
    for tag in decks:
        cpu[tag] = res[tag]["_cpu_s"]
        d = np.loadtxt(wd / tag / f"{tag}.txt", skiprows=1)
        t = d[:, 0]
        per_k = {k: [] for k in (1, 2, 4, 8)}
        for j in range(8):
            v = d[:, 1 + j]
            sel = t > T_START
            th = 0.5 * (v[sel].max() + v[sel].min())
            for rising in (True, False):
                e = edges(t, v, th, rising)
                e = e[e > T_START]
                if len(e) < NCYC - 5:
                    raise BenchError(f"{tag}: node {nodes[j]}: {len(e)} crossings")
                for k in per_k:
                    p = e[k:] - e[:-k]
                    per_k[k].append(np.var(p))
        out[tag] = {k: math.sqrt(np.mean(v)) for k, v in per_k.items()}
    f0 = 1 / T0
    D = AMP * W_stat / 2
    print(f"# transient-noise check: trrandom on the 8 nodes, TS {TS * 1e12:.2f} ps, AMP {AMP:g}, "
          f"seed {SEED}, {NCYC} cycles; S_node {' '.join(f'{x:.3e}' for x in S_node)} A^2/Hz")
    ok = True
    for k in (1, 2, 4, 8):
        sim = math.sqrt(max(out['trnoise'][k] ** 2 - out['trnoise_zero'][k] ** 2, 0.0))
        pred = math.sqrt(k * D * T0) / (2 * math.pi * f0)
        print(f"#   {k}-period jitter: transient {out['trnoise'][k] * 1e12:.4f} ps (noise-free run "
              f"{out['trnoise_zero'][k] * 1e12:.4f} ps, net {sim * 1e12:.4f} ps), ISF with the same "
              f"stationary sources {pred * 1e12:.4f} ps: ratio {sim / pred:.3f}")
        if k == 1:
            kspice.figure("check_period_jitter_sim_ps", sim * 1e12)
            kspice.figure("check_period_jitter_isf_ps", pred * 1e12)
            kspice.figure("check_ratio", sim / pred)
            ok = abs(sim / pred - 1) <= 0.30
    # the bench's own (cyclostationary) white term against the stationary one
    print(f"# the bench's white term W {W:.4e} rad^2/s (noise modulated over the cycle) against "
          f"W_stat {W_stat:.4e} rad^2/s (cycle-mean sources, as in this check): ratio {W / W_stat:.3f}")
    kspice.figure("check_within_30pct", 1 if ok else 0)
