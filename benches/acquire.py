#!/usr/bin/env python3
"""Make target `acquire` (design review, RV-2): one whole transistor run at tt from the
sequencer's hand-off, acquiring; outside the sign-off (122 CPU minutes for 2.5 us at f75251d
on a quiet machine; 140 for 1.5 us at e4d5d20 (a commit of a submission that did not land; not in this history) beside a sign-off run, each of the two runs,
range extension on and off).

The start is the one the sequencer hands to the loop (architecture, section 7):
  band     the band search's result: the loop bench's oscillator search at the 0.50 VDD tap (the
           band nearest 4.0 GHz there); no secant search, no hold of vctrl;
  vctrl    driven by the enabled preset at tap 8 (0.50 VDD) with the reference running (vctrl,
           the filter's capacitors and the preset's step network start there by .ic, so the
           run needs no 64-cycle preset settling); at the hand-off pre_en falls and en rises,
           on a falling reference edge, and vctrl is released from the tap;
  phase    the reference's rising edge half a period (2 ns) from the divider's at the hand-off,
           read from a first short run of the same deck with en = 0;
  red_en = 1 (--red-off: red_en = 0, the plain-detector fallback), trim at the power-up code
  160, N = 16.
Figures: band, vtap_v (vctrl at the hand-off), locked (the loop bench's definition over the
last 64 reference cycles of the run), lock_time_us (from en rising to the first reference cycle
after which every divider edge stays within +-20 ps of the final mean offset; a run that does
not lock prints locked = 0 and no lock time), k_entries (entries of the range extension, up2 or
dn2 pulses longer than 1 ns).

The model's lock time for the same start is printed beside it (design review RV-2): the block
measurements of the model's locked step (modelrun.measure_step_params: the oscillator's f(vctrl)
in the search's band at 7 levels 15 mV apart around the tap's vctrl, the pump at code 160, the
reset pulse and the filter, at this corner, in this run) and the model loop (model/tb/kv_step_tb)
with vctrl and the filter started at the tap's vctrl, N = 16, trim 160, red_en = 1, its
reference edge moved half a period (2 ns) later after its first cycle (step_ps = -2000), so
that the divider's edge leads it by half a period, as in the transistor run, whose first
reference edge comes half a period after the divider's. (With the reference moved 2 ns ahead
instead, the divider lagging by half a period, the model locked in 0.154 us at tt at e4d5d20;
from the leading side, 0.438 us at 73fb7ca: at half a period the side sets the lock time.) The
same definitions (the last 64 reference cycles' spread within +-20 ps; lock time from the
hand-off, half a period before that first moved reference edge, to the first cycle after which
every divider edge stays within +-20 ps of the final mean) give model_locked and
model_lock_time_us. Where the model's start differs: its en is high from its first cycle (one
cycle of coincident edges before the move), and its oscillator starts at its own phase, not the
transistor divider's.

Deck: the template benches/acquire.sp, one deck for both transistor runs (the phase run and the
acquisition); this script fills in the numbers it found (band, the tap's vctrl, the reference's
and the hand-off's times, the stop) and runs it through kspice.

Usage: benches/acquire.py [--corner tt] [--us 2.5] [--model-only] [--red-off]
"""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import kspice  # noqa: E402
import modelrun as mr  # noqa: E402
import core  # noqa: E402  (the core deck's settings, sources and start, as the loop bench's)
import osc  # noqa: E402  (the whole-core benches' oscillator search)
from redlib import edges, pulses  # noqa: E402
import numpy as np  # noqa: E402

N, TREF, FTARGET = core.N, core.TREF, core.FTARGET
PRE_SEL = 8               # tap 8: 0.28 + 8 x 0.0275 = 0.50 VDD, the band-search tap
T_HAND_NS = 30.0          # hand-off (en rises, pre_en falls): the nearest falling reference edge
TEMPLATE = pathlib.Path(__file__).resolve().parent / "acquire.sp"   # the deck this script fills in


RED_EN = 0 if "--red-off" in sys.argv else 1   # range extension on, or off (the fallback mode)


