# Benches as templates: vco, divider, preset

Issue "oscillator margins", item 4: a command bench keeps its deck as a template `.sp` beside its
script, which fills in only the numbers it found (`kspice.fill`, `<<name>>` placeholders) and
runs it. A move of text: no figure, search, check or printed name changed.

## What moved

| bench | template | filled by | what the script still writes |
|---|---|---|---|
| vco | `benches/vco_table.sp` | `table_body` | `<<runs>>`: each band's alterparam lines, tran and measures |
| vco | `benches/vco_4g.sp` | `check_body` | numbers only |
| vco | `benches/vco_levels.sp` | `levels_body` (also the duty bench's search) | `<<pwl>>` (Vctrl's points), `<<measures>>` (one group a level) |
| divider | `benches/divider_count.sp` | `deck` | the requests' PWL points `<<rq0>>`..`<<rq4>>`, numbers |
| preset | `benches/preset_settle.sp` | `settle_body` (also the model bench) | the controls' PWL points, numbers |
| preset | `benches/preset_leak.sp` | `leak_body` | the time step and the largest step |

In the scripts, the vco bench's `deck_body(c, runs, temp, check)` is now two functions,
`table_body(c, runs, temp)` and `check_body(c, band, vctrl, f)` (no caller passed both);
`divider.pwl_bit` and `preset.step_src` return the PWL points, not the source line.

The model bench (`preset_meas` in the model's runner) edits the preset's settle deck by text: it
finds the line `NLd0 ib0 ib0 0 0 ...` and the line `linearize ...` and puts an ammeter and a
measure there. Both stay in `preset_settle.sp` as they were, and the template says so.

## Runs compared

Before: commit 3c2a592. After: the changed benches (vco and preset again at 69c0ec5, the last
commit; divider at the tree of 9e67041, duty at 9e67041). Each `python3 benches/NAME.py
--corner tt` from the worktree root, whole runs, every generated `.sp` diffed.

- vco: the 13 decks (vco_table, vco_slope, vco_4g, vco_pair, the temperature hold's five band
  choice runs and four tables) differ only by the templates' comment lines.
- divider: the three decks (1.2, 4.0, 8.0 GHz) differ only by comment lines.
- preset: settle and leak differ by comment lines and one blank line before `.end` (the old body
  had no line end after `.endc`).
- duty (`python3 benches/duty.py --corner tt`, for its search, which runs the vco bench's
  stepped deck): the three search decks (mid_b11, mid_b12, grid) differ only by comment lines;
  the 41 seed decks are byte for byte the same.
- The model bench's preset deck: `preset_meas` alone at tt, from a copy of 3c2a592 and from the
  worktree: its deck differs only by comment lines, a blank line and the path of the wire-load
  include (the copy's place); the six figures it returns are the same to the last digit.

Printed figures: every `name = value` line is the same in all four benches but the CPU ones
(`cpu_min`, `cpu_s`, `bench_cpu_min`, and the CPU seconds in the `#` lines), which change from run
to run; the duty bench prints its seeds in the order they finish, which changed too.

Not run: ss and ff, and the sign-off (`signoff validate signoff/kavlin.toml` passes; no path in
it changed).
