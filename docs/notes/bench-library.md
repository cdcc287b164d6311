# One oscillator search, one runner, no bench importing another

Issue 22, item 3: what two benches shared was written in one of them and imported by the other;
the oscillator search was written five times. A move of code: every band, vctrl and gain stays
what its bench's own search gave (runs below).

## What moved

| what | from | to |
|---|---|---|
| the oscillator search (band by bisection or by band-ratio jumps at 0.50 VDD; vctrl by a secant or by the monotone cubic over the window; the gain from +-15 mV) | loop (`osc_len_ns`, `osc_freq`, `osc_deck`, `search`), pump (`osc_body`, `osc_freq`, `search`), duty (`f_mid`, `search`), jitter (`osc_levels`, `lock_point`) | `benches/lib/osc.py` (`search` with each bench's choices as parameters; `core_search` the whole-core benches' settings) |
| the decks of the search | `loop_osc.sp`, `pump_osc.sp` (one vctrl a run), `vco_levels.sp`, `jitter_osc.sp` (vctrl stepped) | `benches/lib/osc_fixed.sp`, `benches/lib/osc_levels.sp` |
| the estimates of f(0.50 VDD) a band, the stepped deck's body | vco (imported by duty), copies in loop and jitter | `osc.F0_EST`, `R_EST`, `G_EST`, `f_est`, `levels_body` (vco passes its run lengths) |
| the core deck's settings and helpers (bits, logic levels, the ring's, filter's and preset's .ic, the wave, the pair offsets) | loop (imported by acquire) | `benches/lib/core.py` |
| `high_intervals` | loop (imported by red_step) | `benches/lib/redlib.py` |
| the runner with a given netlist | pump's `run_deck` (imported by detector) | `mismatch.run_deck`, which is `kspice.run` with a CPU ledger |
| the jitter bench's template filler, band bits, ring cells; its transient-noise check | jitter and jitter_check (each imported the other) | `benches/lib/jitterlib.py`, `benches/lib/trnoise_check.py` (the bench passes its state, constants and CPU ledger) |
| the model's block measurements and its log reader | model (imported by lock_time) | `modelrun.measure_blocks`, `modelrun.read_log` |
| the recovered operating point (op_recovered), a given netlist, ngspice's counts | mismatch's runner | `kspice.run` (`netlist`, `op_singular`, `tolerate`, `on_cpu`) |
| the repeat of a stopped deck with Gear | `modelrun.preset_meas` by itself | `kspice.run(..., fallbacks=[kspice.gear_after_stall()])`, the reason printed |
| the jitter bench's two-thread ISF part | jitter's main, copied in tests/jitter_isf_pairs.py | `jitter.isf_decks`, `jitter.isf_pair`, called by both |

`grep -n import benches/*.py` shows no bench module imported by another. The library still
loads the preset bench's settle deck for the model (`modelrun.preset_meas` imports
`benches/preset.py` by path): open, below.

## Where the benches' searches differ (parameters of osc.search)

| bench | deck, read | band | vctrl | gain |
|---|---|---|---|---|
| loop, red_step, acquire | fixed, gear at the core's step, measured in the deck over rises 3 to 7 | bisection | secant, 3 steps, clamped 50 mV inside the rails | pair +-15 mV |
| pump | fixed, gear 5 ps for 4 ns, the wave's rising edges after 1 ns, the seed's netlist | bisection | secant, 4 steps, clamped 100 mV, must end within 2e-4 | pair +-15 mV (two threads) |
| jitter | stepped, trap 100 steps a cycle, both crossings from the wave | bisection | cubic over 0.20 to 0.50 V | pair and point at once, one step when 0.2 % off |
| duty | stepped, trap 50 steps a cycle, measured in the deck | band-ratio jumps from the estimate | cubic | the cubic's slope |
| vco | stepped, as duty (its own run lengths) | its band table (every band) | cubic, then its 4.0 GHz check run | pair +-15 mV |

## Runs compared

