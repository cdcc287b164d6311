#!/usr/bin/env python3
"""Bench `red_step` (design review DR-5): a 3 pi reference phase step with range extension on
and off, at every corner.

Transistor red, pfd, cp_main, cp_amp, cp_aux, lpf and bias (each cell's stand-in only while its
transistor file is missing; the log names them) closed through a behavioural oscillator and
divider in this deck (B-sources, never in spice/; the deck is the template benches/red_step.sp,
in which this script fills in only the numbers it found, the clocks' PWL points and the filter's
nodes to start at v0, and runs it through kspice):
  oscillator phase x (output cycles, beyond f0 t) integrates Kvco (vctrl - v0), saturating
      0.1 V from v0 (0.1 V tanh((vctrl - v0) / 0.1 V)):
      C = 1 pF, I = 0.1 pF x Kvco (vctrl - v0), so v(nx) = x / 10 (in output cycles, the
      step stalled at the first edges: see the note on the step bench's convergence);
  div = ideal divide-by-16 of the oscillator's phase: edges where (f0 (t - t0) + x) / 16 is whole;
  ref = ideal 250 MHz (20 ps edges, a PWL source) whose edge times come from its own phase
      integrator p (reference cycles) of a frequency offset of 125 MHz for three reference
      periods: p = 1.5 cycles = 3 pi (also written as the node np for the phase readout).
Kvco and v0 are the transistor oscillator's gain and 4.0 GHz point at this corner, measured in
this run (design review, RV-6) by the loop bench's oscillator search (ring + bank + d2s alone:
the band nearest 4.0 GHz at 0.50 VDD, a secant on vctrl in it, the local slope from a pair
15 mV either side; each oscillator run stops soon after the edge its measure reads); the log
prints them.  The loop starts locked at N = 16 (vctrl and the filter's capacitors at v0, div
on ref), red_en rises while en is still low, the pumps are enabled on a falling reference
edge, the step starts at 6 reference periods and the run lasts 90 reference periods with
range extension on (k is back at 0 within about 7 periods of the step; the last 64 are the
window) and 38 with it off (enough to read the slip).  The maximum step is 5 ps in the red-on
run and 10 ps in the red-off run: the closed B-source divider stalled the step at 20 and 40 ps,
and the red-on run at ff at 10 ps (note on red_step at ff; ngspice has one largest step for a
whole run, so it cannot be narrowed to the step's periods).  Both runs go in two ngspice processes at
once.

Figures: slips_red_on, slips_red_off (whole reference cycles lost: the final ref - div phase,
p - x/16, rounded; 0 = no cycle slip; 1 is expected with red_en = 0), cp2_pulses_locked
(intervals of up2 or dn2 above VDD/2 wider than 5 ps in the last 64 cycles, red on, a level
already high at the window's start or still high at its end included, so that a second pump
held on through the window counts (design review, RV-14: it catches up2 stuck high, which the
count of rising edges missed); up2_high_ps and dn2_high_ps, their time above VDD/2 there),
osc_band, osc_v0_v, osc_kvco_ghz_per_v (this corner's oscillator, RV-6), err_peak_pi (largest
ref - div phase error, in pi, red on), final_err_ps (mean divided edge minus reference edge
at VDD/2 over the last 8 cycles, red on: the loop's slow tail is still settling there, -14 ps at
150 cycles at tt, so it is a reading of the run's end, not a static phase error; the reference's PWL edge crosses VDD/2 10 ps after its
start, the divider's at its phase), k_transitions_on.
"""
import math
import os
import pathlib
import resource
import sys
import threading

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import kspice  # noqa: E402
import redlib  # noqa: E402
import osc  # noqa: E402  (the whole-core benches' oscillator search, run here at this corner)
import numpy as np  # noqa: E402

T = redlib.TREF
N = 16
KVCO = None             # measured at the bench's corner in main() (RV-6)
V0 = None
# Lengths in reference cycles.  Before the step the loop is placed at lock and the phase error
# drifts by 0.003 cycles over 16 cycles (tt), so 6 cycles do.  With red on, k is back at 0 7
# cycles after the step starts (tt); the 64-cycle window starts 20 cycles after it.  With red
# off the error is within 1 +- 0.15 cycles from 8 cycles after the step (tt), so 32 cycles
# read the slip.  (The first build ran 20 cycles before the step, 150 and 90 in all.)
STEP_AT = 6
CYCLES = int(os.environ.get("KAVLIN_STEP_CYCLES", str(STEP_AT + 20 + 64)))      # red on
CYCLES_OFF = int(os.environ.get("KAVLIN_STEP_CYCLES_OFF", str(STEP_AT + 32)))  # red off
# Largest step: 10 ps (red off) and 5 ps (red on, which stalled inside the step at ff at 10 ps);
# see the notes on the step bench's convergence and on red_step at ff
TMAX_PS = float(os.environ.get("KAVLIN_STEP_TMAX_PS", "10"))        # red_en = 0
TMAX_PS_ON = float(os.environ.get("KAVLIN_STEP_TMAX_PS_ON", "5"))   # red_en = 1
T_RED_EN = 0.5e-9        # red_en rises here in the red-on run, with en still low
STEP_CYC = 1.5           # 3 pi
STEP_LEN = 3             # over three reference periods
CELLS = ["red", "pfd", "cp_main", "cp_amp", "cp_aux", "lpf", "bias"]
T0 = 1e-9                # first rising reference edge
# the deck (the oscillator and divider, the trim code, the breakpoint clock and the reasons for
# them are in it; f0 = 4.0 GHz is written there)
TEMPLATE = pathlib.Path(__file__).resolve().parent / "red_step.sp"


