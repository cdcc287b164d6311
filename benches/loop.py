#!/usr/bin/env python3
"""Bench `loop`: the whole Kavlin-Core loop (kavlin_core) at N = 16, 4.0 GHz.

There is no sequencer in this bench, so it sets what the sequencer will set:
  1. band: a binary search on the oscillator alone (ring + d2s, vctrl from an ideal source at
     0.50 VDD, the band-search tap) for the band whose frequency is nearest 4.0 GHz;
  2. vctrl: a secant search in that band for 4.0 GHz (oscillator alone), and the local gain
     Kvco from a pair 15 mV either side (design review, RV-1);
  3. a short run of the whole core with en = 0 (pumps off, vctrl and the filter's capacitors
     started by .ic and held, PHASE_NS long): it moves vctrl to the core's own 4.0 GHz point
     and gives the divider's phase;
  4. two ngspice runs at once, each in its own folder (the note on the loop bench's split):
     a. the locked run: the same start with vctrl held OFFSET_PPM of frequency above the
        core's 4.0 GHz point until 2 ns before en (RV-12: an offset that only a working loop
        pulls in; the run measures it), the reference placed so that its rising edges meet the
        divider's (the second phase run's edges, at the release point), en raised on a falling
        reference edge; CHECK_NS after en the run stops and goes on (`resume`) only if the
        divider's frequency has left the release offset (below CHECK_FRAC of it: an open loop,
        which keeps it, ends there and costs the first half of the pull-in only, and the step
        run is stopped); the pull-in ends PULL_NS after en; then the 64-cycle lock window
        (RV-3: after the pull-in transient); the run stops END_AFTER (1 ns) after its last
        reference edge;
     b. the step run (item 5 of issue 6, row model_match, at every corner): the first phase
        run's deck until vctrl is released at that run's vctrl (the lock point as the
        oscillator search found it, within a few hundred ppm of the core's), the reference's
        rising edges on that run's divider edges, en on a falling reference edge; after
        STEP_SETTLE reference cycles a STEP_BASE-cycle pre-step window (locked: every edge
        within +-20 ps of its mean, else the bench fails; its drift is printed), then the
        reference advanced by 100 ps and 125 reference cycles (0.5 us) of the response; the
        run stops END_AFTER after the last one. The two runs hold together what one run held
        until the build that split them (the step after the 64-cycle window of the locked
        run); the step run is the longer of the two and sets the bench's wall time;
  5. RV-8's two oscillator runs (after the check, so that an open loop does not pay for them);
  6. the same step in the real-number model (benches/lib/modelrun.py), its parameters measured
     in this run at this corner.
Every run lasts as long as its measures need (the note on the loop bench's CPU). Trim is the
power-up code 160 (before trim). Gear at 5 ps at every corner, default tolerances; at ff with the
BSIM-CMG copy that limits each Newton iterate (kspice.LIMITED_AT_FF; the note on the ff stall).

Decks: templates beside this script, which fills in only the numbers it found and runs them
through kspice: the oscillator search's benches/lib/osc_fixed.sp (the oscillator alone: steps 1,
2 and 5; the search is benches/lib/osc.py's) and benches/loop_core.sp (the whole core: the
phase runs and the locked run); the model step's
block measurements are modelrun's decks (benches/model_osc.sp, model_pump.sp, model_reset.sp).

Figures (specification, "Rows and figures", and the design review's tests):
  locked            1 when, over the 64 reference cycles of the lock window, every divider rising
                    edge lies within +-20 ps of its mean offset from the reference's rising edge
                    and the output's mean frequency is within 100 ppm of N fref; an open loop
                    reads 0 (it keeps the ~1000 ppm release offset: the run ends at the
                    pull-in check, or the window's frequency fails)
  release_offset_ppm, release_offset_mv   the release offset as measured in the locked run
                    over the 8 ns before vctrl is released, and in vctrl (from this corner's
                    Kvco)
  pull_ppm          the divider's frequency error over the 8 periods before the pull-in check
                    (an open loop reads about release_offset_ppm; the working loop, on its way
                    to its frequency overshoot, +200 ppm at tt and +309 ppm at ss 50 ns after
                    en: the decks of 21c91f0)
  offset_ps, offset_spread_ps, freq_error_ppm, offset_drift_ps   the window's mean
                    divider-minus-reference offset, its largest deviation, the output's
                    frequency error and the drift of the offset over the window (mean of its
                    last 8 cycles less its first 8); a window that still holds the pull-in's
                    tail shows a drift of many ps
  pull_in_us        from en to the first reference cycle after which every edge of the locked
                    run to the window's end stays within +-20 ps of the window's mean offset (a
                    pull-in from the release offset, not an acquisition: the make target
                    `acquire` is that).
                    It reads one reference cycle (0.002 us after en at 4 ns) when the pull-in's
                    phase excursion never leaves +-20 ps, as at ss and ff in the clean-clone run
                    of da96918 (released 865 and 985 ppm off, against 1123 at tt, where it read
                    0.066 us): so it is printed beside
  pull_peak_ps      the largest |divider-minus-reference offset - the window's mean| of the
                    locked run's edges from en to the window's end: the pull-in's phase excursion
                    itself (an open loop never gets here: it ends at the pull-in check)
  cp2_pulses_locked intervals of up2 or dn2 above VDD/2 wider than 5 ps in the window, a level
                    already high at its start or still high at its end included (RV-14: a
                    second pump held on through the window counts 1; the count of rising edges
                    missed it); printed only when locked. up2_high_ps, dn2_high_ps: their time
                    above VDD/2 in the window
  power_mw          mean supply power over the window
  up_skew_on_ps, up_skew_off_ps, dn_skew_on_ps, dn_skew_off_ps   (RV-11) mean over the window of
                    the complement's crossing minus the true output's at VDD/2, at the turn-on
                    and the turn-off edge of each pulse (upb against up, dnb against dn; pairs
                    within 50 ps, the log says how many); a slow pass gate on upb shows here
  updn_overlap_ps   mean time per pulse that UP and DN are both above VDD/2 (the reset pulse)
  f_gear_ghz, f_trap_1ps_ghz, gear_vs_trap_pct   (RV-8) the oscillator alone at the lock point
                    under the loop's method and step, and under trap at 1 ps (24 cycles after
                    12); the model is built with the loop's method and step
  step_base_spread_ps, step_base_drift_ps   the step run's pre-step window: largest deviation
                    of an edge from its mean offset (at most 20 ps, else no step figures), and
                    the mean of its last 4 cycles less its first 4
  step_peak_ps, step_e_end_ps   the transistor loop's step response: largest |e[k]|, e at 0.5 us
  model_peak_ps     the model's largest |e[k]|
  step_error_pct    100 max|e_model - e_transistor| / max|e_transistor| over the 125 cycles
                    (row model_match); e[k] = divider edge - reference edge of the k-th
                    advanced reference cycle, less the mean offset before the step in each (the
                    static phase error is not part of the step response): in the transistor
                    loop the step run's pre-step window
"""
import math
import os
import pathlib
import sys
import threading

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import kspice  # noqa: E402
import redlib  # noqa: E402
from redlib import edges, high_intervals, overlap, pulses  # noqa: E402  (shared with the detector benches)
import osc  # noqa: E402  (the oscillator search)
from core import (bits, lpf_ic_nodes, pair_offsets, preset_ic_nodes, read_wave,  # noqa: E402
                  ring_ic)  # (the core deck's helpers, shared with acquire)