def deck(c, band, vtap, t_ref_ns, t_hand_ns, tstop_ns, stop_ns=None):
    """The core's deck (benches/acquire.sp) from the hand-off at t_hand_ns, stopped at stop_ns."""
    lv = {}
    lv.update(core.bits(N, 5, "n"))
    lv.update(core.bits(band, 4, "band"))
    lv.update(core.bits(core.TRIM, 8, "trim"))
    lv.update(core.bits(PRE_SEL, 4, "pre_sel"))
    lv.update(red_en=RED_EN, pre_step=0, bias_en=1)
    half = 0.5 * TREF * 1e9
    ics = " ".join(f"v({n})={vtap:.6f}" for n in core.lpf_ic_nodes() + core.preset_ic_nodes())
    return kspice.fill(
        TEMPLATE, levels=core.logic_sources(lv), ramp=f"{core.RAMP_PS}",
        ref_delay=f"{t_ref_ns - 0.01:.6f}", ref_high=f"{half - 0.02:.6f}",
        tref=f"{TREF * 1e9:.6f}", hand=f"{t_hand_ns:.6f}", hand_end=f"{t_hand_ns + 0.02:.6f}",
        ics=ics, ring_ics=core.ring_ic("xcore.r", c["vdd"]), method=f"{core.METHOD}",
        options=f"{core.OPTIONS}", stop=(f"stop when time > {stop_ns}n" if stop_ns else "*"),
        step=f"{core.step_ps(c)}", tstop=f"{tstop_ns}")


def lock_figures(re_, de):
    """(mean offset, spread, index of the first reference edge from which every divider edge
    stays within +-20 ps of the mean) over the last LOCK_CYCLES reference edges of re_."""
    offs = core.pair_offsets(re_, de)
    win = offs[-core.LOCK_CYCLES:]
    mean_off = float(np.mean(win))
    spread = float(np.max(np.abs(win - mean_off)))
    bad = np.nonzero(np.abs(offs - mean_off) > 20e-12)[0]
    k0 = bad[-1] + 1 if len(bad) else 0
    return offs, mean_off, spread, k0


def model_acquire(c, wd, band, vtap, us):
    """The model loop from the same start (see the docstring); prints its figures."""
    wm = pathlib.Path(wd) / "model"
    p = mr.measure_step_params(c, wm, band, vtap)
    run = wm / "acquire"
    run.mkdir(parents=True, exist_ok=True)
    pdir = mr.write_params(run / "params", p)
    sim = mr.compile_model(run, mr.MODEL / "tb" / "kv_step_tb.sv")
    cycles = int(math.ceil(us * 1e-6 / TREF)) + 2
    mr.run_vvp(run, sim, [f"+pdir={pdir}/", f"+n={N}", f"+band={band}", "+trim=160",
                          f"+red_en={RED_EN}", f"+v0={vtap:.6f}", "+step_ps=-2000", "+step_cycle=1",
                          f"+cycles={cycles}", "+edges=edges.txt"])
    ref, div = mr.read_edges(run / "edges.txt")
    if len(ref) < core.LOCK_CYCLES + 2 or len(div) < core.LOCK_CYCLES:
        raise kspice.BenchError(f"model run: {len(ref)} reference and {len(div)} divider edges")
    t_hand = ref[1] - 0.5 * TREF
    re_ = ref[1:]
    re_ = re_[re_ < div[-1] - 0.5 * TREF]
    offs, mean_off, spread, k0 = lock_figures(re_, div)
    locked = int(spread <= 20e-12)
    kspice.figure("model_locked", locked, "{:d}")
    kspice.figure("model_offset_spread_ps", spread * 1e12)
    if locked:
        kspice.figure("model_lock_time_us", (re_[k0] - t_hand) * 1e6)
    return p["cpu_s"]