def deck(red_en, lpf_nodes, cycles):
    """The deck body: the template benches/red_step.sp with this run's numbers, clocks and the
    filter's nodes to start at v0."""
    tstop = T0 + cycles * T
    ics = " ".join(f"v({n})={V0}" for n in ["vctrl"] + lpf_nodes)
    # red_en is low at the operating point and rises at T_RED_EN, while en is still low (the
    # template says why)
    red_en_src = (f"PWL(0 0 {T_RED_EN:.4e} 0 {T_RED_EN + 20e-12:.4e} {{vdd}})" if red_en else "0")
    return kspice.fill(TEMPLATE, t_en=f"{T0 + T / 2 + 0.1e-9:.6e}",
                       t_en_high=f"{T0 + T / 2 + 0.12e-9:.6e}", red_en_source=red_en_src,
                       brk_delay=f"{T0 - 0.02e-9:.6e}", brk_width=f"{T / 8 - 20e-12:.6e}",
                       brk_period=f"{T / 4:.6e}", ref_pwl=redlib.clock_pwl(ref_edges()),
                       p_pwl=phase_pwl(), kvco=f"{KVCO:.6e}", v0=f"{V0}", t0=f"{T0}", n=f"{N}",
                       ic_nodes=ics, tstop=f"{tstop:.6e}",
                       tmax_ps=f"{TMAX_PS_ON if red_en else TMAX_PS:g}")


def ref_phase(t):
    """Reference phase advance p(t) in cycles: the integral of the frequency offset."""
    ts = T0 + STEP_AT * T - T / 2
    fdev = STEP_CYC / (STEP_LEN * T)
    return fdev * min(max(t - ts, 0.0), STEP_LEN * T)


def ref_edges():
    """Rising reference edges: where (t - T0) / T + p(t) is whole (p rises by less than a cycle
    per period, so each whole number is crossed once)."""
    out, k, t = [], 0, T0
    tstop = T0 + CYCLES * T
    while t < tstop:
        # solve (t - T0) / T + p(t) = k by fixed-point iteration (p is piecewise linear)
        t = T0 + k * T
        for _ in range(60):
            t = T0 + (k - ref_phase(t)) * T
        out.append(t)
        k += 1
    return [x for x in out if x > 0.5e-9]


def phase_pwl():
    ts = T0 + STEP_AT * T - T / 2
    return (f"0 0 {ts:.7e} 0 {ts + STEP_LEN * T:.7e} {STEP_CYC} "
            f"{T0 + (CYCLES + 1) * T:.7e} {STEP_CYC}")


def lpf_internal_nodes():
    """Nodes of the filter's capacitors inside the lpf cell (for .ic at v0)."""
    text = (kspice.ROOT / "spice" / "lpf.sp").read_text()
    nodes = set()
    for line in text.splitlines():
        tk = line.split()
        if tk and tk[0][0].upper() == "C" and not tk[0].lower().startswith("cw_"):
            for n in tk[1:3]:
                if n not in ("vss", "vctrl", "0"):
                    nodes.add(f"xlpf.{n}")
    return sorted(nodes)


