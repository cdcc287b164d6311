#!/usr/bin/env python3
"""Bench `pump`: the detector-and-pump loop under mismatch, at one corner (specification rows
static_phase_error and reference_spur; design review DR-8, DR-10, RV-4, RV-6, RV-7, RV-13).

Decks: one ngspice deck per run, each kind a template beside this script (pump_dc.sp,
pump_open.sp, pump_loop.sp; the oscillator search's, benches/lib/osc_fixed.sp, is
benches/lib/osc.py's) that this script fills in with the numbers it found
(v0, Kvco, the start, the attempt's step, hold and gmin) and its generated blocks (the settling
test's control lines, the sweeps' and the draws' echo lines), run through kspice's header with
the seed's cell netlist.

Circuit (blocks from the cell netlist): the transistor red, pfd,
cp_main (trim at the power-up code 160), cp_amp, cp_aux, lpf, bias (bias_en = 1; ib0, ib1,
ib2 to cp_main, cp_amp, preset) and the DISABLED preset (pre_en = 0, pre_sel = 8, pre_step = 0,
its switched capacitor's clock gated off by pre_en: its leak is on vctrl), red_en = 1, closed
through
behavioural parts of this deck (B-sources, never in spice/):
  oscillator: phase x (output cycles beyond F0 t) integrates Kvco (vctrl - v0); C = 1 pF,
      I = 0.1 pF x Kvco (vctrl - v0), so v(nx) = x / 10;
  divider: ideal divide-by-16 of that phase, div = VDD/2 (1 + tanh(50 sin(2 pi (F0 (t - T0) +
      10 v(nx)) / 16))), a rising edge where the divided phase is whole;
  reference: ideal 250 MHz, 20 ps edges (a PULSE source; it crosses VDD/2 10 ps after it starts).
Kvco and v0 are the transistor oscillator's local gain and 4.0 GHz point at THIS corner
(RV-6), measured at the start of the run by a short oscillator search like the loop bench's:
ring + bank + d2s with 21 fF, vctrl from an ideal source, gear at 5 ps; band by binary search at
0.50 VDD (nearest of the two bracketing bands), v0 by a secant in that band (within 200 ppm of
4.0 GHz), Kvco from the frequencies at v0 -+ 15 mV (RV-1: the local slope at the lock point).

Mismatch: seeds 1..30. Each seed gives every transistor instance of every cell in the loop
(red, pfd, cp_main, cp_amp, cp_aux, bias, preset) its own threshold offset, the BSIM-CMG
instance parameter delvtrand, Gaussian with SIGMA_VT = 10 mV (the specification's conditions);
a device drawn as k parallel instances has k lines and so k draws. The draw of an instance comes
from numpy's generator seeded with (seed, crc32 of "cell.instance"): fixed for a seed, and the
same instance keeps its draw when other devices are added. The bench checks, in every seed's
loop run, that the values ngspice reports for six instances in five cells are the drawn ones
and that they differ from one another (a deck that ignored the parameter, or gave every
instance one value, fails). The nominal run (seed 0) has no offsets (RV-4).

Per seed, four ngspice runs (at most JOBS = 6 ngspice processes at once, one thread each, at nice 19):
  dc:   cp_main (code 160) with cp_amp on its dump node, ib from ideal 5 uA sources, vctrl an
        ideal source swept 0.20 to 0.50 V in 50 mV steps (DC sweeps): up current with up held,
        down current with dn held, dump - vctrl with both idle (the amplifier's offset); and
        the idle cp_aux and the disabled preset on ideal sources at v0 (their leaks); and a
        copy of cp_main and cp_amp biased by the transistor bias cell, as in the loop, at v0:
        its up and down currents (two operating points).
  open: the loop's deck with vctrl held at v0 by an ideal source and the divider's phase fixed
        (x constant), 4 reference cycles: the net charge per cycle into vctrl over cycles 2 and
        3 (en rises before cycle 1; with nothing moving, each cycle after it repeats the one
        before, and the run checks that its two cycles' charges agree within Iup x 0.5 ps,
        or it is repeated with the next attempt; a power-up attempt measures cycles 14 and 15,
        after the bias has started), once at e = 0 and once at e1 = Q / Iup(v0) (open2); the
        secant through the two charges gives the predicted locked offset e_pred (Q integrated
        by the script over the written current). It only places the start.
  loop: the closed loop started at its predicted lock (vctrl held at v0 through a 10 kOhm
        switch for the operating point (30 kOhm in one retry), its source raised by
        the current the open run's operating point drew at v0 times that resistance (the dc
        run's static leak in a power-up start), and released at 0.1 ns, so the filter's
        capacitors start at v0;
        the divider's edges e_pred after the reference's; the preset's step network at vctrl by
        .ic as in the loop bench; en raised on a falling reference edge), then 96 settling
        cycles at most and the 64-cycle window.
Settling test (limits by count of cycles; one test, the run's own): with e_k the divider edge
minus the reference edge of cycle k (both at VDD/2, ngspice measures of the run), the mean of
the last 8 settling cycles and the mean of the 8 before them differ by less than 0.05 ps, and
the window's first and last 16-cycle means differ by less than 0.1 ps. The run applies the test
in its control language when it reaches the end of the window for S = 16, 24, ..., 96 settling
cycles and ends at the first S that passes (a run that settles in 16 cycles is 81 reference
periods long, not 161); it prints that S, its verdict and its two drifts, and the script
places the window there and takes the verdict as printed. The drifts the script computes from
the written waves are printed beside them in the log only (the two once disagreed at the limit:
0.1002 ps against the run's pass). A seed that does not pass at S = 96, or whose divider edges
lie more than a quarter period from the reference's in the window (not locked), is counted in
the figure unsettled_seeds; its window's mean error still enters spe_worst_ps.
Numerical retries: a run whose operating point or time step fails, or whose own check fails
(the open run's two cycles), is repeated with the next of ATTEMPTS (start, largest step, hold
resistance, gmin), each named in the log with its reason. A singular-matrix warning of the
operating point that ngspice's gmin or source stepping then resolves is not a failure (the
runner's op_recovered: the warnings before the stepping's "completed" note; one in the
transient still is); every expected measure must exist. A stalled time step
("Timestep too small" at a divider edge that lies away from the reference's breakpoints) is
first repeated from the same start with a 10 ps largest step (FINE_STEP); one that fails them
all fails the bench. The fourth and fifth attempts are the power-up start: no operating point (`uic`), every
node at 0 V but the filter, vctrl, dump, the oscillator's phase and the preset's step network
(.ic at v0), the supplies and logic levels ramped from 0 V in 50 ps, vctrl held at v0 until
2.5 ns and en raised at 3.1 ns as always. At ff (-40 C) the operating point of the detectors'
dynamic nodes is nearly singular for most netlists (note on the pump bench's operating point);
the circuit starts from power-up there, and each seed's log line names its start.

Cost (per seed: dc about 1.5 CPU s, each open run about 4, loop about 0.8 CPU s a reference cycle at tt):
the loop run is almost all of it, about 200 time points a cycle, nearly all within 100 ps after
each reference edge where the detectors and the pumps switch (and, until the preset's clock
was gated by its enable, its switched capacitor)
(steps of 0.1 to 2 ps set by ngspice's truncation-error control); between the edges the step is
already the 200 ps cap. The 64-cycle window, the settling cycles and the 31 runs set the rest.
Measured (nominal seed at tt, ngspice's rusage, printed for every seed): 210 accepted time
points a cycle, 3.7 Newton iterations a point, 4.2 ms a point, 90 % of it the evaluation of the
256 BSIM-CMG instances (3.9 us each); the floor the definition sets, 31 runs x (64 + at least 16
settling + 2.5) cycles, is about 43 CPU minutes a corner (note on the pump bench's third attempt).

Figures (each from the 64-cycle window of the loop run):
  spe_worst_ps    worst |mean e_k| over the 30 seeds (row static_phase_error). Catches: a dead or
                  one-sided pump (the loop never locks: a window error of up to a half period,
                  and the seed counted in unsettled_seeds); a large leak on vctrl or an up/down mismatch
                  (the error grows as leak Tref / Icp and mismatch x reset width).
  spe_seed_worst  the seed of spe_worst_ps.
  spe_nominal_ps  mean e_k of the run with no mismatch (RV-4). Catches a systematic offset:
                  charge injection, skew between up and upb, a leak.
  ref_spur_dbc    worst over the seeds of 20 log10(Kvco A / (2 fref)), A the amplitude of
                  vctrl's component at fref over the window (row reference_spur), vctrl taken
                  on a uniform 0.25 ps grid with its mean removed. Catches a
                  pump pulse too wide or too unbalanced, a too small C2, a disabled preset
                  whose switched capacitor still switches (RV-19).
  spur_nominal_dbc the same with no mismatch.
  spe_spread_ps   standard deviation of the error over the 30 seeds. A netlist whose seeds
                  change nothing (every seed equal) gives 0 and fails the bench's own check.
  match_worst_pct worst over the seeds and over vctrl 0.20 to 0.45 V (code 160) of
                  |Iup - Idn| / mean (RV-7, DR-8's 5 %). Catches an unmatched pump or a servo
                  that does not hold the replica.
  match_lock_worst_pct the same at the lock point v0 only.
  amp_offset_worst_mv worst over the seeds and over vctrl 0.20 to 0.50 V of |dump - vctrl|
                  (cp_amp's offset with its seed; RV-7, DR-8's 12 mV).
  leak_worst_na   worst over the seeds of |static leak| drawn from vctrl at v0 by the idle
                  cp_aux and the disabled preset together (dc run, reference static; RV-13).
                  Catches a series device or a switch left leaking; the preset's switched-
                  capacitor path is not in it (the loop run has it).
  kvco_ghz_per_v, v0_v, band, f0_ghz: the oscillator search at this corner (RV-6).
  icp_bias_nominal_ua, icp_bias_ratio_worst_pct, icp_bias_min_ua, match_bias_lock_worst_pct:
                  the dc run's currents at v0 with the transistor bias cell: the nominal run's
                  mean of up and down; the worst deviation of a seed's up or down current from
                  the same seed's with ideal 5 uA sources (the bias cell's own error, the
                  corner's resistor and temperature included); the least of them; the worst
                  up/down match. Catches a bias whose output collapses under a seed's draws
                  (RV-23, RV-27), which the ideal sources of the sweeps cannot show.
  unsettled_seeds the runs (nominal and seeds) that failed the settling test at S = 96 or did not
                  lock (own row pump_settled, at most 0). Catches a drifting or unlocked loop,
                  and a loop still in its tail after 96 cycles (its window's mean is not yet
                  its static error).
  drifting_seeds  those of them that are not in a tail: locked runs whose last three steps
                  between successive 8-cycle means of the run are on average not smaller than
                  the three before them (24 cycles earlier), and runs that did not lock (the
                  log names each unsettled run's kind). A tail is told from a drift here; both
                  stay unsettled.
  failures        the bench's own checks that failed, listed in the log (own row pump_checks, at
                  most 0): delvtrand not reaching the instances, fewer than 63 UP pulses in a
                  window, the second pump active in a window, every seed the same error, a
                  seed's up or down current with the bias cell below half of its current from
                  the ideal sources.
The share of each term at the worst seed (DR-8's test) is printed in the log: current mismatch
-(Iup - Idn)/Iup x the UP/DN overlap (reset pulse) measured in that run, leak -I Tref / Iup,
and the rest (injection, the dump node's excursion, delay mismatch) as the remainder.

The bench exits non-zero when a simulation fails all its retries or a measure is missing or
not finite; an unsettled seed or a failed check is a figure (above), so that every seed's figures
are printed.
"""
import concurrent.futures as cf
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import kspice  # noqa: E402
import redlib  # noqa: E402
import mismatch  # noqa: E402
import osc  # noqa: E402  (the oscillator search)
from mismatch import SIGMA_VT  # noqa: E402
import numpy as np  # noqa: E402

