# Benches as decks: en_hold and pump_unit

Issue "oscillator margins", item 4: a bench that needs no search becomes a plain ngspice deck.
`benches/en_hold.sp` and `benches/pump_unit.sp` replace the Python benches `en_hold.py` and
`pump_unit.py` (deleted after commit aa9bd24, the last that holds them). The sign-off
supplies models, temperature, parameters and cells (`deck` entries in `signoff/kavlin.toml`, same
names, so the rows keep their figures; `as_printed` stays on `vctrl_dev_mv`). Each deck computes
its figures in its `.control` section: `meas` averages in loops over the reference cycles or the
held states, each measure given a sentinel first and checked after (a failed measure keeps its old
value in a loop), and a check that the transient reached its stop time (an ASAP7 abort can end a
run early and still exit 0; a `meas avg` over a window past the end gives 0 with no error). A
failure prints an `Error:` line and quits with exit 1, which voids the run.

## Runs compared

Python: `python3 benches/NAME.py --corner C` at commit 79941df. Deck: `signoff sim
signoff/kavlin.toml NAME --corner C` at commit aa9bd24, one run at a time.

pump_unit: every figure agrees within 0.06 % (the largest, leak_na at ff: 0.12277 against
0.1227 nA; match_max_pct 0.031 % at most). Row figures:

| figure | tt Python / deck | ss Python / deck | ff Python / deck |
|---|---|---|---|
| match_max_pct | 1.489 / 1.48936 | 2.93 / 2.93091 | 0.7286 / 0.728404 |
| leak_na | 0.11 / 0.109943 | 7.24 / 7.24023 | 0.1227 / 0.122773 |

The other nine (icp_ua, match_050_pct, aux_ratio, amp_offset_mv, amp_offset_pulse_mv,
dac_lin_pct, match_est_pct, amp_offset_est_mv, amp_offset_est_one_pair_mv) agree to the Python
bench's four printed digits, but for dac_lin_pct at tt (7.05543 against 7.056) and
match_050_pct at ff (0.785817 against 0.7856). The small remainder is the time-step sequence:
the deck's state sources are pulses, the Python bench's were piecewise-linear with a point at
every state boundary (note "pump_unit as a deck: the ff time step").

en_hold: vctrl_v, up_mean_v and up2_mean_v agree within 0.03 % (the same simulation). vctrl_dev_mv
does not:

| corner | Python | deck | Python's arithmetic on cycles 35 to 74 |
|---|---|---|---|
| tt | 0.0001574 | 0.000130038 | 0.00012837 |
| ss | 0.001195 | 0.00110519 | 0.0011075 |
| ff | 1.757e-05 | 1.78409e-05 | 1.7565e-05 |

Cause: the Python bench counted the cycles as `int(300e-9 / 4e-9)`, which is 74 in floating
point, so its "last 40 of 75" cycles were 34 to 73; the deck takes 35 to 74, as the bench
defines the figure. The figure is set by the first cycle of the window (the tail of the start
from 0.50 vdd: at tt 157 nV in cycle 34, 128 nV in cycle 35, about 25 nV from cycle 45 on), so a
one-cycle shift moves it by up to 17 %. The remaining 0.2 to 1.6 % is the averaging: the Python
bench averaged the waveform resampled at 80 ps (`linearize`), the deck integrates over the
simulated points (`meas avg`). Against the row's 1 mV the change is nil.

## Changes around the decks

- pump_unit's cell list drops `bias`: the sign-off requires a deck to instantiate every listed
  cell, and this bench feeds ib from ideal 5 uA sources, as the Python bench did.
- pump_unit needed a state clock for a time-step breakpoint at every boundary (note "pump_unit as
  a deck: the ff time step").
- `docs/results.py` reads a deck bench's figures from its `run.log` where there is no
  `command.log` (tried on the deck runs' folders only, not yet on a whole sign-off run).
- `.ci/cpu.py` reads `bench_cpu_min = X` from `spec/*/*/command.log`. A deck run writes
  `spec/BENCH/CORNER/run.log` and prints no such line, so cpu.py lists neither en_hold nor
  pump_unit and its total drops by their CPU (0.69 to 0.82 and 0.27 to 0.43 CPU min a corner in
  the clean-clone run of da96918, the README's CPU table); it does not fail, as it only looks at the command logs it finds.
  For DR-10 it would need a CPU figure for each deck run: the sign-off's folder records none, and
  ngspice prints its own (`rusage`) only when the deck asks. Not changed here (.ci is not this
  change's).
