# Runner: two runs in one folder read a truncated .spiceinit (design review RV-22)

**What failed.** A clean-clone sign-off of dbf6bd5 lost its jitter bench: the second impulse-
sensitivity run (isf_q2) stopped with "Unknown model type bsimcmg_va" and "Unable to find
definition of model pmos_rvt", and the verdict fell to FAIL on a bench that had passed before.

**Cause.** ngspice reads `.spiceinit` (the kit's BSIM-CMG OSDI load, one thread) from its working
folder when it starts. The runner (`benches/lib/kspice.py`, `run`) rewrote that file before every
deck, with an open-truncate-write. The jitter bench runs its two impulse-sensitivity decks from two
threads in one folder, and the model bench ran its preset and pump decks the same way: a run that
started while the other thread had just truncated the file read it empty.

**Fix.**
- The runner writes `.spiceinit` only when it is missing or different, to a temporary name of
  its process and thread, and renames it over the old one (atomic): after the first write the
  file is never rewritten, and a reader sees the whole file or none (`kspice.write_spiceinit`,
  also used by the pump bench's own runner).
- One run folder a worker: the jitter bench's two impulse-sensitivity runs and its transient-noise
  check's two runs, and the model bench's preset, pump and reset-pulse runs, each in a subfolder
  of its own.

**Test.** `tests/spiceinit_race.py` runs 300 pairs of one-inverter operating points from two
threads in one folder, the second of each pair started 0 to 12 ms after the first (a fixed
sequence). With the runner as it was, 27 and then 13 of the 600 runs failed, each of the 13
logging "Unknown model type bsimcmg_va"; with the repair, 0 of 600. `make test` runs it before the
sign-off. A grep of `benches/` for `.spiceinit` finds only `kspice.write_spiceinit`.

**The benches after the change.** `python3 benches/jitter.py --corner tt` (the impulse-
sensitivity runs in their subfolders): rj_ps 1.568, as before, 4.17 CPU minutes; `python3
benches/model.py --corner tt` (preset, pump and reset-pulse runs in their subfolders): failures
0, 4.13 CPU minutes (both on commit 1f5404f, run one beside the other).

**Later checks.**
- The runner now holds each run's files (WD/NAME.*) while it is live. A second run of the same
  bench process that would write them fails at once (`kspice.deck_files`, used by
  `kspice.run` and `mismatch.run_deck`). So every sign-off run checks "one run folder a
  worker", which a grep of the benches could only suggest. The clean-clone run of 31221db
  (SIGNOFF OPEN) ran with it and no bench tripped it.
- `make jitter-pairs` (`tests/jitter_isf_pairs.py`) runs the jitter bench's two
  impulse-sensitivity runs from two threads, each in its own folder, twenty times at tt. On
  2026-12-25: 20 of 20 repetitions completed with the same impulse sensitivity, 0 failed, in
  59.0 CPU minutes and 47 minutes of wall time.