T = redlib.TREF
FREF = 1 / T
N = 16
F0 = N * FREF
TRIM = 160                   # the code the deck templates' trim sources set (printed)
T0 = 1e-9                    # first rising reference edge starts here
SEEDS = list(range(1, 31))
WINDOW = 64                  # locked reference cycles (specification)
S_MAX = 96                   # most settling cycles of the loop run (one run: it ends at the
                             # first placement S = 16, 24, ... that passes the settling test)
S_FIRST, S_STEP = 16, 8      # window placements tried in a run: 16, 24, ... settling cycles
BIAS_ICP_MIN = 0.5           # a check: each seed's up and down currents at v0 with the transistor
                             # bias cell at least half of the same seed's from the ideal 5 uA
                             # sources (the down current that vanished at ff under mismatch,
                             # design review RV-23, was the bias's collapse, RV-27). The ratio
                             # leaves out the DAC's single-instance bits, which alone put the
                             # up and down currents between 20.7 and 122.3 uA over the 31 runs
                             # at ff (this bench's dc deck by hand, 2026-12-25)
OPEN_FIRST = 2               # open run: en at cycle 1, the charge of cycles 2 and 3
OPEN_FIRST_PU = 14           # a power-up open run: the charge of cycles 14 and 15, after the
                             # bias has started (bias_mc: 90 % within 8.3 periods at ff, 7.5 at
                             # tt, 5.9 at ss from the supply ramp; clean-clone run of 48bee48)
OPEN_REPEAT_PS = 0.5         # the two measured cycles of an open run differ by less than
                             # Iup(v0) x 0.5 ps of charge, or the run is not periodic yet