import numpy as np  # noqa: E402

N = 16
FREF = 250e6
TREF = 1 / FREF
FTARGET = N * FREF
TRIM = 160
LOCK_CYCLES = 64
T_EN_NS = 20.0          # en rises here, after the start-up (a falling reference edge)
OFFSET_PPM = 1000.0     # RV-12: vctrl released this far above the 4.0 GHz point (in frequency)
PULL_NS = 144.0         # RV-3: pull-in from en to the lock window (in the sign-off run of
                        # e1e671b the error from a 1000 ppm release stayed within +-20 ps of the
                        # window's offset from 106 ns after en at tt and 122 ns at ss; the
                        # window's drift was 1.6 ps at tt and 3.8 ps at ss with a 160 ns pull-in)
CHECK_NS = 50.0         # the pull-in check, this long after en: the run stops, measures the
                        # divider's frequency over the 8 periods before and goes on only if it
                        # has moved below CHECK_FRAC of the release offset (an open loop keeps
                        # it and ends there, and the bench stops the step run beside it). The
                        # working loop's 8-period frequency 50 ns after en reads +200 ppm at tt
                        # (the bench at 21c91f0) and +309 ppm at ss, the slowest pull-in (the
                        # locked deck of 21c91f0, its first 100 ns); at 74 ns, the check until
                        # then, -115 and -12 ppm (the note on the sign-off's cost)
CHECK_FRAC = 0.75       # 750 ppm for the 1000 ppm release: the working loop's +309 ppm passes
                        # with 441 ppm to spare, an open loop's release offset (963 ppm at ss, 1130
                        # at tt) does not (the frequency's resolution over 32 ns
                        # is ~10 ppm)
STEP_S = 100e-12        # item 5 (model_match): the reference advanced by 100 ps
STEP_CORNERS = ("tt", "ss", "ff")  # every corner: ff runs its core at a 5 ps cap with the
                        # limited BSIM-CMG (the note on the ff stall, sixth attempt; at 2.5 ps with
                        # the kit's binary, fourth attempt: step_error_pct 5.33, commit 5474406;
                        # at 5 ps, sixth attempt: 12.42, the tree of ff84d40)
                        # KAVLIN_LOOP_STEP=0 turns a corner's step off while designing
