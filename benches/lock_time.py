#!/usr/bin/env python3
"""Make target `lock-time`: lock time of the model with range extension on (red_en = 1) and off
(red_en = 0, the fallback mode) at one corner (specification, the integration package's lock
time with range extension on and off; architecture, section 5). Outside the sign-off, like the
acquisition bench.

1. Block measurements at this corner, in this run's folder, the model bench's own (its
   `measure`: oscillator tables, pump currents, reset pulse, preset, filter; nothing cached,
   nothing read from another run), written to the run's parameter folder.
2. Six model runs (model/tb/kv_model_tb.sv around the real logic, as synthesised), each with
   red_en = 1 and with red_en = 0 (+red_off=1):
     startup  scenario 0: power-on at N = 16, the sequencer's whole start (BIAS, PRESET, BAND,
              TRIM, CLOSE) to LOCKED and 2 windows held; red_en written to 0 during BIAS
     nstep    scenario 1: N = 15 locked after its own start-up, then N written to 16 (the
              settle row's event); red_en written to 0 during BIAS
     step3pi  scenario 2: N = 16 locked, then the reference's phase advanced by 1.5 cycles over
              3 reference periods (3 pi); red_en written to 0 once locked, before the step
   A probe module written into the run folder (lt_probe.sv, compiled beside the bench, the
   bench itself unchanged) logs every rising reference and divider edge.
3. Figures of each run, ONE definition for all (the acquisition bench's, design review RV-2):
     lock_us_EVENT_redR   from the event (power-on at time 0; the N write, logged "w"; the
                          step's start, logged "x") to the first reference cycle after which
                          every divider edge stays within +-20 ps of the final mean offset
                          (divider edge minus the nearest reference edge, mean over the last 64
                          reference cycles of the run). The run counts as locked only when those
                          64 cycles lie within +-20 ps of their mean and the divider's mean
                          frequency over them is within 100 ppm of fref; else it prints that it
                          did not lock, and no time
     lock_us_startup_from_en_redR   the same from en rising (CLOSE) to that cycle
     lockdet_us_EVENT_redR  from the event to the lock detector's lock: at start-up its first
                          rise; after a step only when lock drops (printed then; "held"
                          otherwise; "not regained" when it does not come back)
     slips_EVENT_redR     net cycle slips, from the unwrapped phase error e = ref phase - divider
                          phase in cycles (each edge counted, linear between edges): after a
                          step |round(e_final - e_before)|, e_before the mean of the 64
                          reference cycles before the event; at start-up |round(e_final)|, e
                          counted from the detector's first view after en rises (the first
                          reference and the first divider edge after en, so that e starts in
                          (-1, 1) as the detector sees it: a loop that acquires without a slip
                          ends at e = 0)
     peak_pi_EVENT_redR   the largest |e - e_before| after the event, in pi (steps only)
     red_entries_EVENT_redR  entries of the range extension (up2 or dn2 rising) after the event
Broken designs these figures catch: a range extension that does nothing gives the 3 pi step
red_en = 1 the slip of red_en = 0 (slips 1, equal lock times); a detector that loses its
frequency action never locks after a slip (no time); a lock detector that never fires prints no
lockdet time at start-up; a loop that locks with a whole-cycle offset after a slip counts the
slip. A lock time that reads the same for every run at every corner, or a start that never
leaves the band, would show in the table beside the settle row.

What the model leaves out is listed in its datasheet ("Kavlin-Core model", "What the model
leaves out"): the divider's and the detector's delays, the pumps' edge shapes, the bias cell's
start, noise, and the preset's leak.

Usage: benches/lock_time.py --corner tt|ss|ff     (KAVLIN_DEV_DIR selects the run folder;
       default build/dev/lock_time/CORNER; the figures also go to lock_time_figures.txt there)
"""
import concurrent.futures as cf
import math
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import kspice  # noqa: E402
import modelrun as mr  # noqa: E402
from kspice import BenchError  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent

FREF = 250e6
TREF = 1.0 / FREF
LOCK_CYCLES = 64        # the lock row's window (specification, row lock)
BAND_PS = 20.0          # +-20 ps of the final mean offset
PPM = 100.0             # the lock row's frequency limit
HOLD = 2                # windows held after LOCKED before a step (the model bench's DR-5 run)
AFTER_NS = 8000         # run after the N write and the 3 pi step (the settle row needs 3 us)

PROBE = """`timescale 1ps/1fs
// Generated by benches/lock_time.py in its run folder (not a source): every rising reference
// and divider edge of the model bench kv_model_tb, "r T" and "d T" (T in ps).
module lt_probe;
  integer fe;
  string fn;
  initial begin
    if (!$value$plusargs("edges=%s", fn)) fn = "edges.txt";
    fe = $fopen(fn, "w");
  end
  always @(posedge kv_model_tb.ref_clk) $fdisplay(fe, "r %.3f", $realtime);
  always @(posedge kv_model_tb.div) $fdisplay(fe, "d %.3f", $realtime);
  final $fclose(fe);
endmodule
"""