def main():
    global KVCO, V0
    name, c = kspice.corner_from_args()
    V = c["vdd"]
    base = kspice.workdir("red_step") / name
    behav = redlib.choose_cells(CELLS)
    (base / "osc").mkdir(parents=True, exist_ok=True)
    band, V0, f1, KVCO, cpu_osc = osc.core_search(c, base / "osc", [])   # RV-1, RV-6
    V0 = round(V0, 6)
    print(f"# oscillator at {name}: band {band}, {f1 / 1e9:.5f} GHz at {V0:.4f} V, "
          f"Kvco {KVCO / 1e9:.3f} GHz/V (local slope, +-15 mV)", flush=True)
    print(f"# red_step ({name}): stand-ins {behav if behav else 'none'}; transistor cells "
          f"{[x for x in CELLS if x not in behav]}; Kvco {KVCO / 1e9:.3f} GHz/V, v0 {V0} V, "
          f"{CYCLES} reference cycles ({CYCLES_OFF} with red_en = 0)")
    nodes = lpf_internal_nodes()
    res, errs = {}, {}
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)

    def one(tag, red_en):
        wd = base / tag
        wd.mkdir(parents=True, exist_ok=True)
        try:
            f = kspice.run(deck(red_en, nodes, CYCLES if red_en else CYCLES_OFF), c, wd,
                           name=f"red_step_{tag}", cells=CELLS, behav=behav, expect=["done"])
            print(f"# red {tag}: {f['_cpu_s']:.1f} CPU s at a largest step of "
                  f"{TMAX_PS_ON if red_en else TMAX_PS:g} ps", flush=True)
            res[tag] = redlib.read_wave(wd / "wave.txt",
                                        ["ref", "div", "np", "nx", "vctrl", "up2", "dn2"])
        except kspice.BenchError as e:
            errs[tag] = e
    th = [threading.Thread(target=one, args=a) for a in (("on", 1), ("off", 0))]
    for x in th:
        x.start()
        if os.environ.get("KAVLIN_SERIAL"):           # one process at a time (while designing)
            x.join()
    for x in th:
        x.join()
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    if errs:
        raise kspice.BenchError("; ".join(f"{k}: {v}" for k, v in errs.items()))
    out = {}
    for tag, w in res.items():
        t = w["t"]
        e = w["np"] - 10 * w["nx"] / N          # ref - div phase, reference cycles
        out[tag] = dict(slips=int(round(e[-1])), final=e[-1], peak=e.max())
        tl = T0 + ((CYCLES if tag == "on" else CYCLES_OFF) - 64) * T
        m = t >= tl
        rr = redlib.edges(t, w["ref"], V / 2)
        dd = redlib.edges(t, w["div"], V / 2)
        rr = rr[rr >= tl]
        # each reference edge against the nearest divided edge, both at VDD/2
        pair = [dd[np.argmin(np.abs(dd - r))] - r for r in rr] if dd.size else []
        # the loop's slow tail (zero at fc/4) is still settling in the window: the error is
        # read over its last 8 cycles
        out[tag]["spe_ps"] = 1e12 * float(np.mean(pair[-8:])) if len(pair) else float("nan")
        pu = redlib.pulses(t, w["up2"], V / 2, min_width=5e-12)
        pd = redlib.pulses(t, w["dn2"], V / 2, min_width=5e-12)
        # RV-14: intervals above VDD/2 in the window, a level held high at either end included
        iu = redlib.high_intervals(t[m], w["up2"][m], V / 2)
        idn = redlib.high_intervals(t[m], w["dn2"][m], V / 2)
        out[tag]["cp2_locked"] = sum(1 for a, b in iu + idn if b - a > 5e-12)
        out[tag]["up2_high_ps"] = 1e12 * sum(b - a for a, b in iu)
        out[tag]["dn2_high_ps"] = 1e12 * sum(b - a for a, b in idn)
        out[tag]["k_tr"] = 2 * len([p for p in pu + pd if p[1] - p[0] > 50e-12])
        out[tag]["vctrl_end"] = float(np.mean(w["vctrl"][m]))
        print(f"# red {tag}: final ref - div {e[-1]:+.4f} cycles, peak {e.max():+.3f} cycles, "
              f"vctrl over the last 64 cycles {out[tag]['vctrl_end']:.4f} V, "
              f"up2/dn2 pulses {len(pu)}/{len(pd)}")
    fails = []
    if out["on"]["slips"] != 0:
        fails.append("cycle slip with range extension on")
    if out["off"]["slips"] != 1:
        fails.append("red_en = 0 did not slip exactly one cycle")
    if out["on"]["cp2_locked"]:
        fails.append("cp_aux active in the last 64 cycles")
    for msg in fails:
        print(f"# FAIL: {msg}")
    kspice.figure("slips_red_on", out["on"]["slips"])
    kspice.figure("slips_red_off", out["off"]["slips"])
    kspice.figure("osc_band", band, "{:d}")
    kspice.figure("osc_v0_v", V0)
    kspice.figure("osc_kvco_ghz_per_v", KVCO / 1e9)
    kspice.figure("cp2_pulses_locked", out["on"]["cp2_locked"])
    kspice.figure("up2_high_ps", out["on"]["up2_high_ps"])
    kspice.figure("dn2_high_ps", out["on"]["dn2_high_ps"])
    kspice.figure("err_peak_pi", 2 * out["on"]["peak"])
    kspice.figure("final_err_ps", out["on"]["spe_ps"])
    kspice.figure("k_transitions_on", out["on"]["k_tr"])
    kspice.figure("cpu_s", cpu + cpu_osc)
    kspice.figure("failures", len(fails))
    return 0        # the figures carry the result (the rows judge them); non-zero only when a run fails


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kspice.BenchError as e:
        print(f"red_step: {e}", file=sys.stderr)
        sys.exit(2)