JOBS = int(os.environ.get("KAVLIN_PUMP_JOBS", "6"))   # ngspice processes at once, each in its own
                             # run folder: six, so that the corners left at the end of the
                             # sign-off fill the cores the other benches free (at three a corner,
                             # the last 40 minutes of the clean-clone run of 24019ee ran on three
                             # to six of the eight cores: design review RV-24)
NICE = 19                    # the bench and its ngspice runs yield the cores to the sign-off's
                             # other benches, the loop's runs first (its step run at ff is the
                             # run's longest single path): at nice 19 a process weighs 15 against
                             # nice 0's 1024 in the kernel's scheduler, so the three corners'
                             # 18 processes take about 3 % of the cores from eight busy runs
                             # (at nice 10, weight 110, three processes a corner took about 11 %)
MIX_CELLS = ["red", "pfd", "cp_main", "cp_amp", "cp_aux", "bias", "preset"]
LOOP_CELLS = MIX_CELLS + ["lpf"]
CHECK_DEVS = ["xpfd.nup1", "xpfd.ndn1", "xcp.npu1", "xcp.nn1", "xamp.nmn1", "xred.ngp1"]
CPU = {}                     # CPU seconds of each ngspice run, by its folder
VSWEEP = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
HERE = pathlib.Path(__file__).resolve().parent
# the deck templates this script fills in, one a deck kind (read once: every run uses the same)
DC_TEMPLATE = (HERE / "pump_dc.sp").read_text()
OPEN_TEMPLATE = (HERE / "pump_open.sp").read_text()
LOOP_TEMPLATE = (HERE / "pump_loop.sp").read_text()


# ---------------------------------------------------------------- runner and draws (benches/lib/mismatch.py)
def run_deck(body, c, wd, name, netlist, parents=(), expect=(), tolerate=None,
             op_singular=False):
    """mismatch.run_deck with this bench's CPU ledger."""
    return mismatch.run_deck(body, c, wd, name, netlist, CPU, parents=parents, expect=expect,
                             tolerate=tolerate, op_singular=op_singular)


def with_offsets(netlist, seed):
    """The netlist with delvtrand on every transistor of MIX_CELLS, and {"cell.inst": value}."""
    return mismatch.with_offsets(netlist, seed, MIX_CELLS)


def inst_key(dev):
    """'xpfd.nup1' -> 'pfd.nup1' (the deck's instance names)."""
    x, d = dev.split(".")
    return {"xpfd": "pfd", "xcp": "cp_main", "xamp": "cp_amp", "xred": "red"}[x] + "." + d


# ---------------------------------------------------------------- oscillator search (RV-6)
def search(c, wd, netlist):
    """The oscillator search (benches/lib/osc.py) with this bench's settings: the fixed deck, gear
    at 5 ps for 4 ns, the frequency of the output's rising edges after 1 ns, the leaf netlist
    given (mismatch's runner, this bench's CPU ledger); band by bisection, a secant of at most 4
    steps clamped 100 mV inside the rails that must end within 2e-4 of F0, the gain from
    +-15 mV (each pair on two threads). Returns (band, vctrl, f, kvco)."""
    probe = osc.Fixed(c, wd, read="wave", method="gear", step_ps=5, options="rshunt=1e10",
                      netlist=netlist, ledger=CPU, tstop_ns=4, skip_s=1e-9, jobs=2)
    r = osc.search(F0, c["vdd"],
                   fmid=lambda b, fm: probe.freqs(b, [0.5 * c["vdd"]], f"b{b}")[0],
                   at=lambda b, vs, tag, g: probe.freqs(b, vs, tag),
                   band="bisect", point="secant", secant_iters=4, secant_clamp=0.10,
                   secant_strict=True)
    print(f"# search: f(0.50 VDD) by band {', '.join(f'{k}: {v / 1e9:.3f}' for k, v in sorted(r['fmid'].items()))} GHz",
          flush=True)
    return r["band"], r["v"], r["f"], r["kvco"]


# ---------------------------------------------------------------- decks
def loop_common(gmin):
    """The values the open and loop decks share (the sources, the reference, the divider's
    F0, T0 and N, the options line)."""
    return dict(en_from=f"{T0 + T / 2 + 0.1e-9:.6e}", en_to=f"{T0 + T / 2 + 0.12e-9:.6e}",
                brk_delay=f"{T0 - 50e-12:.6e}", brk_high=f"{T / 2 - 1e-12:.6e}", tref=f"{T:.6e}",
                ref_delay=f"{T0:.6e}", ref_high=f"{T / 2 - 20e-12:.6e}",
                f0=f"{F0:.6e}", t0=f"{T0}", n=f"{N}",
                gmin=gmin, options=os.environ.get("KAVLIN_PUMP_OPTIONS", ""))


def x_of(e):
    """Oscillator phase x (output cycles) that puts the divider's VDD/2 crossing e after the
    reference's (which is 10 ps after the PULSE starts)."""
    return -F0 * (10e-12 + e)


def lpf_nodes(netlist):
    sub = kspice._subckts(netlist).get("lpf")
    if not sub:
        raise kspice.BenchError("no lpf cell in the netlist")
    ports = sub.splitlines()[0].split()[2:]
    nodes = set()
    for line in sub.splitlines():
        tk = line.split()
        if tk and tk[0][0].upper() == "C" and not tk[0].lower().startswith("cw_"):
            nodes |= {n for n in tk[1:3] if n not in ports and n != "0"}
    return [f"xlpf.{n}" for n in sorted(nodes)]


def preset_nodes(netlist):
    """The disabled preset's step network sits at vctrl in steady state (the reference has been
    switching it all along); it starts there, as in the loop bench."""
    sub = kspice._subckts(netlist).get("preset", "")
    for n in ("c", "m", "fb"):
        if not re.search(rf"\s{n}\s", sub):
            raise kspice.BenchError(f"preset has no node {n} to start at vctrl")
    return ["xpre.c", "xpre.m", "xpre.fb"]


def preset_ics(netlist, v0):
    """.ic of the preset's step network: c at vctrl, m and fb both 0.5 mV below it (three equal
    values stop the operating point at ff). m and fb are equal because they are joined by Rstep
    (56 kOhm) and fb is coupled to vctrl by Cff (0.5 pF): started 0.5 mV apart (m at 0.5, fb at
    1 mV below, as before), they equalised over about 10 cycles after the release and fb's
    140 uV rise moved charge through Cff into the open run's measured charge (cycle 2 read
    -3.3e-17 C against the -1.9e-17 C of cycles 12 to 15, nominal seed at tt) and into
    the loop run's first cycles (note on the settling start). With nothing switching in the
    disabled preset, c (between the two open gates) only drifts by its leak."""
    return " ".join(f"v({n})={v0 - d:.7f}" for n, d in zip(preset_nodes(netlist),
                                                           (0.0, 0.5e-3, 0.5e-3)))