RESP_CYCLES = 125       # e[k] over the next 0.5 us
I_W0 = math.ceil(PULL_NS * 1e-9 / TREF)        # reference edge that opens the window
I_STEP = I_W0 + LOCK_CYCLES + 1                 # first advanced reference edge (of the run that
N_EDGES = I_STEP + RESP_CYCLES                  # held both until this build; it sets TSTOP_NS)
STEP_SETTLE = 16        # the step run: reference cycles from en to its pre-step window (it
                        # starts at the lock point, not released off it). Its offset rises to the
                        # static phase error over about 20 cycles, then falls in the filter zero's
                        # slow tail (design review RV-26); at ss, the slowest corner, a window
                        # from cycle 14 drifts +0.44 ps, from 15 +0.28, from 16 +0.14 (8-cycle
                        # window), against the 0.5 ps of RV-26 (the note on the sign-off's
                        # cost, section on the loop bench)
STEP_BASE = 8           # the pre-step window's length in cycles (its drift is the mean of its
                        # last 4 edges less its first 4: 8 cycles is the shortest with no edge in
                        # both); the reference is advanced at the edge after it
I_B0 = STEP_SETTLE                              # the step run's first pre-step window edge
I_STEP_S = I_B0 + STEP_BASE + 1                 # its first advanced reference edge
N_EDGES_S = I_STEP_S + RESP_CYCLES              # its last edge is e[124]'s
TSTOP_NS = T_EN_NS + 4.0 + (N_EDGES + 1.5) * TREF * 1e9
                        # every core run has this end time (the same deck until vctrl is
                        # released); each stops itself earlier (`stop when`): the phase runs
                        # after PHASE_NS, the locked and the step run END_AFTER after their last
                        # reference edge
END_AFTER = 0.25 * TREF # the last reference edge's divider edge lies within a few ps of it in a
                        # locked loop (the window's edges within +-20 ps of their mean, e[124] a
                        # few ps); a run that stops 1 ns after it pairs every divider edge up to
                        # 1 ns late, and a later one leaves that reference edge paired with the
                        # divider edge 3 ns early: a spread that fails the lock test, not a pass
PHASE_NS = 16.0         # the phase run ends here and measures the output's frequency over its
FMEAS_NS = 8.0          # last FMEAS_NS (the locked run measures the release offset over the
                        # FMEAS_NS before vctrl is released): the core's frequency still moves in
                        # its first 10 ns (at tt, 3.99532 GHz over 4 to 10 ns against 3.99954
                        # over 10 to 22 ns; +921 ppm over 10 to 14 ns and +1002 over 14 to 18 ns
                        # with vctrl held 1000 ppm high)
RAMP_PS = 200.0         # supply ramp: the divider's flip-flops have no operating point (uic)
# the largest step is modelrun.STEP_PS (5 ps: 50 steps per 4 GHz cycle; ngspice takes every
# step at this cap, and the whole core stalls at 6, 7 and 10 ps at tt, the note on its CPU);
# at ff it is modelrun.FF_STEP_PS (5 ps), both shared with the model's measurements (RV-8).
# With the kit's binary the whole core stalls at ff ("Timestep too small") at 5 ps, a Newton
# iterate overshooting outside the rails at a sharp edge into the model's gate-tunneling
# current; at ff this bench loads the copy that bounds each iterate as ngspice does for its
# built-in models (kspice.LIMITED_AT_FF), with which it runs at 5 ps (the note on the ff stall,
# sixth attempt)
FF_OPTIONS = ""         # default tolerances at ff too (with the kit's binary chgtol = 1e-16 at
                        # 5 ps ran, at 1.5 times the CPU of a 2.5 ps cap; fourth attempt)
METHOD = "gear"         # trap stalls at a TSPC edge of the divider ("Timestep too small");
                        # the search and the loop runs use the same method
OPTIONS = os.environ.get("KAVLIN_LOOP_OPTIONS", "rshunt=1e10")
                        # 1e10 ohm to ground on every node (35 pA on vctrl): the kit's model
                        # stalls the step where a node is left with no DC path
CORE_TEMPLATE = pathlib.Path(__file__).resolve().parent / "loop_core.sp"


def step_ps(c):
    """The largest step at corner c (ps): modelrun's STEP_PS, or its FF_STEP_PS at ff."""
    import modelrun
    return modelrun.step_ps(c)


# Behavioural stand-ins in use (a stand-in for every cell whose transistor file is missing,
# or as named in KAVLIN_BEHAV while a swap is being tried).
CELLS = kspice.LEAVES


def behav_list():
    env = os.environ.get("KAVLIN_BEHAV")
    names = set(env.split(",")) if env else set()
    only = os.environ.get("KAVLIN_TRANSISTOR")   # while swapping: these cells are transistors,
    if only is not None:                          # every other one its stand-in
        keep = set(only.split(",")) - {""}
        names |= set(CELLS) - keep
        if not keep & {"ring_stage", "bank"}:
            names |= {"ring"}
    names |= set(kspice.missing_cells(CELLS))
    if names & {"ring_stage", "bank"} or not (kspice.ROOT / "spice" / "ring.sp").exists():
        names |= {"ring"}
    if "ring" in names:
        names -= {"ring_stage", "bank"}
    # the stand-in pairs share private conventions: swap them together
    for a, b in (("cp_main", "cp_aux"), ("prescaler", "divider")):
        if a in names or b in names:
            names |= {a, b}
    names.discard("lpf")          # ideal R and C: the cell itself serves
    return sorted(n for n in names if n)


