# Benches as templates: red_range, red_handback, red_step

Issue "oscillator margins", item 4: a command bench keeps its deck as a template beside its
script. The three range-extension benches wrote their decks as Python strings; each deck is now a
template, `benches/red_range.sp`, `benches/red_handback.sp` and `benches/red_step.sp`, filled by
`kspice.fill`. The scripts fill in only what they compute: the clocks' PWL points (one placeholder
each), en's edge or PWL, red_en's level or source, the stop time and, in red_step, the
oscillator's Kvco and v0 from its search, t0, N, the breakpoint pulse's times, the `.ic` list
(vctrl and the lpf cell's capacitor nodes, read from the cell) and the largest step. What was
fixed moved into the templates with its reason beside it: the trim sources (code 160), the
detector-and-pump instance block with its wire load, the transient options, vctrl at 0.35 V, the
100 ps largest step of red_range and red_handback and red_step's f0 = 4.0 GHz. The scripts no
longer hold the constants VCTRL, TRIM, TMAX (red_range, red_handback) or TRIM, F0 (red_step).

`benches/lib/redlib.py` keeps `instances()`, `trim_sources()` and `TRAN_OPTIONS`: the detector
and pump benches still build their decks from them. The three templates write the same lines
out, so a change of a cell's ports or of those options is to be made in both places.

## Runs compared

Each bench at tt, `python3 benches/NAME.py --corner tt` from the worktree's root, before at
3c2a592 and after at 2a318d9, run folders `build/dev/NAME/` copied aside and compared:

- Every generated deck (red_range_on_tt, red_range_off_tt, red_handback_plus_tt,
  red_handback_minus_tt, red_step_on, red_step_off) has the same lines in the same order once its
  comment lines are set aside; no blank line differs. The comment lines that differ are the
  template's: its header (what the deck runs, the placeholders and what fills them) and the
  comments beside the trim sources, the instance block, the wire load, the options, the
  transient, the waveform file and the end marker (29, 31 and 54 added, 1, 1 and 3 changed).
  red_step's oscillator decks (`osc/`, the loop bench's search) are byte-identical.
- Every waveform file (`wave.txt` of the six runs) and red_range's `curve.csv` are
  byte-identical.
- The printed output is identical but for the CPU lines (cpu_s, cpu_min, bench_cpu_min and
  red_step's per-run CPU lines), which measure the machine, not the circuit. Figures at tt:
  red_range range_err_max_pct 2.525, slips 0, k_transitions 4, icp_ua 41.42, wrap_seen 1,
  red_off_cp2 0; red_handback handback_slips 1, handback_k_missed 0, icp_ua 40.94;
  red_step slips_red_on 0, slips_red_off 1, cp2_pulses_locked 0, err_peak_pi 2.813,
  final_err_ps -158.3, k_transitions_on 2 (oscillator: band 11, v0 0.3617 V,
  Kvco 8.053 GHz/V).

red_handback's handback_slips = 1 at tt is the mirror trial at a 55 ps lead, before and after
alike: the open re-entry of the note on the hand-back from k = -1, not a change of this move.

## Left as it was

- red_step's red-off run writes the reference's and p's PWL points up to the red-on run's
  length (90 cycles) while it stops at 38; the points past the stop time are never reached.
- red_range.py holds a function `start()` that nothing calls.
- red_step reads the lpf cell's capacitor nodes from `spice/lpf.sp` also under the sign-off,
  whose cells come from its own netlist; the two are the same file today.
- The dead locals `ts` and `fdev` of red_step's old deck function went with the string they sat
  beside (they fed nothing).
