#!/usr/bin/env python3
"""Design review RV-22: the jitter bench's two-thread part, its two impulse-sensitivity runs
(isf_q1 and isf_q2) started together from two threads, each in its own folder as the bench
runs them, repeated RUNS times (20 unless told) at one corner (tt unless told).

    python3 tests/jitter_isf_pairs.py [--runs 20] [--corner tt]     (make jitter-pairs)

The oscillator's lock point is searched once, as the bench does it (benches/jitter.py,
lock_point); then each repetition runs the bench's own two-thread part (jitter.isf_pair: both
decks through the benches' runner from two threads, each in its own folder, and their fits).
A repetition fails when a run fails (ngspice's error, a missing measure, or the runner's check
that no two live runs write one file, kspice.deck_files) or when its fitted impulse sensitivity
differs from the first repetition's (the runs are deterministic, so a run that read a broken
.spiceinit or another run's files would show here). It prints each repetition's result and exits
non-zero if any failed.

Two repetitions and the search took 7.4 minutes of wall time and 9.9 CPU minutes at tt on this
machine (beside other runs, 2026-12-25), so twenty take about 50 minutes: a command run by hand,
not a part of `make test`.
"""
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import kspice  # noqa: E402
import jitter  # noqa: E402
import numpy as np  # noqa: E402


def main():
    argv = sys.argv[1:]
    runs = int(argv[argv.index("--runs") + 1]) if "--runs" in argv else 20
    cname, c = kspice.corner_from_args(argv)
    wd = kspice.ROOT / "build" / "dev" / "jitter_isf_pairs" / cname
    shutil.rmtree(wd, ignore_errors=True)
    wd.mkdir(parents=True)
    (wd / "search").mkdir()
    band, v4, _ = jitter.lock_point(c, wd / "search")
    T = 1.0 / jitter.F0
    decks = jitter.isf_decks(c, band, v4, T)
    first, failed = None, []
    for k in range(runs):
        rd = wd / f"run{k:02d}"
        try:
            fits = jitter.isf_pair(c, rd, decks, T)     # the bench's own two-thread part
            h = {tag: fits[tag]["h"] for tag in decks}
        except kspice.BenchError as e:
            failed.append(k)
            print(f"run {k:2d}: FAILED: {e}", flush=True)
            continue
        if first is None:
            first = h
        same = all(np.array_equal(h[t], first[t]) for t in decks)
        if not same:
            failed.append(k)
        print(f"run {k:2d}: both runs completed; impulse sensitivity "
              f"{'the same as' if same else 'DIFFERENT from'} run 0's "
              f"(rms {np.sqrt(np.mean(h['isf_q1'] ** 2)):.6e} rad/C)", flush=True)
    print(f"jitter_isf_pairs: {runs} repetitions of the two impulse-sensitivity runs at {cname}, "
          f"{len(failed)} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