def osc_freq(c, wd, band, vctrls, behav, tag, method=None, step=None, rises=(3, 7), f_est=None,
             margin=0.7):
    """The oscillator alone (ring + d2s + 21 fF; the search's deck, benches/lib/osc.py): output
    frequency at each vctrl in Hz, and the runs' CPU seconds."""
    probe = osc.Fixed(c, wd, read="meas", method=method or METHOD, step_ps=step,
                      options=OPTIONS, rises=rises, margin=margin, behav=behav)
    return probe.freqs(band, vctrls, tag, f_guess=f_est), probe.cpu


def search(c, wd, behav):
    """The whole-core benches' oscillator search (osc.core_search) with this bench's method and
    options: (band, vctrl, f, kvco, cpu_s)."""
    return osc.core_search(c, wd, behav, method=METHOD, options=OPTIONS)


def ref_pwl(edges_s):
    """PWL text of the reference whose rising edges cross VDD/2 at the times in edges_s: the
    shared clock of redlib, each 20 ps edge started half an edge early."""
    return redlib.clock_pwl([t - 0.5 * redlib.TEDGE for t in edges_s])


def core_deck(c, band, vstart, ref_edges, t_en_ns, tstop_ns, behav, with_en, stop_ns=None,
              check=None, end_ns=None):
    """The whole core at N = 16 (template benches/loop_core.sp). ref_edges: the reference's
    rising edges (s), each crossing VDD/2 at its time. check = (t_check_ns, t_meas_ns, max_ppm):
    the run stops at t_check_ns, measures the divider's frequency over the 8 divider periods
    after t_meas_ns and goes on only if it lies below max_ppm above fref (an open loop keeps the
    release offset and ends there). end_ns: where the resumed run stops (END_AFTER after the
    last reference edge); tstop_ns stays the same in every core run, so the divider powers up
    alike."""
    lv = {}
    lv.update(bits(N, 5, "n"))
    lv.update(bits(band, 4, "band"))
    lv.update(bits(TRIM, 8, "trim"))
    lv.update(bits(8, 4, "pre_sel"))
    lv.update(red_en=1, pre_en=0, pre_step=0, bias_en=1)
    levels = {k: ("vdd" if b else "0") for k, b in lv.items()}
    vdd = c["vdd"]
    ref = f"PWL({ref_pwl(ref_edges)})" if with_en else "0"
    en = f"PWL(0 0 {t_en_ns:.6f}n 0 {t_en_ns + 0.02:.6f}n {{vdd}})" if with_en else "0"
    ics = " ".join(f"v({n})={vstart:.6f}" for n in lpf_ic_nodes() + preset_ic_nodes())
    # vctrl is held through the switch until 2 ns before en (to the end in the phase runs)
    t_rel = t_en_ns - 2.0 if with_en else tstop_ns + 1.0
    vh = 0.5 * vdd
    ctl = ["*"]
    if check:       # the pull-in check: a block of the locked run only
        tc, tm, max_ppm = check
        ctl = [f"meas tran pa when v(div)={vh} rise=1 td={tm}n",
               f"meas tran pb when v(div)={vh} rise=9 td={tm}n",
               f"let ppm = (8/(pb-pa)/{FREF} - 1)*1e6",
               'echo "@@ pull_ppm $&ppm"',
               f"if ppm < {max_ppm:.1f}",
               "  delete all"] + ([f"  stop when time > {end_ns}n"] if end_ns else []) + [
               "  resume", "else",
               '  echo "@@ pull_stop 1"', "end"]
    return kspice.fill(
        CORE_TEMPLATE, **levels, ramp_ps=f"{RAMP_PS}", ref=ref, en=en, vhold=f"{vstart:.6f}",
        t_rel=f"{t_rel:.6f}", t_rel_end=f"{t_rel + 0.01:.6f}", ic_filter=ics,
        ic_ring=ring_ic("xcore.r", vdd), method=METHOD,
        options=f"{OPTIONS} {FF_OPTIONS if c['process'] == 'ff' else ''}",
        stop_end=(f"stop when time > {stop_ns}n" if stop_ns else "*"),
        stop_check=(f"stop when time > {check[0]}n" if check else "*"),
        tstep=f"{step_ps(c)}", tstop=f"{tstop_ns}", check="\n".join(ctl))


def pulses_wider(t, v, level, width):
    r = edges(t, v, level, True)
    f = edges(t, v, level, False)
    n = 0
    for tr in r:
        later = f[f > tr]
        end = later[0] if len(later) else t[-1]
        if end - tr > width:
            n += 1
    if len(f) and (len(r) == 0 or f[0] < r[0]) and v[0] > level and f[0] - t[0] > width:
        n += 1          # high at the window's start
    return n


