# Benches as templates: the loop bench and the model's block measurements

Issue "oscillator margins", item 4: a command bench keeps its deck as a template beside its
script, which fills in only the numbers it found (`kspice.fill`, `<<name>>` placeholders).

## What moved

- `benches/loop.py`: the oscillator deck (band search, secant, gain, RV-8's gear and trap runs)
  to `benches/loop_osc.sp`; the whole-core deck (both phase runs and the locked run) to
  `benches/loop_core.sp`. The script still writes the `.ic` lists (the filter's capacitor
  nodes, read from the filter cell, and the ring's start state, shared with the acquisition
  bench), the two `stop when` lines (a comment line in the run that has no such stop) and the
  locked run's pull-in check (a comment line in the phase runs, as before). The oscillator's kick, which only that deck used, is
  now a line of its template (`ring_kick` is gone).
- `benches/lib/modelrun.py` (the model bench's block measurements and the loop bench's model
  step): the oscillator table to `benches/model_osc.sp`, the pump table to
  `benches/model_pump.sp` (its time-step cap is a placeholder now, filled with 0.15 ns or, after
  a stall, 0.1 ns, in place of a text replacement), the reset pulse to `benches/model_reset.sp`.
  The pump table's measures, one a held state, stay one block written by the script.
- `preset_meas` still runs the preset bench's own deck (`benches/preset.py`, `settle_body`) and
  writes a current probe and one measure into it; it checks that the lines it edits are there,
  so a change of that deck fails the model bench rather than measuring something else.
- `benches/model.py` has no deck text of its own.

## Runs compared

Before: commit 3c2a592. After: 234a1ba (loop) and b2f88a8 (modelrun). Each run as
`python3 benches/NAME.py --corner tt` from the worktree root; the run folders copied aside and
every generated `.sp` compared with comment lines and blank lines left out.

- Model bench (`build/dev/model/tt/`, 28 decks: 23 oscillator tables, pump, pfd, three preset):
  the same decks but for comment and blank lines (the three preset decks identical); every
  printed line identical but the CPU lines (4.424 and 4.562 CPU min).
- Loop bench (`build/dev/loop/`, 12 decks: 9 oscillator runs, phase, phase_rel, locked): the same
  decks but for comment and blank lines and the order of the `.ic` entries (below); every
  printed line identical (search: band 11, 0.3617 V, 4.00029 GHz, Kvco 8.053 GHz/V; phase run
  3.99953 GHz; release point 4.00398 GHz, last divider edge at 12.0213 ns). Both runs were
  stopped once `locked.sp` was written: the locked run (about 50 CPU min) and what follows it
  were not run.
- The decks built after the locked run (RV-8's two oscillator runs, the model step's
  `step_osc`, `step_pump` and `step_pfd`), the ff and ss variants (chgtol at ff) and the pump
  table's 0.1 ns retry: built by calling `osc_deck`, `core_deck`, `osc_table`, `pump_table` and
  `reset_pulse` from a scratch script outside the repository with fixed numbers at tt, ss and
  ff, ngspice replaced by a catcher, before (3c2a592) and after (b2f88a8, and again at
  18fa967): 39 decks, the same but for comment and blank lines (and, before 18fa967, the `.ic`
  order).

## The `.ic` order

`lpf_ic_nodes` returned the filter's nodes in a set's order, which Python's string hashing
changes from process to process: the `.ic` line of the core decks listed `v(xcore.xlpf.n1)` and
`v(vctrl)` in either order from one run to the next (both runs above, both orders). It does not
move a figure: the phase runs printed the same numbers under both orders. The nodes are sorted
now (18fa967), so the same numbers give the same deck text: run again at tt, the loop bench
wrote the decks of 3c2a592's run (search, phase, phase_rel, locked) but for comment and blank
lines, `.ic` order included, and printed the same lines; the scratch decks built under two
different hash seeds are identical. The acquisition bench's core deck uses the same list.