def main():
    name, c = kspice.corner_from_args()
    us = float(sys.argv[sys.argv.index("--us") + 1]) if "--us" in sys.argv else 2.5
    wd = kspice.workdir("acquire")
    vh = 0.5 * c["vdd"]
    band, _, _, _, cpu = osc.core_search(c, wd, [])
    vtap = 0.28 * c["vdd"] + PRE_SEL * 0.0275 * c["vdd"]   # the tap's ladder value (start only)
    tstop = T_HAND_NS + us * 1e3
    print(f"acquire at {name}: band {band}, vctrl from tap {PRE_SEL} ({vtap:.4f} V), "
          f"{us} us after the hand-off, red_en = {RED_EN}", flush=True)
    cpu += model_acquire(c, wd, band, vtap, us)
    if "--model-only" in sys.argv:
        kspice.figure("cpu_min", cpu / 60)
        return
    # the divider's phase at the hand-off: the same deck with en = 0 up to the hand-off
    r = kspice.run(deck(c, band, vtap, 1.0, tstop + 1.0, tstop, stop_ns=T_HAND_NS), c, wd,
                   name="phase", expect=["done"])
    cpu += r["_cpu_s"]
    d = core.read_wave(wd / "wave.txt")
    de = edges(d[:, 0], d[:, 2], vh)
    if len(de) < 3:
        raise kspice.BenchError("phase run: the divider is not running")
    vtap_run = float(d[-1, 4])
    # reference edges every TREF from t_ref; choose t_ref so that the first reference rising
    # edge after the hand-off comes half a period after the divider's last edge before it
    t_hand = T_HAND_NS * 1e-9
    t_r = de[-1] + 0.5 * TREF
    while t_r < t_hand + 0.5 * TREF:
        t_r += TREF
    # en rises on the falling reference edge half a period before that edge
    t_hand = t_r - 0.5 * TREF
    t_ref0 = t_r - math.floor((t_r - 0.5e-9) / TREF) * TREF
    r = kspice.run(deck(c, band, vtap, t_ref0 * 1e9, t_hand * 1e9, tstop), c, wd,
                   name="acquire", expect=["done"])
    cpu += r["_cpu_s"]
    d = core.read_wave(wd / "wave.txt")
    t = d[:, 0]
    re_ = edges(t, d[:, 1], vh)
    de = edges(t, d[:, 2], vh)
    ce = edges(t, d[:, 3], vh)
    re_ = re_[(re_ > t_hand) & (re_ < t[-1] - 0.5 * TREF)]
    if len(re_) < core.LOCK_CYCLES + 1:
        raise kspice.BenchError(f"{len(re_)} reference cycles after the hand-off: the lock window "
                                f"needs {core.LOCK_CYCLES + 1} (run longer, --us)")
    offs, mean_off, spread, k0 = lock_figures(re_, de)
    t0, t1 = re_[-core.LOCK_CYCLES - 1], re_[-1]
    cw = ce[(ce >= t0) & (ce <= t1)]
    ppm = ((len(cw) - 1) / (cw[-1] - cw[0]) / FTARGET - 1) * 1e6
    locked = int(spread <= 20e-12 and abs(ppm) <= 100)
    ks = [p for col in (5, 6) for p in pulses(t, d[:, col], vh) if p[1] - p[0] > 1e-9]
    np.savetxt(wd / "acquire_offsets.csv", np.column_stack([re_ - t_hand, offs]), delimiter=",",
               header="t_after_en_s,div_minus_ref_s", comments="")
    kspice.figure("band", band, "{:d}")
    kspice.figure("vtap_v", vtap_run)
    kspice.figure("locked", locked, "{:d}")
    kspice.figure("offset_spread_ps", spread * 1e12)
    kspice.figure("freq_error_ppm", ppm)
    kspice.figure("k_entries", len(ks), "{:d}")
    if locked:
        kspice.figure("lock_time_us", (re_[k0] - t_hand) * 1e6)
    kspice.figure("cpu_min", cpu / 60)


if __name__ == "__main__":
    try:
        main()
    except kspice.BenchError as e:
        print(f"acquire failed: {e}", file=sys.stderr)
        sys.exit(1)