EVENTS = {
    "startup": ["+scenario=0", "+n=16", f"+hold={HOLD}"],
    "nstep": ["+scenario=1", "+n=15", "+n2=16", f"+hold={HOLD}", f"+after_ns={AFTER_NS}"],
    "step3pi": ["+scenario=2", "+n=16", f"+hold={HOLD}", f"+after_ns={AFTER_NS}"],
}

LINES = []


def out(s):
    LINES.append(s)
    print(s, flush=True)


def fig(name, value, fmt="{:.4g}"):
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} has no finite value")
    out(f"{name} = {fmt.format(value)}")


def compile_with_probe(wd):
    """iverilog -g2012 of model/*.sv, rtl/*.sv, the bench and the probe (the flags of
    modelrun.compile_model)."""
    probe = wd / "lt_probe.sv"
    probe.write_text(PROBE)
    srcs = sorted(str(p) for p in mr.MODEL.glob("*.sv"))
    rtl = sorted(str(p) for p in (mr.ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no rtl/*.sv to compile")
    cmd = ["iverilog", "-g2012", "-o", str(wd / "sim"), "-I", str(mr.MODEL)]
    cmd += srcs + rtl + [str(mr.MODEL / "tb" / "kv_model_tb.sv"), str(probe)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"iverilog failed: {p.stderr[-2000:]}")
    return wd / "sim"


def run_one(sim, wd, tag, pdir, args):
    run = wd / tag
    run.mkdir(exist_ok=True)
    for f in ("model.log", "edges.txt"):
        (run / f).unlink(missing_ok=True)
    mr.run_vvp(run, sim, [f"+pdir={pdir}/", "+log=model.log", "+edges=edges.txt"] + args)
    ev, end = mr.read_log(run / "model.log")
    ref, div = mr.read_edges(run / "edges.txt")
    return ev, end, ref, div


def unwrapped_error(ref, div, r0, d0, at):
    """e = ref phase - divider phase in cycles at the times `at`: each counted from its edge
    index r0 / d0 (phase 0 there), linear between edges."""
    pr = np.interp(at, ref, np.arange(len(ref), dtype=float)) - r0
    pd = np.interp(at, div, np.arange(len(div), dtype=float)) - d0
    return pr - pd


def analyse(tag, ev, end, ref, div):
    """Prints the figures of one run (see the docstring)."""
    event, red = tag.rsplit("_red", 1)
    sfx = f"{event}_red{red}"
    if len(end) > 4 and end[4] == "timeout":
        out(f"# {sfx}: the run timed out in state {end[1]}")
    if len(ref) < LOCK_CYCLES + 2 or len(div) < LOCK_CYCLES + 2:
        out(f"lock_us_{sfx}: did not lock ({len(ref)} reference, {len(div)} divider edges)")
        return
    if event == "startup":
        t_ev = 0.0
    elif event == "nstep":
        if not ev["w"]:
            out(f"lock_us_{sfx}: did not lock (N never written: no lock at N = 15)")
            return
        t_ev = ev["w"][0][0] * 1e-12
    else:
        if not ev["x"]:
            out(f"lock_us_{sfx}: did not lock (the step was never applied: no lock at N = 16)")
            return
        t_ev = ev["x"][0][0] * 1e-12
    # reference edges after the event that have a divider edge on both sides
    sel = (ref > t_ev) & (ref > div[0]) & (ref < div[-1] - 0.5 * TREF)
    re_ = ref[sel]
    if len(re_) < LOCK_CYCLES + 1:
        out(f"lock_us_{sfx}: did not lock ({len(re_)} reference cycles after the event)")
        return
    j = np.searchsorted(div, re_)
    near = np.where(np.abs(div[j - 1] - re_) < np.abs(div[j] - re_), div[j - 1], div[j])
    offs = near - re_
    win = offs[-LOCK_CYCLES:]
    mean_off = float(np.mean(win))
    spread = float(np.max(np.abs(win - mean_off)))
    t0w, t1w = re_[-LOCK_CYCLES - 1], re_[-1]
    dw = div[(div >= t0w) & (div <= t1w)]
    ppm = ((len(dw) - 1) / (dw[-1] - dw[0]) / FREF - 1) * 1e6
    locked = spread <= BAND_PS * 1e-12 and abs(ppm) <= PPM
    bad = np.nonzero(np.abs(offs - mean_off) > BAND_PS * 1e-12)[0]
    k0 = int(bad[-1]) + 1 if len(bad) else 0
    en_up = [t * 1e-12 for t, v in ev["e"] if int(v) == 1]
    t_en = en_up[-1] if en_up else None
    if locked:
        fig(f"lock_us_{sfx}", (re_[k0] - t_ev) * 1e6)
        if event == "startup":
            if t_en is None:
                raise BenchError(f"{sfx}: locked with en never risen")
            fig(f"lock_us_{event}_from_en_red{red}", (re_[k0] - t_en) * 1e6)
    else:
        out(f"lock_us_{sfx}: did not lock (last {LOCK_CYCLES} cycles spread "
            f"{spread * 1e12:.2f} ps, frequency {ppm:+.1f} ppm)")
    fig(f"offset_ps_{sfx}", mean_off * 1e12)
    fig(f"spread_ps_{sfx}", spread * 1e12)
    if len(en_up) > 1:
        out(f"# {sfx}: en rose {len(en_up)} times (the sequencer restarted)")
    # the lock detector
    lk = [(t * 1e-12, int(v)) for t, v in ev["l"]]
    if event == "startup":
        up = [t for t, v in lk if v == 1]
        if up:
            fig(f"lockdet_us_{sfx}", (up[0] - t_ev) * 1e6)
        else:
            out(f"lockdet_us_{sfx}: lock never asserted")
    else:
        drop = [t for t, v in lk if v == 0 and t > t_ev]
        if not drop:
            out(f"lockdet_us_{sfx}: held (lock never dropped)")
        else:
            back = [t for t, v in lk if v == 1 and t > drop[0]]
            if back:
                fig(f"lockdet_us_{sfx}", (back[0] - t_ev) * 1e6)
                out(f"# {sfx}: lock dropped {(drop[0] - t_ev) * 1e6:.3f} us after the event")
            else:
                out(f"lockdet_us_{sfx}: lock dropped {(drop[0] - t_ev) * 1e6:.3f} us after the "
                    f"event, not regained")
    # cycle slips from the unwrapped phase error
    tail = re_[-LOCK_CYCLES:]
    if event == "startup":
        if t_en is None:
            out(f"slips_{sfx}: no figure (en never rose)")
        else:
            r0 = int(np.searchsorted(ref, t_en, side="right"))
            d0 = int(np.searchsorted(div, t_en, side="right"))
            if r0 >= len(ref) or d0 >= len(div):
                out(f"slips_{sfx}: no figure (no edges after en)")
            else:
                e_f = float(np.mean(unwrapped_error(ref, div, r0, d0, tail)))
                fig(f"slips_{sfx}", abs(round(e_f)), "{:d}")
    else:
        pre = ref[(ref < t_ev) & (ref > div[0])][-LOCK_CYCLES:]
        if len(pre) < LOCK_CYCLES:
            out(f"slips_{sfx}: no figure ({len(pre)} locked cycles before the event)")
        else:
            e_b = float(np.mean(unwrapped_error(ref, div, 0, 0, pre)))
            e_f = float(np.mean(unwrapped_error(ref, div, 0, 0, tail)))
            e_a = unwrapped_error(ref, div, 0, 0, re_)
            fig(f"slips_{sfx}", abs(round(e_f - e_b)), "{:d}")
            fig(f"peak_pi_{sfx}", 2 * float(np.max(np.abs(e_a - e_b))))
    ks = [(t * 1e-12, int(u), int(d)) for t, u, d in ev["k"]]
    n_ent, prev = 0, (0, 0)
    for t, u, d in ks:
        if (u, d) != (0, 0) and (u, d) != prev and t > t_ev:
            n_ent += 1
        prev = (u, d)
    fig(f"red_entries_{sfx}", n_ent, "{:d}")


def main():
    cname, c = kspice.corner_from_args()
    wd = kspice.workdir(f"lock_time/{cname}")
    out(f"lock-time bench at {cname}: python3 benches/lock_time.py --corner {cname}, commit "
        f"{kspice.commit_label(['benches', 'model', 'rtl', 'spice'])}")
    p = mr.measure_blocks(c, wd)
    pdir = mr.write_params(wd / "params", p)
    sim = compile_with_probe(wd)
    jobs = {}
    for event, args in EVENTS.items():
        for red in (1, 0):
            jobs[f"{event}_red{red}"] = args + ([] if red else ["+red_off=1"])
    res = {}
    with cf.ThreadPoolExecutor(max_workers=2) as pool:     # two processes at most
        futs = {k: pool.submit(run_one, sim, wd, k, pdir, a) for k, a in jobs.items()}
        for k, fu in futs.items():
            res[k] = fu.result()
    for k in jobs:
        analyse(k, *res[k])
    (wd / "lock_time_figures.txt").write_text("\n".join(LINES) + "\n")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"lock-time bench failed: {e}", file=sys.stderr)
        sys.exit(1)