Before: the tree of 21c91f0. After: the benches of bc70508 (run from a copy of its tree made
before a docstring of the pump bench was reflowed; vco from the worktree with the same bench,
library and deck files). Each `python3 benches/NAME.py --corner tt`,
one bench at a time, and for loop and pump a driver that calls only their search
(`loop.search(c, wd, [])`, `pump.search(c, wd, netlist)`) and prints band, vctrl, f and Kvco at
full precision; every figure and every `#` line compared, and every run's `@@` values and deck
text (comments left out) where the run folders hold them.

| bench at tt | figures | CPU min before / after |
|---|---|---|
| loop search | band 11, vctrl 0.3616616244862192 V, f 4000290000.0 Hz, Kvco 8052666666.666667 Hz/V, both; its 9 decks the same text | 0.732 / 0.831 |
| pump search | band 11, vctrl 0.3616828538189551 V, f 4000298644.2625093 Hz, Kvco 8053097865.380701 Hz/V, both | 0.896 / 0.855 |
| vco | 68 figures, all the same but the CPU; 13 decks the same text, their `@@` values the same | 3.010 / 2.894 |
| red_step | 14 figures, the same but the CPU; 11 decks the same | 4.968 / 4.815 |
| detector | 17 figures, the same but the CPU; 2 decks the same | 4.742 / 4.568 |
| jitter | 15 figures and every `#` line the same but the CPU; ISF decks and waves the same | 4.758 / 5.918 |
| duty | 76 figures, the same but the CPU; 44 decks the same, their `@@` values the same | 5.220 / 5.475 |
| model | 13 figures and every `#` line the same but the CPU; 50 decks the same, their `@@` values the same | 5.336 / 5.208 |
| bias_mc (mismatch's runner, now kspice.run) | 19 figures and the 31 seeds' lines the same but the CPU (the seeds' lines in the order their threads ended); 31 decks the same, their `@@` values the same | 7.202 / 6.728 |
| `python3 tests/spiceinit_race.py --corner tt` | 600 runs in pairs in one folder, 0 failed | 0.089 (after) |

The jitter bench's search decks changed: it runs the shared stepped deck, whose ring and buffer
have supplies of their own (vddr, vddd) and other node names, where its own had one vdd. The
waves of its six search runs differ by 4.4 uV at most on the same time points; the pair's
frequencies by 5e-8 of themselves (4.0011576287 against 4.0011574131 GHz at the lock point),
its Kvco by 4e-9 (8.317237011 against 8.317237040 GHz/V); vctrl to six decimals, so the ISF decks
and every printed figure, are the same. The CPU differences follow the machine's load (load
average 9 to 10 on 8 cores beside other runs on the machine); the decks that ran are the same.

Not run: acquire (122 CPU minutes, outside the sign-off), lock_time, and the loop and pump
benches beyond their search (other branches' runs). acquire's decks and the loop bench's
whole-core decks, built by their own functions in both trees for band 11 at tt, ss and ff
(`acquire.deck`, `loop.core_deck`), are the same text; their search is the loop's, above.

ngspice's own counts (`rusage all`) are not printed by these decks; where the deck text is the
same, the run is.

## Open

- Done after this note's runs: `modelrun.preset_meas` loaded `benches/preset.py` (its settle
  deck, events, cycle means) by path, so the library depended on a bench; the preset bench's
  decks and their reading are now `benches/lib/presetlib.py`, which both take (commit d070770:
  the preset bench and the model bench at tt gave the figures of the run of 31221db).
- `benches/loop.py` keeps its own N, FREF, TRIM, RAMP_PS, METHOD, OPTIONS and LOCK_CYCLES, the
  same values as `benches/lib/core.py`'s (acquire and the whole-core search take core's): two
  copies of one set of constants, still open after the loop bench's cut was merged (it should
  take them from core).
- The pump bench's ladder of attempts (`pump.run_retry`, ATTEMPTS: start, step, hold, gmin)
  is its own retry mechanism; it could be a list of `kspice.Fallback`.
- `modelrun`'s oscillator table (the model's, every band at the taps) keeps its own estimates;
  `osc` imports `modelrun` (step, monotone cubic), so the estimates cannot come from `osc`
  without moving the cubic.