def window_figures(t, d, vh, t0, t1):
    """RV-14 and RV-11 figures over [t0, t1] of the locked run's waveform."""
    sel = (t >= t0) & (t <= t1)
    tt, out = t[sel], {}
    n2 = 0
    for col, nm in ((5, "up2"), (6, "dn2")):
        iv = high_intervals(tt, d[sel, col], vh)
        n2 += sum(1 for a, b in iv if b - a > 5e-12)
        out[f"{nm}_high_ps"] = sum(b - a for a, b in iv) * 1e12
    out["cp2"] = n2
    # up/upb and dn/dnb skew: the complement's crossing minus the true output's, at VDD/2,
    # for the turn-on and the turn-off edge of every pulse in the window (mean of each)
    for a, b, nm in ((8, 9, "up"), (10, 11, "dn")):
        ra, fa = edges(tt, d[sel, a], vh, True), edges(tt, d[sel, a], vh, False)
        rb, fb = edges(tt, d[sel, b], vh, True), edges(tt, d[sel, b], vh, False)
        # pairs within 50 ps only: a runt pulse whose complement does not cross has no skew
        on = [y for y in (fb[np.argmin(np.abs(fb - x))] - x for x in ra) if abs(y) < 50e-12]
        off = [y for y in (rb[np.argmin(np.abs(rb - x))] - x for x in fa) if abs(y) < 50e-12]
        print(f"{nm}/{nm}b: {len(ra)} pulses in the window, the complement crossing within "
              f"50 ps at {len(on)} turn-on and {len(off)} turn-off edges", flush=True)
        if on and off:
            out[f"{nm}_skew_on_ps"] = float(np.mean(on)) * 1e12
            out[f"{nm}_skew_off_ps"] = float(np.mean(off)) * 1e12
    pu = pulses(tt, d[sel, 8], vh)
    pd = pulses(tt, d[sel, 10], vh)
    ov = overlap(pu, pd)
    out["updn_overlap_ps"] = float(np.mean(ov)) * 1e12 if ov else 0.0
    return out