def open_cycles(st):
    """The first of the two measured cycles of an open run with start `st`, and its stop."""
    first = OPEN_FIRST_PU if st == "power-up" else OPEN_FIRST
    return first, T0 + (first + 2) * T


def open_body(c, v0, kvco, e, netlist, tmax, gmin, st):
    """The open deck (benches/pump_open.sp): vctrl held at v0 by an ideal source, divider phase
    fixed: net charge per cycle over two cycles (2 and 3 from an operating point, 14 and 15 from
    power-up, when the bias has started)."""
    first, tstop = open_cycles(st)
    a, b = T0 + first * T - 0.5 * T, T0 + (first + 1) * T + 0.5 * T   # falling edge to edge
    ics = preset_ics(netlist, v0)
    return "\n" + kspice.fill(OPEN_TEMPLATE, phase=f"{x_of(e):.6e}", v0=f"{v0:.6f}", ics=ics,
                              tstop=f"{tstop:.6e}", tmax=f"{tmax:.4e}", q_from=f"{a:.6e}",
                              q_to=f"{b:.6e}", **loop_common(gmin))


def open_charges(wd, st):
    """Net charge into vctrl of each of the two measured cycles of an open run (C; > 0: the
    hold source delivers it), the trapezoid over ngspice's own time points of the written
    i(Vmeas) (ngspice's integ measure of the same current once read 8 times the charge of a
    cycle: note on the settling start). The cycles' ends are interpolated."""
    w = redlib.read_wave(wd / "qwave.txt", ["i"])
    first, _ = open_cycles(st)
    t = w["t"]
    out = []
    for k in (first, first + 1):
        a, b = T0 + k * T - 0.5 * T, T0 + k * T + 0.5 * T
        if t[0] > a or t[-1] < b:
            raise kspice.BenchError(f"{wd}: the written current does not cover cycle {k}")
        m = (t > a) & (t < b)
        tt = np.concatenate(([a], t[m], [b]))
        out.append(float(np.trapezoid(np.interp(tt, t, w["i"]), tt)))
    return out


def open_charge(wd, st):
    """Net charge per cycle of an open run: the mean of its two measured cycles."""
    return float(np.mean(open_charges(wd, st)))


def open_periodic(wd, st, iu0):
    """The open run's check: with nothing moving, each cycle after en repeats the one before,
    so its two measured cycles carry the same charge (within 2.4e-18 C in every run from an
    operating point of the clean-clone run of 48bee48, where the power-up runs of seeds 4, 25
    and 26 at ff, measured at cycles 2 and 3 while the bias was still starting, differed by
    3.0e-15 to 4.7e-15 C and placed the loop's start 88 to 201 ps off its lock: note on the
    pump bench's open runs at power-up). A run that fails it is repeated with the next attempt."""
    q2, q3 = open_charges(wd, st)
    if abs(q2 - q3) > iu0 * OPEN_REPEAT_PS * 1e-12:
        raise kspice.BenchError(f"open: cycles' charges {q2:.3e} and {q3:.3e} C differ by more "
                                f"than Iup x {OPEN_REPEAT_PS} ps: not periodic")


def open_idle_current(wd):
    """The current the ideal source delivers into vctrl at v0 in the open run's operating point
    (its first written point: en = 0, the reference static), the current the loop run's hold
    must deliver so that vctrl and C1 start at v0."""
    w = redlib.read_wave(wd / "qwave.txt", ["i"])
    if w["t"][0] != 0.0 or not math.isfinite(w["i"][0]):
        raise kspice.BenchError(f"{wd}: no operating-point current written")
    return float(w["i"][0])


def t_stop(s):
    """End of a loop run whose window follows s settling cycles: cycle 0, s, the 64 cycles
    whose last divider edge is at T0 + (s + 64) T + e, and the window's end half a period later
    (the spur's window runs from the falling edge before its first cycle), plus a quarter
    period so that the last points of that end lie inside the run. It was 1.75 periods
    longer (2 % of a run that settles in 16 cycles), which no figure read."""
    return T0 + (1 + s + WINDOW) * T - 0.25 * T


def settle_control(c, s_max):
    """ngspice control lines that apply the settling test in the run itself, the bench's one
    test: the run stops at t_stop(S) for S = 16, 24, ... below s_max and reaches its end at
    t_stop(s_max); when the test passes for S (e_k = the first divider crossing of VDD/2 after
    r_k - T/2, minus r_k, each measured from the reference's crossing) it ends there, else it
    resumes to the next S. A run that settles at 16 cycles so ends at 81 periods, not 161.
    The run leaves the S it stopped at, its verdict and its two drifts in s_stop, settled,
    drift_settle and drift_win, which the deck prints."""
    vh = c["vdd"] / 2
    out = []
    ss = list(range(S_FIRST, s_max, S_STEP)) + [s_max]
    for i, s in enumerate(ss):
        out.append("if settled < 0.5")
        out.append("let ok = 1")
        for name, ks in (("a", range(s - 16, s - 8)), ("b", range(s - 8, s)),
                         ("c", range(s, s + 16)), ("d", range(s + WINDOW - 16, s + WINDOW))):
            out.append(f"let s{name} = 0")
            for k in ks:
                tr = T0 + 10e-12 + (k + 1) * T      # e[k] belongs to this reference crossing
                # trig on the reference's own crossing: ngspice keeps a measure's value and
                # the numbers of a control line to 7 digits, 0.1 ps at 0.1 us, so a divider
                # edge taken as an absolute time minus a typed tr is that coarse (it once
                # passed a seed whose waves gave 0.06 ps against 0.05); the difference of two
                # crossings is measured to the simulator's own precision
                out += ["let dk = -1",
                        f"meas tran dk trig v(ref) val={vh:.4f} rise=1 td={tr - T / 2:.6e} "
                        f"targ v(div) val={vh:.4f} rise=1 td={tr - T / 2:.6e}",
                        "if dk < -0.5", "let ok = 0", "end",
                        f"let s{name} = s{name} + dk"]
        out += ["let d1 = abs(sb - sa) / 8", "let d2 = abs(sd - sc) / 16",
                "if ok > 0.5", "let drift_settle = d1", "let drift_win = d2", "end",
                "if ok > 0.5", "if d1 < 0.05e-12", "if d2 < 0.1e-12",
                "let settled = 1", f"let s_stop = {s}", "end", "end", "end"]
        if s == s_max:                 # the last placement: the run has reached its end
            out += ["end"]
            break
        out += ["if settled < 0.5", "delete all"]
        if ss[i + 1] < s_max:
            out.append(f"stop when time > {t_stop(ss[i + 1]):.6e}")
        out += ["resume", "end", "end"]
    return "\n".join(out)


