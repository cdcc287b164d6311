#!/usr/bin/env python3
"""Bench `logic`: the self-checking RTL bench of the Kavlin-Core logic (rtl/, top kavlin_ctrl).

Builds rtl/*.sv with rtl/tb/kavlin_tb.sv under Icarus Verilog (iverilog -g2012) and runs it
with the stimuli of tests/cases (logic_regs.vec, logic_nwrites.vec). The bench is digital and
has no corner (no_corners in the sign-off configuration); its row is logic_bench at tt.

What the bench checks (each failed check prints "FAIL <name>" and counts once):
  - every register's power-up value and read-back; refused writes (N 9, 17, 0, 31, 255;
    band 16, 17, 255) keep the old value and set the error bit, which clears by writing 1;
  - N written in every sequencer state (second review, case 4): BIAS, PRESET, BAND, TRIM
    entry (10 to 16 after BAND), between the two trim counts (16 to 15), CLOSE, LOCK_WAIT,
    LOCKED (to LOCK_WAIT with the loop closed, band and trim kept), LOCK_WAIT after a locked
    N change, NO_BAND; each start-up ends LOCKED with the band nearest the target and the
    trim code within one code of TRIM_P over the dcount that the modelled oscillator implies
    for the final N, and equal to round(TRIM_P / dcount) of the measured dcount;
  - DR-9: the divided clock locked at 1000 phases (fixed seed) within +-100 ps of the rising
    reference edge, +-10 ps on each edge: lock within five windows every time;
  - case 2: second-pump activity while LOCKED (a 3 pi lagging step, a 3.2 pi leading step whose
    counts move before the activity is seen, and a 1 ns pulse) goes to
    LOCK_WAIT with en held, sets lol, never PRESET, and lock is regained;
  - case 5: divided clock 0.3 % slow with red_en = 0: lol within 3 us, then PRESET;
  - a reference no band reaches (oscillator too slow, too fast): NO_BAND, lock never;
  - LOCK_WAIT timeout (a dead loop): PRESET after 32 windows of 256 cycles, lock never;
  - a second pump held on through LOCK_WAIT (RV-14): never read as lock, PRESET at the timeout;
  - trim errors: TRIM_P 1048575 (code above 255) and no trim step (dcount 0): trim_err, code 160,
    the loop still locks, and trim_err clears at the next good trim;
  - manual mode: band and trim from the registers, no BAND or TRIM, loss of lock no restart;
  - monitors: en and pre_en never both high, en only in CLOSE, LOCK_WAIT, LOCKED (DR-4),
    n<4:0> changes and en rises only on a falling reference edge, lock = (state LOCKED).

Figures:
  failures       failed checks (row logic_bench). Caught by the planted faults: the count
                 sampled on the rising reference edge (DR-9 phases fail to lock), the
                 sequencer skipping the trim (the code stays 160, off the modelled one).
  dr9_unlocked   phases of the 1000 that did not lock within five windows; a rising-edge
                 sample of the count makes windows read 255 or 257 near the edge.
  lol_case5_us   time from the divided clock going 0.3 % slow to lol; a lock detector without
                 the running sum of window errors never sets it (and the bench fails).
  startup_us     power-up to LOCKED at N = 16; a sequencer that repeats or skips a step moves it.

Exits non-zero when the build fails, the simulation does not finish or prints no count.
"""
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def cpu_report():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_min = {(r.ru_utime + r.ru_stime) / 60:.3f}", flush=True)


def main():
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    run_dir.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    tb = ROOT / "rtl" / "tb" / "kavlin_tb.sv"
    vvp = run_dir / "kavlin_tb.vvp"
    if not rtl or not tb.exists():
        print("logic: rtl/*.sv or rtl/tb/kavlin_tb.sv missing", file=sys.stderr)
        return 2
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "kavlin_tb", "-o", str(vvp)]
                           + [str(p) for p in rtl] + [str(tb)],
                           capture_output=True, text=True)
    (run_dir / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not vvp.exists():
        sys.stderr.write(build.stdout + build.stderr)
        print("logic: the bench did not build", file=sys.stderr)
        return 2
    sim = subprocess.run(["vvp", "-n", str(vvp), f"+cases={ROOT / 'tests' / 'cases'}"],
                         capture_output=True, text=True, cwd=run_dir)
    out = sim.stdout + sim.stderr
    (run_dir / "run.log").write_text(out)
    for line in out.splitlines():
        if line.startswith("FAIL") or line.startswith("  "):
            print(line)
    m = re.findall(r"^failures = (\d+)\s*$", sim.stdout, re.M)
    if sim.returncode != 0 or len(m) != 1 or "$finish called" not in out:
        sys.stderr.write(out[-4000:])
        print("logic: the simulation did not finish with its count", file=sys.stderr)
        return 3
    figures = {"failures": int(m[0])}
    d = re.search(r"DR-9: 1000 phases .*?, (\d+) without lock", out)
    c5 = re.search(r"case 5: lol ([0-9.]+) us", out)
    su = re.search(r"start-up timing .* LOCKED (\d+)", out)
    if d:
        figures["dr9_unlocked"] = int(d.group(1))
    if c5:
        figures["lol_case5_us"] = float(c5.group(1))
    if su:
        figures["startup_us"] = int(su.group(1)) * 4e-3
    for k in ("dr9_unlocked", "lol_case5_us", "startup_us"):
        if k not in figures:                      # a check that did not run is a failure
            print(f"FAIL figure {k} not printed by the bench")
            figures["failures"] += 1
    for k, v in figures.items():
        print(f"{k} = {v:.3f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    rc = main()
    cpu_report()
    sys.exit(rc)