def run_bench(step):
    name, c = kspice.corner_from_args()
    wd = kspice.workdir("loop")
    behav = behav_list()
    print(f"loop bench at {name}; behavioural stand-ins: {', '.join(behav) or 'none'}; "
          f"step {step_ps(c)} ps ({METHOD})", flush=True)
    band, vstart, fstart, kvco, cpu = search(c, wd, behav)
    print(f"search: band {band}, vctrl {vstart:.4f} V gives {fstart / 1e9:.5f} GHz, "
          f"Kvco {kvco / 1e9:.3f} GHz/V", flush=True)
    vsearch = vstart
    # 3. divider phase with the loop open (vctrl held). The whole core's output frequency at the
    # searched vctrl can differ a little from the oscillator alone's: the phase run measures it
    # over its last FMEAS_NS and moves vctrl along the gain to the core's 4.0 GHz point; RV-12:
    # the locked run holds vctrl OFFSET_PPM of frequency above that point, the value the loop is
    # released from (only a working loop pulls it in), and measures that offset itself before
    # the release.
    dv = OFFSET_PPM * 1e-6 * FTARGET / kvco
    r = kspice.run(core_deck(c, band, vstart, [], T_EN_NS, TSTOP_NS, behav, False,
                             stop_ns=PHASE_NS), c, wd, name="phase", behav=behav, expect=["done"])
    cpu += r["_cpu_s"]
    d = read_wave(wd / "wave.txt")
    t, vdiv = d[:, 0], d[:, 2]
    ce = edges(t, d[:, 3], 0.5 * c["vdd"])
    ce = ce[ce > (PHASE_NS - FMEAS_NS) * 1e-9]
    if len(ce) < 20:
        raise kspice.BenchError("phase run: the output is not running")
    fcore = (len(ce) - 1) / (ce[-1] - ce[0])
    print(f"phase run: vctrl {vstart:.5f} V gives {fcore / 1e9:.5f} GHz in the core", flush=True)
    vphase = vstart
    vstart = vphase + (FTARGET - fcore) / kvco     # the core's 4.0 GHz point
    vrel = vstart + dv
    frel = fcore + kvco * (vrel - vphase)          # the output's frequency at vrel, by the gain
    with_step = (name in STEP_CORNERS) != (os.environ.get("KAVLIN_LOOP_STEP") == "0")
    # 4a. the step run, in its own folder and beside the rest of the bench (one ngspice process
    # each): the phase run's deck until vctrl is released (held at vphase, so its divider edges
    # are the phase run's), the reference's rising edges placed on them, en raised on a falling
    # reference edge; STEP_SETTLE cycles, the STEP_BASE-cycle pre-step window, then the
    # reference advanced by 100 ps and RESP_CYCLES cycles of the response
    step_box = {}
    if with_step:
        de_p = edges(t, vdiv, 0.5 * c["vdd"])
        if len(de_p) < 2:
            raise kspice.BenchError("phase run: fewer than two divider edges")
        tdiv_s = N / fcore
        k_s = math.ceil((T_EN_NS * 1e-9 + 0.5 * TREF - de_p[-1]) / tdiv_s)
        ts_first = de_p[-1] + k_s * tdiv_s
        ts_en = ts_first - 0.5 * TREF
        s_edges = [ts_first + i * TREF - (STEP_S if i >= I_STEP_S else 0.0)
                   for i in range(N_EDGES_S)]
        s_end_ns = (s_edges[-1] + END_AFTER) * 1e9
        wd_s = wd / "step"
        wd_s.mkdir(exist_ok=True)
        s_deck = core_deck(c, band, vphase, s_edges, ts_en * 1e9, TSTOP_NS, behav, True,
                           stop_ns=s_end_ns)

        def step_run():
            try:
                step_box["r"] = kspice.run(s_deck, c, wd_s, name="step", behav=behav,
                                           expect=["done"],
                                           on_start=lambda p: step_box.update(proc=p))
            except BaseException as e:     # noqa: BLE001  (re-raised in the main thread)
                step_box["err"] = e

        step_thread = threading.Thread(target=step_run)
        step_thread.start()
        step.update(thread=step_thread, box=step_box)   # main() stops it if this returns early
    else:
        step_thread = None
        print(f"no reference step at {name} (KAVLIN_LOOP_STEP=0): only the locked run",
              flush=True)
    # The locked run holds vctrl at vrel from the start, and the divider powers up from the
    # supply ramp in whatever state the oscillator's first cycles leave it: at another vctrl it
    # can resolve into another state (at ff with the doubled wire load the first divider edge
    # came 995 ps early when it was predicted from the phase run at vstart by the frequency
    # ratio; note on the loop's divider phase). So a second phase run holds vctrl at vrel: the
    # same deck as the locked run until vctrl is released, so its divider edges are the locked
    # run's, and its period is N over the output frequency it measures (the first intervals,
    # while the divider powers up, are not periods).
    r = kspice.run(core_deck(c, band, vrel, [], T_EN_NS, TSTOP_NS, behav, False,
                             stop_ns=PHASE_NS), c, wd, name="phase_rel", behav=behav,
                   expect=["done"])
    cpu += r["_cpu_s"]
    d = read_wave(wd / "wave.txt")
    t = d[:, 0]
    ce = edges(t, d[:, 3], 0.5 * c["vdd"])
    ce = ce[ce > (PHASE_NS - FMEAS_NS) * 1e-9]
    if len(ce) < 20:
        raise kspice.BenchError("phase run at the release point: the output is not running")
    frel_meas = (len(ce) - 1) / (ce[-1] - ce[0])
    de = edges(t, d[:, 2], 0.5 * c["vdd"])
    if len(de) < 2:
        raise kspice.BenchError("phase run at the release point: fewer than two divider edges")
    print(f"phase run at the release point: vctrl {vrel:.5f} V gives {frel_meas / 1e9:.5f} GHz "
          f"(by the gain {frel / 1e9:.5f}); last divider edge at {de[-1] * 1e9:.4f} ns",
          flush=True)
    de_rel = de[-1]
    tdiv = N / frel_meas
    # the first reference rising edge after en (en rises on a falling reference edge, half a
    # period before) is placed on the divider's predicted edge
    k = math.ceil((T_EN_NS * 1e-9 + 0.5 * TREF - de_rel) / tdiv)
    t_first = de_rel + k * tdiv
    t_en = t_first - 0.5 * TREF
    i_w0, n_edges = I_W0, I_STEP
    ref_edges = [t_first + i * TREF for i in range(n_edges)]
    # the pull-in check: 8 divider periods ending CHECK_NS after en
    t_check = t_en + CHECK_NS * 1e-9 + 0.5e-9
    tstop = TSTOP_NS * 1e-9
    end_ns = (ref_edges[-1] + END_AFTER) * 1e9
    # 4b. the locked run: pull-in (its check) and the window
    check = (t_check * 1e9, t_check * 1e9 - 33.0, CHECK_FRAC * OFFSET_PPM)
    r = kspice.run(core_deck(c, band, vrel, ref_edges, t_en * 1e9, tstop * 1e9, behav, True,
                             check=check, end_ns=end_ns),
                   c, wd, name="locked", behav=behav, expect=["done", "pull_ppm"])
    cpu += r["_cpu_s"]
    d = read_wave(wd / "wave.txt")
    t = d[:, 0]
    vh = 0.5 * c["vdd"]
    # the release offset: the output's frequency over the FMEAS_NS before vctrl is released
    t_rel = t_en - 2e-9
    ce = edges(t, d[:, 3], vh)
    ce = ce[(ce > t_rel - FMEAS_NS * 1e-9) & (ce < t_rel)]
    if len(ce) < 20:
        raise kspice.BenchError("locked run: the output is not running before the release")
    rel_ppm = ((len(ce) - 1) / (ce[-1] - ce[0]) / FTARGET - 1) * 1e6
    de = edges(t, d[:, 2], vh)
    de = de[de > t_en]
    print(f"locked run: released at {rel_ppm:+.0f} ppm; the first divider edge after en came "
          f"{(de[0] - t_first) * 1e12:+.1f} ps after the reference's", flush=True)
    kspice.figure("band", band, "{:d}")
    kspice.figure("vctrl_start_v", vstart)
    kspice.figure("kvco_ghz_per_v", kvco / 1e9)
    kspice.figure("release_offset_mv", dv * 1e3)
    kspice.figure("release_offset_ppm", rel_ppm)
    kspice.figure("pull_ppm", r["pull_ppm"])
    if "pull_stop" in r:
        print(f"not pulled in: the divider is {r['pull_ppm']:+.0f} ppm above fref at "
              f"{CHECK_NS:.0f} ns after en (limit {check[2]:+.0f}); the run ended there",
              flush=True)
        if step_thread:
            print("the step run is stopped: a loop that does not pull in has no step response",
                  flush=True)
        kspice.figure("locked", 0, "{:d}")
        kspice.figure("cpu_min", cpu / 60)
        return
    # RV-8: the oscillator at the searched lock point under the loop's method and step against
    # trap at 1 ps (the same short deck, 24 cycles measured after 12)
    (fg,), t1 = osc_freq(c, wd, band, [vsearch], behav, "rv8_gear", rises=(12, 36),
                         f_est=fstart, margin=0.95)
    (ft,), t2 = osc_freq(c, wd, band, [vsearch], behav, "rv8_trap", method="trap", step=1.0,
                         rises=(12, 36), f_est=fstart, margin=0.95)
    cpu += t1 + t2
    kspice.figure("f_gear_ghz", fg / 1e9, "{:.5f}")
    kspice.figure("f_trap_1ps_ghz", ft / 1e9, "{:.5f}")
    kspice.figure("gear_vs_trap_pct", (fg / ft - 1) * 100)
    re_ = edges(t, d[:, 1], vh)
    de = edges(t, d[:, 2], vh)
    ce = edges(t, d[:, 3], vh)
    if len(re_) != n_edges:
        raise kspice.BenchError(f"locked run: {len(re_)} reference edges, {n_edges} placed")
    offs = pair_offsets(re_, de)
    win = offs[i_w0:i_w0 + LOCK_CYCLES + 1]
    t0, t1 = re_[i_w0], re_[i_w0 + LOCK_CYCLES]
    mean_off = float(np.mean(win))
    spread = float(np.max(np.abs(win - mean_off)))
    drift = float(np.mean(win[-8:]) - np.mean(win[:8]))
    cw = ce[(ce >= t0) & (ce <= t1)]
    fout = (len(cw) - 1) / (cw[-1] - cw[0])
    ppm = (fout / FTARGET - 1) * 1e6
    locked = int(spread <= 20e-12 and abs(ppm) <= 100)
    sel = (t >= t0) & (t <= t1)
    pmw = float(np.trapezoid(-d[sel, 7], t[sel]) / (t1 - t0) * c["vdd"] * 1e3)
    wf = window_figures(t, d, vh, t0, t1)
    # the pull-in: from en to the first reference cycle after which every edge to the window's
    # end stays within +-20 ps of the window's mean offset
    bad = np.nonzero(np.abs(offs - mean_off) > 20e-12)[0]
    k0 = bad[-1] + 1 if len(bad) else 0
    if k0 < len(offs):
        pull_in = (re_[k0] - t_en) * 1e6
    else:       # never within +-20 ps of the window's mean: not locked
        pull_in = None
        print("pull-in: the last edge of the window is still more than 20 ps from the "
              "window's mean offset (no pull_in_us)", flush=True)
    pull_peak = float(np.max(np.abs(offs - mean_off))) * 1e12
    np.savetxt(wd / "lock_offsets.csv", np.column_stack([re_ - t_en, offs]), delimiter=",",
               header="t_after_en_s,div_minus_ref_s", comments="")
    (wd / "lock_meta.txt").write_text(
        f"{t_en:.12e}\nloop bench, corner {name}, N = {N}, band {band}; "
        f"stand-ins: {', '.join(behav) or 'none'}; locked = {locked}\n"
        f"{t0 - t_en:.12e} {t1 - t_en:.12e} nan\n")
    print(f"window {(t0 - t_en) * 1e9:.0f} to {(t1 - t_en) * 1e9:.0f} ns after en: offset mean "
          f"{mean_off * 1e12:.2f} ps, spread +-{spread * 1e12:.2f} ps, drift "
          f"{drift * 1e12:+.2f} ps, fout {fout / 1e9:.6f} GHz ({ppm:+.1f} ppm)", flush=True)
    kspice.figure("locked", locked, "{:d}")
    if pull_in is not None:
        kspice.figure("pull_in_us", pull_in)
    kspice.figure("pull_peak_ps", pull_peak)
    kspice.figure("offset_ps", mean_off * 1e12)
    kspice.figure("offset_spread_ps", spread * 1e12)
    kspice.figure("offset_drift_ps", drift * 1e12)
    kspice.figure("freq_error_ppm", ppm)
    kspice.figure("power_mw", pmw)
    if locked:
        kspice.figure("cp2_pulses_locked", wf["cp2"], "{:d}")
    for k in ("up2_high_ps", "dn2_high_ps", "up_skew_on_ps", "up_skew_off_ps", "dn_skew_on_ps",
              "dn_skew_off_ps", "updn_overlap_ps"):
        if k in wf:
            kspice.figure(k, wf[k])
    if not with_step:
        kspice.figure("cpu_min", cpu / 60)
        return
    # item 5: the 100 ps step, from the step run. e[k] = divider edge - reference edge of the
    # k-th advanced reference cycle, less the mean offset of its pre-step window (the static
    # error is not the response); the step is judged only from a locked pre-step window
    step_thread.join()
    if "err" in step_box:
        raise step_box["err"]
    cpu += step_box["r"]["_cpu_s"]
    ds = read_wave(wd_s / "wave.txt")
    ts = ds[:, 0]
    rs = edges(ts, ds[:, 1], vh)
    if len(rs) != N_EDGES_S:
        raise kspice.BenchError(f"step run: {len(rs)} reference edges, {N_EDGES_S} placed")
    offs_s = pair_offsets(rs, edges(ts, ds[:, 2], vh))
    base = offs_s[I_B0:I_B0 + STEP_BASE + 1]
    base_mean = float(np.mean(base))
    base_spread = float(np.max(np.abs(base - base_mean)))
    base_drift = float(np.mean(base[-4:]) - np.mean(base[:4]))
    s_peak = float(np.max(np.abs(offs_s[:I_STEP_S] - base_mean)))
    np.savetxt(wd_s / "step_offsets.csv", np.column_stack([rs - ts_en, offs_s]), delimiter=",",
               header="t_after_en_s,div_minus_ref_s", comments="")
    print(f"step run: released at the phase run's vctrl {vphase:.5f} V (the core's 4.0 GHz point "
          f"{vstart:.5f} V); pre-step window {(rs[I_B0] - ts_en) * 1e9:.0f} to "
          f"{(rs[I_B0 + STEP_BASE] - ts_en) * 1e9:.0f} ns after en: offset mean "
          f"{base_mean * 1e12:.2f} ps, spread +-{base_spread * 1e12:.2f} ps, drift "
          f"{base_drift * 1e12:+.2f} ps (last 4 cycles less first 4); largest excursion "
          f"before the step {s_peak * 1e12:.2f} ps", flush=True)
    kspice.figure("step_base_spread_ps", base_spread * 1e12)
    kspice.figure("step_base_drift_ps", base_drift * 1e12)
    if base_spread > 20e-12:
        raise kspice.BenchError(f"step run: not locked before the step (pre-step spread "
                                f"+-{base_spread * 1e12:.2f} ps, limit 20): no step response")
    e_tr = offs_s[I_STEP_S:I_STEP_S + RESP_CYCLES] - base_mean
    kspice.figure("step_peak_ps", float(np.max(np.abs(e_tr))) * 1e12)
    kspice.figure("step_e_end_ps", float(e_tr[-1]) * 1e12)
    # the same step in the model, its parameters measured in this run at this corner
    import modelrun
    mp = modelrun.measure_step_params(c, wd / "model", band, vstart)
    cpu += mp.get("cpu_s", 0.0)
    m = modelrun.step_response(mp, n=N, band=band, trim=TRIM, step_ps=STEP_S * 1e12,
                               cycles=RESP_CYCLES, vlock=vstart, wd=wd / "model", full=True)
    e_m = np.asarray(m["e"]) - float(np.mean(m["baseline"]))
    err = 100 * float(np.max(np.abs(e_m - e_tr))) / float(np.max(np.abs(e_tr)))
    np.savetxt(wd / f"step_{name}.csv", np.column_stack([np.arange(RESP_CYCLES), e_tr, e_m]),
               delimiter=",", header="k,e_transistor_s,e_model_s", comments="")
    kspice.figure("model_peak_ps", float(np.max(np.abs(e_m))) * 1e12)
    kspice.figure("step_error_pct", err)
    kspice.figure("cpu_min", cpu / 60)


def main():
    """The bench; whatever way it ends (the open loop's early return, a failed run or measure),
    a step run still going is stopped, so that neither its CPU nor the wait for its thread
    outlives the outcome."""
    step = {}
    try:
        run_bench(step)
    finally:
        stop_step(step.get("thread"), step.get("box", {}))


def stop_step(thread, box):
    """Stop the step run (its ngspice process, if it still runs) and wait for its thread."""
    if thread is None:
        return
    p = box.get("proc")
    while p is None and thread.is_alive():     # not started yet: wait for its process
        thread.join(0.2)
        p = box.get("proc")
    if p is not None and p.poll() is None:
        p.terminate()
    thread.join()


if __name__ == "__main__":
    try:
        main()
    except kspice.BenchError as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