# a meas of the in-run settling test that finds no divider edge (a seed far from lock) prints
# an error line; the test then counts that S as not settled
SETTLE_TOLERATE = r"^Error: measure\s+dk\s|^\s*meas tran dk trig .* failed!"


def loop_body(c, v0, kvco, e_start, s_max, netlist, tmax, gmin, i_leak=0.0, hold_r=1e4):
    """The loop deck (benches/pump_loop.sp), started at e_start, s_max settling cycles at most."""
    tstop = t_stop(s_max)
    first = t_stop(S_FIRST) if S_FIRST < s_max else None
    ics = preset_ics(netlist, v0)
    lpf_nodes(netlist)          # the filter must have its capacitor nodes (checked, not set)
    checks = "\n".join(f'echo "@@ dvt{k} $&@n.{d}[delvtrand]"' for k, d in enumerate(CHECK_DEVS))
    return "\n" + kspice.fill(
        LOOP_TEMPLATE, kvco=f"{kvco:.6e}", v0=f"{v0:.6f}", v_hold=f"{v0 + i_leak * hold_r:.7f}",
        hold_r=f"{hold_r:.0f}", nx0=f"{x_of(e_start) / 10:.6e}", ics=ics, s_max=f"{s_max}",
        first_stop=f"stop when time > {first:.6e}" if first else "", tstop=f"{tstop:.6e}",
        tmax=f"{tmax:.4e}", settle_control=settle_control(c, s_max), draw_checks=checks,
        **loop_common(gmin))


def dc_body(c, v0):
    """The dc deck (benches/pump_dc.sp): the sweeps of vc and the static leaks at v0."""
    vdd = c["vdd"]
    v_lo, v_hi = VSWEEP[0], VSWEEP[-1]
    dv = VSWEEP[1] - VSWEEP[0]
    pr = lambda v: "\n".join(f'let {v}{k} = {v}[{k}]\necho "@@ {v}{k} $&{v}{k}"'
                              for k in range(len(VSWEEP)))
    return "\n" + kspice.fill(DC_TEMPLATE, vdd=f"{vdd}", v0=f"{v0:.6f}", v_lo=f"{v_lo}",
                              v_hi=f"{v_hi + 1e-6}", v_step=f"{dv}", print_iu=pr("iu"),
                              print_id=pr("id"), print_os=pr("os"))


def dc_expect():
    return ["leak_aux", "leak_pre", "iu_bias", "id_bias"] + [
        f"{p}{k}" for p in ("iu", "id", "os") for k in range(len(VSWEEP))]


# ---------------------------------------------------------------- analysis of a loop run
def analyse(c, wave_path, s_cycles, test):
    """Per-cycle error, window mean, fref amplitude, reset overlap, with the window after the
    s_cycles settling cycles at which the run stopped. `test` is the run's own settling test
    (settled, drift_settle, drift_win as ngspice printed them): it is the bench's one test;
    the drifts computed here from the written waves are only printed beside it."""
    V = c["vdd"]
    w = redlib.read_wave(wave_path, ["ref", "div", "vctrl", "up", "dn", "up2", "dn2"])
    t = w["t"]
    rr = redlib.edges(t, w["ref"], V / 2)
    dd = redlib.edges(t, w["div"], V / 2)
    # reference edges of the closed cycles: the first after en (cycle 1) onward, each with its
    # divider edge inside the run
    rr = rr[(rr > T0 + 0.5 * T) & (rr < t[-1] - 0.25 * T)]
    if len(rr) < s_cycles + WINDOW or len(dd) < 2:
        raise kspice.BenchError(f"{wave_path}: {len(rr)} reference cycles closed, "
                                f"{s_cycles + WINDOW} needed")
    e = np.array([dd[np.argmin(np.abs(dd - r))] - r for r in rr])
    # a divider edge more than a quarter period from the reference's: the loop is not locked
    # (a dead or one-sided pump); a figure of the seed (not settled), not a failed run
    locked = bool(np.max(np.abs(e[s_cycles:s_cycles + WINDOW])) <= 0.25 * T)
    es = e[:s_cycles]
    win = e[s_cycles:s_cycles + WINDOW]
    wave_drift_settle = abs(np.mean(es[-8:]) - np.mean(es[-16:-8]))
    wave_drift_win = abs(np.mean(win[-16:]) - np.mean(win[:16]))
    settled = bool(test["settled"] > 0.5) and locked
    drift_settle, drift_win = test["drift_settle"], test["drift_win"]
    # a tail or a drift: the steps between successive 8-cycle means of the whole run, the last
    # three against the three before them; a loop in its tail has shrinking steps (ratio < 1),
    # one whose error grows or wanders does not. Printed for every run and counted for the
    # unsettled ones (drifting_seeds); the settling test stays the row's one test
    blocks = [np.mean(e[k:k + 8]) for k in range(0, (len(e) // 8) * 8, 8)]
    steps = np.abs(np.diff(blocks))
    trend = (float(np.mean(steps[-3:]) / np.mean(steps[-6:-3]))
             if len(steps) >= 6 and np.mean(steps[-6:-3]) > 0 else float("inf"))
    # the window: from the falling reference edge before its first cycle, 64 periods
    ta = rr[s_cycles] - 0.5 * T
    tb = ta + WINDOW * T
    # vctrl on a uniform 0.25 ps grid (linear between ngspice's time points, as it computed
    # them), its mean removed: the trapezoid rule on the raw points (200 ps apart between the
    # edges) let the 0.33 V mean leak into the fref component by hundreds of uV
    g = np.linspace(ta, tb, int(round((tb - ta) / 0.25e-12)) + 1)
    vv = np.interp(g, t, w["vctrl"])
    vmean = np.trapezoid(vv, g) / (tb - ta)
    amp = abs(2 / (tb - ta) * np.trapezoid((vv - vmean) * np.exp(-2j * np.pi * FREF * g), g))
    pu = redlib.pulses(t, w["up"], V / 2, ta, tb)
    pd = redlib.pulses(t, w["dn"], V / 2, ta - 0.25 * T, tb)
    ov = redlib.overlap(pu, pd)
    cp2 = len(redlib.pulses(t, w["up2"], V / 2, ta, tb, 5e-12)) + \
        len(redlib.pulses(t, w["dn2"], V / 2, ta, tb, 5e-12))
    return dict(e=e, spe=float(np.mean(win)), drift_settle=drift_settle, drift_win=drift_win,
                trend=trend, tail=bool(locked and trend < 1.0),
                wave_drift_settle=wave_drift_settle, wave_drift_win=wave_drift_win,
                settled=settled, locked=locked, amp=amp, vmean=vmean, reset=float(np.mean(ov)) if ov else 0.0,
                n_up=len(pu), cp2=cp2, s_cycles=s_cycles)


# (largest step, hold resistance, gmin, start): gmin 1e-11 or 1e-10 S across each device
# (default 1e-12) adds at most a few pA on vctrl. start "op": from the operating point; start
# "power-up": no operating point, every node at 0 V (the filter, vctrl, the oscillator's phase
# and the preset's step network at their .ic) and the supplies and logic levels ramped from 0 V
# in TRAMP, vctrl held at v0 until HOLD_PU, before en rises: the start the circuit has at power-up
# (at ff, -40 C, the operating point of the detectors' dynamic nodes is nearly singular: see the
# note on it).
# The operating point's attempts come first: one that fails costs a few CPU seconds, while the
# power-up start swings the error by several ps (the bias and the amplifier come up while the
# reference runs) and needs more settling cycles.
ATTEMPTS = [(200e-12, 1e4, 1e-12, "op"), (200e-12, 1e4, 1e-11, "op"),
            (200e-12, 3e4, 1e-10, "op"), (200e-12, 1e4, 1e-12, "power-up"),
            (50e-12, 1e4, 1e-11, "power-up")]
# A run whose time step stalls ("Timestep too small") is repeated from the same start with the
# largest step FINE_STEP before the next attempt. The stall comes where a step crosses an edge
# of the ideal divider: its B-source has no time-step control of its own (ngspice's truncation
# error does not see a node a B-source drives), and its breakpoints (BRK) sit 50 ps before the
# reference's edges, so a divider edge far from the reference's (a seed out of lock, the
# power-up start's swing) is crossed by steps of 15 to 200 ps, and the step then collapses
# (note on the pump bench's third attempt). 10 ps steps cross none of its 31 ps edges in one
# go; they cost about 2.5 times the points, only in the runs that stalled.
FINE_STEP = 10e-12
TRAMP = 50e-12
HOLD_PU = 2.5e-9


def power_up(body, ic_nodes=()):
    """The deck `body` started at power-up: `tran ... uic`, every {vdd} source a ramp from 0 V,
    vctrl's hold released at HOLD_PU, `ic_nodes` ("node=value") added to the .ic."""
    out = []
    for line in body.splitlines():
        m = re.match(r"^(V\S+\s+\S+\s+0)\s+\{vdd\}\s*$", line)
        if m:
            line = f"{m.group(1)} PWL(0 0 {TRAMP:.3e} {{vdd}})"
        elif line.startswith("tran "):
            line += " uic"
        elif line.startswith("Vhctl "):
            line = f"Vhctl hctl 0 PWL(0 1 {HOLD_PU:.4e} 1 {HOLD_PU + 1e-11:.4e} 0)"
        elif line.startswith(".ic ") and ic_nodes:
            line += " " + " ".join(ic_nodes)
        out.append(line)
    if not any(x.endswith(" uic") for x in out):
        raise kspice.BenchError("power-up start: the deck has no tran line")
    return "\n".join(out)


def run_retry(body_of, c, wd, name, net, expect, ic_nodes=(), tolerate=None, check=None):
    """A run with ATTEMPTS[0]; when ngspice stops (the operating point at ff is marginal with
    the detectors' dynamic nodes at -40 C, and a step can stall at a divider edge), or the
    run's own `check(start)` fails, the next attempt, each named in the log with its reason
    (the failed attempt's log is kept as NAME.log.failK). A time step that stalls is first
    repeated with the same start and FINE_STEP. A run that fails all of them fails the seed.
    body_of(largest step, hold resistance, "gmin=...", start) gives the deck."""
    plan = []
    for tm, hr, gm, st in ATTEMPTS:
        plan.append((tm, hr, gm, st, False))
        plan.append((min(tm, FINE_STEP), hr, gm, st, True))   # only after a stalled step
    k, i = 0, 0
    while i < len(plan):
        tm, hr, gm, st, fine = plan[i]
        body = body_of(tm, hr, f"gmin={gm:.0e}", st)
        if st == "power-up":
            body = power_up(body, ic_nodes)
        try:
            f = run_deck(body, c, wd, name, net, expect=expect, tolerate=tolerate,
                         op_singular=True)
            if check:
                check(st)
            f["_attempt"] = (tm, hr, gm, st)
            return f
        except kspice.BenchError as e:
            lp = wd / f"{name}.log"
            log = lp.read_text() if lp.exists() else str(e)
            if lp.exists():
                lp.rename(wd / f"{name}.log.fail{k}")
            k += 1
            if re.search(r"operating point|initial timepoint|op failed", log):
                why = "operating point"
            elif re.search(r"Timestep too small", log):
                why = "time step"
            else:
                why = str(e).split(";")[0]
            # after a stalled step the same start with FINE_STEP; otherwise the next attempt
            i += 1 if (why == "time step" and not fine) else (2 if not fine else 1)
            if i >= len(plan):
                raise
            nt, nh, ng, ns, _ = plan[i]
            print(f"# {wd.parent.name}/{wd.name}: {why} failed (start {st}, {tm * 1e12:.0f} ps "
                  f"largest step, {hr:.0f} ohm hold, gmin {gm:.0e}); repeated with start {ns}, "
                  f"{nt * 1e12:.0f} ps, {nh:.0f} ohm, gmin {ng:.0e}", flush=True)


def one_seed(seed, c, base, netlist0, v0, kvco):
    """dc, open and loop runs of one seed; returns its figures."""
    wd = base / f"seed{seed:02d}"
    net, draws = with_offsets(netlist0, seed)
    r = {"seed": seed}
    f = run_deck(dc_body(c, v0), c, wd / "dc", "dc", net, expect=dc_expect(),
                 tolerate=r"^Warning: singular matrix")
    iu = np.array([f[f"iu{k}"] for k in range(len(VSWEEP))])
    idn = np.array([f[f"id{k}"] for k in range(len(VSWEEP))])
    os_ = np.array([f[f"os{k}"] for k in range(len(VSWEEP))])
    vs = np.array(VSWEEP)
    mt = 200 * np.abs(iu - idn) / (iu + idn)
    r["match"] = float(np.max(mt[vs <= 0.45 + 1e-9]))
    iu0, id0 = float(np.interp(v0, vs, iu)), float(np.interp(v0, vs, idn))
    r["iu0"], r["id0"] = iu0, id0
    r["match_lock"] = 200 * abs(iu0 - id0) / (iu0 + id0)
    r["amp_os"] = float(np.max(np.abs(os_)))
    r["amp_os_lock"] = float(np.interp(v0, vs, os_))
    r["leak"] = f["leak_aux"] + f["leak_pre"]
    r["iu_b"], r["id_b"] = f["iu_bias"], f["id_bias"]     # at v0, the transistor bias cell
    # predicted lock: net charge per cycle at e = 0 with vctrl held at v0
    g = run_retry(lambda tm, hr, gm, st: open_body(c, v0, kvco, 0.0, net, tm, gm, st), c,
                  wd / "open", "open", net, ["q"],
                  check=lambda st: open_periodic(wd / "open", st, iu0))
    g["q"] = open_charge(wd / "open", g["_attempt"][3])
    # the hold's source: v0 plus the current the open run's operating point (the same circuit
    # with en = 0 and vctrl ideal at v0) drew, times the hold resistance. The dc run's static
    # leak (cp_aux and the preset alone) left out the idle cp_main and cp_amp: at ss vctrl and
    # C1 started 7.8 uV above v0 (6.5 nA held against the 5.7 nA assumed) and the loop spent
    # 40 to 64 cycles taking that charge back through its slow pole (note on the settling
    # start). A power-up start of the open run has no such point: the dc leak stays then.
    i_hold = open_idle_current(wd / "open") if g["_attempt"][3] == "op" else r["leak"]
    r["i_hold"] = i_hold
    # i(Vmeas) flows from the hold source into vctrl: q > 0 is charge delivered by the hold,
    # i.e. the pumps take charge from vctrl; a later divider edge (e > 0) adds Iup e of up charge
    r["q_open"] = g["q"]
    e1 = g["q"] / iu0
    # second open run at that prediction: the net charge per cycle changes with e by more
    # than Iup(v0) (by 54 uA times the change of e against Iup 39.7 uA at tt, nominal seed),
    # so q / Iup alone placed the start 0.12 ps short of the locked error, which the loop then
    # settled through its slow pole in 24 cycles instead of 16 (note on the settling start);
    # the secant through the two runs' charges is the start. A slope outside 0.5 to 4 Iup
    # (a charge the secant cannot trust) keeps e1 and says so in the log.
    g2 = run_retry(lambda tm, hr, gm, st: open_body(c, v0, kvco, e1, net, tm, gm, st), c,
                   wd / "open2", "open", net, ["q"],
                   check=lambda st: open_periodic(wd / "open2", st, iu0))
    g2["q"] = open_charge(wd / "open2", g2["_attempt"][3])
    r["q_open2"] = g2["q"]
    slope = (g2["q"] - g["q"]) / e1 if e1 else 0.0
    e_start = e1 - g2["q"] / slope if 0.5 * iu0 <= -slope <= 4 * iu0 else e1
    if e_start == e1:
        print(f"# seed{seed:02d}: open runs' slope {-slope * 1e6:.1f} uA against Iup "
              f"{iu0 * 1e6:.1f} uA: start at q / Iup", flush=True)
    r["e_open1"] = e1
    h = run_retry(lambda tm, hr, gm, st: loop_body(c, v0, kvco, e_start, S_MAX, net, tm, gm,
                                                i_hold, hr),
                  c, wd / "loop",
                  "loop", net, ["done", "s_stop", "settled", "drift_settle", "drift_win"]
                  + [f"dvt{k}" for k in range(len(CHECK_DEVS))],
                  ic_nodes=[f"v({n})={v0:.6f}" for n in ["vctrl", "dump"] + lpf_nodes(net)],
                  tolerate=SETTLE_TOLERATE)
    r["start"] = h["_attempt"][3]
    a = analyse(c, wd / "loop" / "wave.txt", int(round(h["s_stop"])),
                {k: h[k] for k in ("settled", "drift_settle", "drift_win")})
    r["run"] = {k: h.get(k) for k in ("_points", "_iters", "_rejected", "_load_s")}
    r["run"]["cycles"] = t_stop(int(round(h["s_stop"]))) / T
    if seed:
        got = [h[f"dvt{k}"] for k in range(len(CHECK_DEVS))]
        want = [draws[inst_key(d)] for d in CHECK_DEVS]
        r["draws_ok"] = (all(abs(x - y) <= 1e-4 * abs(y) + 1e-9 for x, y in zip(got, want))
                         and len(set(got)) == len(got))
    else:
        r["draws_ok"] = True
    r.update(a)
    r["e_start"] = e_start
    pre = f"seed{seed:02d}/"
    r["cpu"] = {k[len(pre):]: v for k, v in CPU.items() if k.startswith(pre)}
    return r


def print_shares(r):
    """DR-8's terms at one seed, in ps of divider-minus-reference offset."""
    t_mis = -(r["iu0"] - r["id0"]) / r["iu0"] * r["reset"]
    t_leak = -r["leak"] * T / r["iu0"]
    rest = r["spe"] - t_mis - t_leak
    print(f"# DR-8 terms at seed {r['seed']}: error {r['spe'] * 1e12:+.2f} ps = current mismatch "
          f"{t_mis * 1e12:+.2f} ps ({100 * (r['iu0'] - r['id0']) / r['iu0']:+.2f} % of Iup over the "
          f"{r['reset'] * 1e12:.1f} ps overlap) + static leak {t_leak * 1e12:+.3f} ps "
          f"({r['leak'] * 1e9:+.2f} nA of cp_aux and preset at DC) + the rest {rest * 1e12:+.2f} ps "
          f"(injection, the dump node's offset {r['amp_os_lock'] * 1e3:+.2f} mV and excursion, "
          "delay mismatch)", flush=True)


def main():
    os.nice(NICE)                # inherited by every ngspice run of the bench
    name, c = kspice.corner_from_args()
    base = kspice.workdir("pump") / name
    netlist0 = kspice.netlist_text(LOOP_CELLS + ["ring_stage", "bank", "d2s"])
    fails = []
    print(f"# pump bench at {name}: sigma of the threshold offset {SIGMA_VT * 1e3:.0f} mV per "
          f"transistor instance, seeds {SEEDS[0]}..{SEEDS[-1]} and the nominal run; "
          f"trim {TRIM}, red_en = 1, preset disabled", flush=True)
    band, v0, f0, kvco = search(c, base / "search", netlist0)
    print(f"# oscillator search at {name}: band {band}, {f0 / 1e9:.5f} GHz at vctrl {v0:.4f} V, "
          f"local Kvco {kvco / 1e9:.3f} GHz/V", flush=True)
    res = {}
    with cf.ThreadPoolExecutor(JOBS) as ex:
        futs = {ex.submit(one_seed, s, c, base, netlist0, v0, kvco): s for s in [0] + SEEDS}
        errs = []
        for fu in cf.as_completed(futs):
            s = futs[fu]
            try:
                r = fu.result()
            except kspice.BenchError as e:
                errs.append(f"seed {s}: {e}")
                print(f"# seed {s}: FAILED: {e}", flush=True)
                continue
            res[s] = r
            spur = 20 * math.log10(kvco * r["amp"] / (2 * FREF))
            r["spur"] = spur
            print(f"# seed {s:2d}: error {r['spe'] * 1e12:+7.3f} ps (start {r['e_start'] * 1e12:+.2f}, q/Iup {r['e_open1'] * 1e12:+.2f}, "
                  f"{r['s_cycles']} settling cycles, start {r['start']}, drift {r['drift_settle'] * 1e12:.3f} / "
                  f"{r['drift_win'] * 1e12:.3f} ps (from the waves {r['wave_drift_settle'] * 1e12:.3f} / "
                  f"{r['wave_drift_win'] * 1e12:.3f}){'' if r['settled'] else ', NOT SETTLED'}"
                  f"{'' if r['locked'] else ', NOT LOCKED'}), "
                  f"spur {spur:6.1f} dBc, A {r['amp'] * 1e6:.2f} uV, vctrl {r['vmean']:.5f} V, "
                  f"overlap {r['reset'] * 1e12:.1f} ps, match {r['match']:.2f} % "
                  f"(lock {r['match_lock']:.2f} %), amp offset {r['amp_os'] * 1e3:.2f} mV "
                  f"(lock {r['amp_os_lock'] * 1e3:+.2f}), leak {r['leak'] * 1e9:.2f} nA, "
                  f"with the bias cell up {r['iu_b'] * 1e6:.2f} / down {r['id_b'] * 1e6:.2f} uA, "
                  f"cp2 pulses {r['cp2']}, hold {r['i_hold'] * 1e9:+.2f} nA", flush=True)
    srch = sum(v for k, v in CPU.items() if k.startswith("search/"))
    print(f"# CPU: oscillator search {srch:.0f} s in "
          f"{sum(1 for k in CPU if k.startswith('search/'))} runs", flush=True)
    for s in sorted(res):
        ru = res[s]["run"]
        lc = res[s]["cpu"].get("loop", float("nan"))
        acc = ru["_points"] - ru["_rejected"] if ru.get("_points") else 0
        per = (f"; last loop run {ru['cycles']:.1f} cycles, {acc:.0f} accepted time points "
               f"({acc / ru['cycles']:.0f} a cycle) and {ru['_rejected']:.0f} rejected, "
               f"{ru['_iters']:.0f} Newton iterations, {1e3 * lc / acc:.2f} ms an accepted "
               f"point (load {ru['_load_s']:.1f} s)" if acc else "")
        print(f"# CPU seed {s:2d}: " + ", ".join(f"{k} {v:.1f} s"
                                             for k, v in sorted(res[s]["cpu"].items())) + per,
              flush=True)
    if errs:
        raise kspice.BenchError("; ".join(errs))
    seeds = [res[s] for s in SEEDS]
    nom = res[0]
    worst = max(seeds, key=lambda r: abs(r["spe"]))
    spes = np.array([r["spe"] for r in seeds])
    unsettled = [r["seed"] for r in [nom] + seeds if not r["settled"]]
    for r in [nom] + seeds:
        if not r["settled"]:
            kind = (f"in a tail (its 8-cycle steps shrink to {r['trend']:.2f} of theirs 24 "
                    "cycles before)" if r["tail"] else
                    f"drifting (its 8-cycle steps at {r['trend']:.2f} of theirs 24 cycles "
                    "before)" if r["locked"] else "not locked")
            print(f"# seed {r['seed']} did not settle in {S_MAX} cycles, {kind}: counted in "
                  "unsettled_seeds, its window's mean error is in the figures", flush=True)
        if not r["draws_ok"]:
            fails.append(f"seed {r['seed']}: ngspice's delvtrand differs from the draws")
        if r["n_up"] < WINDOW - 1:
            fails.append(f"seed {r['seed']}: {r['n_up']} UP pulses in the window")
        if r["cp2"]:
            fails.append(f"seed {r['seed']}: second pump active in the window")
        for k, k0, w in (("iu_b", "iu0", "up"), ("id_b", "id0", "down")):
            if r[k] < BIAS_ICP_MIN * r[k0]:
                fails.append(f"seed {r['seed']}: {w} current with the bias cell "
                             f"{r[k] * 1e6:.2f} uA, below {BIAS_ICP_MIN} of its "
                             f"{r[k0] * 1e6:.2f} uA from ideal sources")
    if np.std(spes) <= 0:
        fails.append("every seed gives the same error: the offsets do not reach the circuit")
    print_shares(worst)
    print_shares(nom)
    for msg in fails:
        print(f"# FAIL: {msg}", flush=True)
    kspice.figure("band", band, "{:d}")
    kspice.figure("v0_v", v0)
    kspice.figure("f0_ghz", f0 / 1e9, "{:.5f}")
    kspice.figure("kvco_ghz_per_v", kvco / 1e9)
    kspice.figure("spe_worst_ps", abs(worst["spe"]) * 1e12)
    kspice.figure("spe_seed_worst", worst["seed"], "{:d}")
    kspice.figure("spe_nominal_ps", nom["spe"] * 1e12)
    kspice.figure("spe_spread_ps", float(np.std(spes)) * 1e12)
    kspice.figure("ref_spur_dbc", max(r["spur"] for r in seeds))
    kspice.figure("spur_nominal_dbc", nom["spur"])
    kspice.figure("match_worst_pct", max(r["match"] for r in seeds))
    kspice.figure("match_lock_worst_pct", max(r["match_lock"] for r in seeds))
    kspice.figure("amp_offset_worst_mv", max(r["amp_os"] for r in seeds) * 1e3)
    kspice.figure("leak_worst_na", max(abs(r["leak"]) for r in seeds) * 1e9)
    kspice.figure("icp_bias_nominal_ua", 0.5 * (nom["iu_b"] + nom["id_b"]) * 1e6)
    kspice.figure("icp_bias_ratio_worst_pct", 100 * max(
        abs(r[k] / r[k0] - 1) for r in seeds for k, k0 in (("iu_b", "iu0"), ("id_b", "id0"))))
    kspice.figure("icp_bias_min_ua", min(min(r["iu_b"], r["id_b"]) for r in seeds) * 1e6)
    kspice.figure("match_bias_lock_worst_pct", max(200 * abs(r["iu_b"] - r["id_b"])
                                                   / (r["iu_b"] + r["id_b"]) for r in seeds))
    kspice.figure("unsettled_seeds", len(unsettled), "{:d}")
    kspice.figure("drifting_seeds", sum(1 for r in [nom] + seeds
                                        if not r["settled"] and not r["tail"]), "{:d}")
    kspice.figure("failures", len(fails), "{:d}")
    # an unsettled seed or a failed check is a figure of the circuit (rows pump_settled and
    # pump_checks); the bench exits non-zero only when a simulation or a measure fails
    return 0


if __name__ == "__main__":
    if os.environ.get("KAVLIN_PUMP_SEEDS"):
        SEEDS = [int(x) for x in os.environ["KAVLIN_PUMP_SEEDS"].split(",")]
    try:
        sys.exit(main())
    except kspice.BenchError as e:
        print(f"pump: {e}", file=sys.stderr)
        sys.exit(2)
