# Kavlin-Core review table

One line for each finding of the design review (title "Kavlin-Core design review"): the test
or run that covers it in this project, and its result, or the later build that will. A figure
names the run that made it; "CI" is the sign-off run of `.ci/run` (`signoff run
signoff/kavlin.toml`), whose figures stand in the README's table and in
`build/signoff/kavlin/spec/values.csv` of that run.

| finding | what the design does now | test or run that covers it | result, or the build that will |
|---|---|---|---|
| DR-1 trim holds the wrong quantity | the preset's trim step is ib·(Rstep + Rsc), Rsc a switched capacitor at fref, Rsc/(Rstep + Rsc) = 0.12 at tt (the step takes ib/4) | preset bench, figure step_mv at every corner; trim_accuracy and the R/C-skew model runs need the sequencer and the model | step 78.1 / 87.9 / 68.5 mV at tt / ss / ff (`python3 benches/preset.py`); the sequencer's trim (code = TRIM_P / dcount, two 4096-cycle counts) is built: trim_accuracy 1.66 / 7.52 / 4.68 %, R +20 % C -20 % at N = 16 +1.43 / +6.28 / +3.07 %, R -20 % C +20 % +2.56 / +11.68 / +4.84 % (CI): ss misses, pending |
| DR-2 binary bank gives uneven bands | bank of 15 thermometer-decoded capacitors graded geometrically, decoded by its own switch network, bottom plates bled to vss | vco bench: goals step_max_pct <= 12, step_min_pct >= 0, reach_up_min_pct >= 21 and reach_dn_min_pct >= 17 (the wider reach of the second review's case 1) at every corner; the model's assertion that N + 1 and N - 1 lie inside the chosen band | largest step 8.9 / 10.9 / 7.7 %, monotonic, reach +24.3 / +22.9 / +23.2 % and -20.5 / -18.4 / -22.3 % at tt / ss / ff (`python3 benches/vco.py`; CI run in the README); the model's N +- 1 assertion holds at every corner (CI, model bench failures 0) |
| DR-3 band table too short | band table 1.28 to 6.51 GHz at tt at the doubled wire load (1.28 to 7.16 at 1x); prescaler TSPC 2/3 at the full rate | rows range_low, range_high, band_overlap at every corner (vco bench); divider bench counts N = 10 to 16 at 13 GHz at ff, 8 GHz at tt and 6 GHz at ss (goal div_failures <= 0); the wire-load study at 1x and 2x | CI of b7b5449 (2x): 1.279 to 6.512 / 0.787 to 4.493 / 2.196 to 9.222 GHz at tt / ss / ff, divider 0 failures at every corner; every row at 1x and 2x in the wire-load study's page |
| DR-4 pumps run while the loop is open | pfd en holds both flip-flops in reset and red forces k = 0 | en_hold bench (ref and div toggling, en = 0, preset on): goal vctrl_dev_mv <= 1 at every corner; detector bench checks up = dn = 0 with en = 0; the model's assertion of no pump current outside CLOSE, LOCK_WAIT and LOCKED; the logic bench's check that en is high only there | vctrl held within 0.00013 / 0.0011 / 0.000018 mV at tt / ss / ff (the deck bench, `signoff sim signoff/kavlin.toml en_hold --corner C`, commit aa9bd24); model: no pump current outside those states at any corner (CI, model bench failures 0); logic bench: 0 cycles with en high outside them (`python3 benches/logic.py`) |
| DR-5 hand-back races the reset | red masks the first divided edge that finds UP low (and the reference edge that finds DN low); mask and k step come from one flip-flop per side; no su/sd | red_step bench: 3π reference step on the transistor detector-and-pump loop, goals slips_red_on <= 0 and slips_red_off >= 1; red_range bench from 0 past ±3π and back at every corner; the model's 3π step at every corner | slips 0 with range extension on, 1 with it off (tt, `python3 benches/red_step.py`); red_range: no slip, error <= 3.8 % of Icp at every corner (`python3 benches/red_range.py`); model: no slip, no return to PRESET and lock regained with red_en = 1, one slip with red_en = 0, at tt, ss and ff (CI, model bench) |
| DR-6 preset window moves with temperature | ladder in fractions of VDD (a string between vdd and vss), decision taps at 0.3075 and 0.665 VDD | preset bench: goals tap_lo_v >= 0.20 V and tap_hi_v <= 0.50 V at every corner | tap 1 at 0.212 / 0.195 / 0.226 V, tap 14 at 0.465 / 0.431 / 0.489 V at tt / ss / ff: the ss low tap misses by 5 mV (buffer offset at its range's end), pending |
| DR-7 preset settling biases counts | buffered preset (amplifier of cp_amp's kind, 300 uA output stage); the 64-cycle wait is the logic's | preset bench: goal settle_cycles <= 64 at every corner | 34 / 68 / 25 cycles at tt / ss / ff (`python3 benches/preset.py`; 78 at ss in `signoff sim ... preset` with the resized filter): ss misses, pending |
| DR-8 static phase error under mismatch | reset pulse 14.3 / 18.9 / 10.8 ps; pump devices in five parallel instances with an up/down replica servo whose pull-up can exceed its sink 16:1 (note on seed 9's down current); complementary amplifier input | detector bench goal reset_max_ps <= 25; pump_unit goals match_max_pct <= 5, match_est_pct <= 5, amp_offset_est_mv <= 12; static_phase_error and the simulated match and offset over 30 seeds from the pump bench, in the sign-off at every corner (RV-20) | CI of 5474406: reset met at every corner; match 1.49 / 2.93 / 0.73 % at tt / ss / ff (pump_unit); static phase error, worst of 30 seeds, 4.665 / 4.218 / 35.27 ps (ff fails: RV-23), spur -94.2 / -82.2 / -72.7 dBc; simulated worst match 14.09 / 18.06 / 19.12 % and amplifier offset 37.71 / 44.53 / 35.79 mV against 5 % and 12 mV: pending CI of 48bee48: static phase error 2.241 / 4.146 / 2.215 ps, met (RV-27). |
| DR-9 lock detector samples a changing count | (logic) count sampled on the falling reference edge, then retimed | the logic's RTL bench with div at 1000 phases (fixed seed) around the rising reference edge; planted fault fault_lockdet_rising (count sampled on the rising edge) | all 1000 lock within five windows, slowest 1026 cycles (`python3 benches/logic.py`, commit 591f472); the planted fault leaves 62 phases unlocked (by hand) |
| DR-10 CPU budget | the loop bench starts the transistor loop at its lock point and runs closed to its 64-cycle window and the 100 ps step; ff at a 2.5 ps cap at default tolerances (RV-5); the pump bench uses a phase integrator and an ideal divider, three ngspice processes at nice 10 that fill the cores the loop benches leave idle | `.ci/run` prints the CPU minutes of each bench at each corner, the planted faults' reruns included (figure bench_cpu_min); the README records them | CI of 5474406: 442.5 CPU min with the faults, 73 minutes of wall time on 8 cores; the pump bench, in the sign-off since this build (RV-20), 70.0 / 56.2 / 90.0 and the loop 44.6 / 41.3 / 36.2 at tt / ss / ff; the 64-cycle windows set floors near 27 (loop, tt) and 43 (pump, a corner); against 180: pending (notes on the loop bench's and the pump bench's CPU). Since db192da (a commit of a submission that did not land; not in this history) the loop bench runs its step in a run of its own beside the locked run (note on the loop bench's split): by hand on the slow machine of 2026-12-24, 114.6 / 110.2 / 183.8 CPU min and 68 / 68 / 110 min of wall time at tt / ss / ff, against one run's 93.8 / 88.6 CPU min at tt / ss (clean-clone run of b92bb8b (a commit of a submission that did not land; not in this history), same machine): about a fifth more CPU, about 0.7 of the wall time; on that machine the sign-off's CPU, about 1150 minutes with the pump bench, does not fit CI's 120 minutes on eight cores CI of 5b7d207 (clean clone, 2026-12-25): 460.6 CPU min with the faults, 63 minutes on 8 cores; loop 50.8 / 47.6 / 65.1, pump 54.9 / 47.2 / 61.3 at tt / ss / ff; each bench's CPU and wall minutes in the README (note on the sign-off's cost): against 180, pending (cpu_budget) |

## Review of the first build (RV-1 to RV-14)

Runs named here: "CI" is the sign-off run of `.ci/run` on a clean clone of commit da96918,
named in the README, whose figures stand in the README's table; "loop by hand" is `python3
benches/loop.py --corner C` on commits 6855fa7 (tt) and 0b43d53 (ss); "pump by hand" is `python3
benches/pump.py --corner C` on the commits the pump datasheet names; other runs are named where
they stand.

| finding | what the design does now | test or run that covers it | result, or what is left |
|---|---|---|---|
| RV-1 Kvco is S-shaped | one Kvco, the local slope at the lock point, in the loop, the model, the vco bench and the jitter bench; the model's oscillator is a monotone cubic through 9 to 10 measured points per lockable band; the trim's chord starts one tap below the predicted lock tap (CHORD_TAPS = 1, note on the trim's chord) | vco bench figures kvco_lock_ghz_per_v and kvco_ratio at every corner; row trim_accuracy (model bench) | CI of b7b5449 (2x wire load): Kvco at the lock point 8.23 / 5.80 / 8.89 GHz/V, slope ratio 2.79 / 1.81 / 4.25 at tt / ss / ff (at 1x 8.49 / 7.34 / 9.05: at 2x the ss lock point sits higher on the curve, where it flattens); trim error 4.21 / 6.77 / 4.92 % (1.66 / 7.52 / 4.68 at 1x): ss misses after four recorded attempts, pending |
| RV-2 the transistor loop never acquires | `make acquire`: one transistor run at tt from the sequencer's hand-off (band search, vctrl from the preset tap, reference half a period off, red_en = 1; `RED=off` the same with red_en = 0), and the model loop from the same start (band, tap, half-period phase; its blocks measured at tt in the same run) | the make target, outside the sign-off; the lock-time table (docs/lock-time.md) | transistor runs (`benches/acquire.py --corner tt --us 1.5`, with and without `--red-off`, commit e4d5d20 (a commit of a submission that did not land; not in this history)): locked, lock time 0.434 us after the hand-off with range extension on and off, no range-extension entry, 140 CPU min each beside a sign-off run (`plots/acquire_tt.png`); the same runs' model run, whose reference moved 2 ns ahead so that its divider lagged by half a period where the transistors' led, gave 0.154 us; from the transistors' side (step_ps = -2000, `benches/acquire.py --corner tt --us 1.5 --model-only`, commit 73fb7ca) the model locks in 0.438 us, within 1 % of the transistors' 0.434: at half a period the side of the start sets the lock time. Met |

| RV-3 the lock window holds the start transient | the loop closes after its pull-in (from the RV-12 release) before its 64-cycle window | loop bench figures offset_spread_ps, offset_drift_ps, freq_error_ppm, pull_in_us, pull_peak_ps (the pull-in's largest excursion from the window's mean) | clean-clone run of b7b5449 (2x): spread ±4.76 / ±8.98 ps, drift 4.07 / 13.09 ps, -21.9 / -57.7 ppm at tt / ss, within the lock row; at ss the window is less settled than at 1x (drift 7.23 ps in the CI of da96918). pull_in_us read 0.002 us at ss and ff in the CI of da96918 because the pull-in's excursion never left ±20 ps (15.9 ps at ss); pull_peak_ps now prints it: 24.58 / 19.83 ps at tt / ss. Since db192da the step follows a window of its own run, released at the lock point: its 16 cycles drift 0.11 / -0.41 / -0.08 ps at tt / ss / ff (figure step_base_drift_ps; by hand at db192da), where the locked run's 64-cycle window still drifts 4.07 / 13.09 / 3.49 ps |
| RV-4 +4.5 ps nominal static phase error | not mended. Found: red's input stages convert the difference between the divider's and the reference's edge slopes into about 5 ps of offset (note on the nominal error); identical fast input buffers in red remove that (skew 0.0 to 0.2 ps between a 31 ps and a 10 ps edge) but leave +2.5 ps at tt from the pump side, the pfd's upb pulse 1.7 to 3.5 ps narrower than dn's; the buffered red is kept as a patch in the notes' alternatives folder, not merged (it stalls red_step at ff, adds CPU, and reaches +2.5 ps, not 1) | loop bench offset_ps at every corner; the pump bench's nominal run | loop offset +2.54 / -1.02 / +3.90 ps at tt / ss / ff (CI of fe86aaf): above 1 ps, pending |
| RV-5 ff at chgtol 1e-16 | the loop at ff runs at a 2.5 ps cap at default tolerances (fourth attempt, note on the ff stall): the trigger, the kit model's gate tunneling current outside the rails met by a Newton overshoot at a sharp edge, is avoided, not removed (3 ps still stalls); the model's blocks are measured at the same step (RV-8); red_step runs at ff with a 5 ps largest step in its red-on run | loop/ff CPU against loop/tt; the step at ff; red_step at ff | CI of 5474406: loop/ff 36.2 CPU min to the end of its window, locked, against 44.6 at tt (67.1 with chgtol 1e-16 in the CI of 2fffb8b); the whole ff run with the step by hand (commit 5474406): step_error_pct 5.33 %, 71.4 CPU min (about 1.6 times loop/tt's 44.6, against 1.3); the step runs at every corner in the sign-off since b92bb8b, whose clean-clone run did not finish loop/ff within its time-out on a machine that ran every bench 2.1 to 2.6 times slower (note on the sign-off run on a slow machine): pending; since db192da the step has a run of its own (note on the loop bench's split): by hand at db192da on the slow machine, loop/ff 183.8 CPU min against 114.6 at tt (1.6 times), its step run 103 CPU min, step_error_pct 4.613 %; red_step at ff: slips 0 on, 1 off (CI of 5474406) Sixth attempt (note on the ff stall): the kit's BSIM-CMG source compiled here with Newton-iteration limiting (fetlim on vgs and vgd, pnjlim on the junctions; equations and parameters the kit's, converged solutions the same on DC sweeps, the inverter chain, the oscillator and the locked deck's first 100 ns), loaded at ff by the runs that take the 5 ps cap: the whole core runs at ff at 5 ps at default tolerances. CI of 5b7d207: loop/ff 65.1 CPU min against loop/tt's 50.8 (1.28 times, within 1.3), locked, step_error_pct 12.41 %; red_step at ff: slips 0 on, 1 off: met |
| RV-6 a bench uses another corner's figures | red_step, pump and the model measure the oscillator's band, lock point and gain at their own corner in the same run | each bench prints the gain it measured | red_step at tt: band 11, 0.3344 V, 8.383 GHz/V; pump at ss: band 15, 0.3181 V, 7.231 GHz/V |
| RV-7 own rows in the specification's table; two estimates | the mismatch rows read the 30-seed pump bench's simulated figures; the second review's cases in Markdown in docs/ | the sign-off's goals cannot bound a bench's figure (they see only spec.ROW): the own rows stay [[spec]] entries marked as the project's; a tool row of the pending list says so | simulated worst match 23.8 / 44.9 % and amplifier offset 36.9 / 46.8 mV at tt / ss (pump by hand): not met, pending |
| RV-8 integration method | the model's oscillator table is measured under gear at 5 ps, the loop's own method and step; the jitter bench's impulse-sensitivity run is trap at 200 steps a cycle | loop bench figures f_gear_ghz, f_trap_1ps_ghz, gear_vs_trap_pct; the jitter bench's log (method and step of its ISF run) | clean-clone run of b7b5449 (2x wire load): gear 5 ps is 0.96 / 1.04 % below trap at 1 ps at tt / ss (0.93 / 1.01 / 0.85 % at tt / ss / ff at 1x, CI of da96918); the vco bench stays on trap; the jitter bench's ISF run is trap at 200 steps a cycle (T/200), its kicks linear (h at 0.5 fC over h at 0.25 fC: 1.005) |
| RV-9 two figures that cannot fail | lock_time_us is gone from the placed start (pull_in_us from the RV-12 release instead); the refm/divm match is the worst of 30 seeds | detector bench match_ps (row detector_delay_match) | 1.31 / 1.87 / 1.00 ps at tt / ss / ff (CI of fe86aaf): fails, pending; red's input buffers (the patch in the notes' alternatives folder) give 0.68 / 1.25 / 0.53 ps |
| RV-10 a hand-back can lose a reference edge | red gates each cross-term with the other flip-flop (four devices) | red_handback bench: k = +1 and -1, hand-back edge 0 to 120 ps ahead in 5 ps steps, at every corner (own row handback_slips); its mirror run's divided pulses no longer overlap the next edge (note on the re-entry) | one mirror trial of 50 fails at every corner, lead 55 / 80 / 40 ps at tt / ss / ff, following the detector's path delay: k re-enters through a race between red's sampler and the detector's own reset (not the cross-term); not mended in red: pending |
| RV-11 detector judged against half its load | the detector bench loads pfd with cp_main, cp_amp and cp_aux; the pass gate keeps its size (a stronger one makes the complement lead by 2 to 9 ps) | detector bench reset_max_ps, up_skew_ps, dn_skew_ps; loop bench skew and overlap in the window | reset 14.3 ps, skews 0.97 / 0.39 ps at tt (commit 495749d); in the loop at ss the skews stay within 2.5 ps, overlap 17.8 ps |
| RV-12 the lock row cannot fail for an open loop | vctrl released 1000 ppm of frequency above the core's 4.0 GHz point, printed as release_offset_ppm; the run stops after the pull-in unless the divider is within 600 ppm | planted fault pfd_en_low (pfd en tied low in the core), row lock_typical | by hand at tt: the patched copy reads locked = 0 and stops at 161 ns; CI: caught (faults check) |
| RV-13 the disabled preset leaks | its output stage is clamped off while disabled (note on the preset's leak) | preset bench leak_na; the pump bench takes the disabled preset's leak | 4.2 nA at tt (`python3 benches/preset.py --corner tt`), 3.5 to 3.9 nA at ss (was 15.8), 9.1 at ff, against the 1 nA goal: the rest is the switched capacitor's gate current; pending Since RV-19's gated clocks and the wider series device: 0.6212 / 0.931 / 0.6538 nA in the CI of 48bee48, met. |
| RV-14 a second pump held on counts 0 | the loop, red_step and red_range count intervals above VDD/2, a level held through the window included | planted fault red_up2_held_high on row range_extension_checks (red_step's loop runs away under it and its step stalls, a crash and no catch) | CI: failures 3 (20 and 21 slips) on the patched copy at tt and ss, 0 on the clean one; at ff the patched copy's red_en = 0 run fails its operating point since cp_main's servo fix, a crash and no catch (note on the fault's ff operating point): a listed miss, pending |

## Review of the third build (RV-15 to RV-23)

Runs named here: "CI" is the sign-off run of `.ci/run` on a clean clone named in the README
("CI of 31221db": 2026-12-25, from 05:58, SIGNOFF OPEN in 77 minutes);
"pump by hand" is `python3 benches/pump.py --corner tt` on commit 5240f96 (three ngspice
processes). The findings that later builds take up say which.

| finding | what the design does now | test or run that covers it | result, or the build that will |
|---|---|---|---|
| RV-15 the loop closes from C1's voltage | unchanged: the preset parks 64 cycles | the model bench's \|vctrl - v1\| at CLOSE, `make acquire` from the sequence's end | the build on the hand-back and the sequencer's limits |
| RV-16 loss of lock reads the live manual bit | unchanged | a logic-bench case writing manual while LOCKED | the build on the hand-back and the sequencer's limits |
| RV-17 a write of N while locked keeps band and trim | unchanged | model scenarios 16→10, 10→16, 15→16, 16→15 | the build on the hand-back and the sequencer's limits |
| RV-18 the hand-back race is still in red | unchanged (handback_slips 1 at every corner) | red_handback with 1 ps steps round the failing lead | the build on the hand-back and the sequencer's limits |
| RV-19 the disabled preset switches its capacitor | A's and B's clocks gated by pre_en (NAND / NOR): disabled, both gates open and nothing switches | the pump bench's nominal spur, leak and time points a cycle before and after, at every corner (note on the quiet disabled preset) | nominal spur -99.5 / -85.3 / -82.0 → -97.0 / -97.8 / -97.7 dBc, settling 48 / 64 / 16 → 32 / 48 / 16 cycles, points a cycle down 3 to 5 %; preset leak_na 4.37 / 3.15 / 6.66 → 0.62 / 0.82 / 0.65 nA at tt / ss / ff (scratch runs on 2026-12-24). CI of 31221db: nominal spur -97.38 / -107.6 / -97.73 dBc, the preset's leak 0.62 / 0.93 / 0.65 nA (preset bench), the nominal loop run 202 / 179 / 213 accepted time points a cycle, all 31 runs settled in 16 cycles at every corner |
| RV-20 two binding rows signed off nowhere | the pump bench is a bench of the sign-off at every corner (second in its list, two ngspice processes, each seed in its own folders); its settling test is the run's own, measured reference-to-divider in double precision (note on the settling test's precision), with room for 96 cycles in one run; an unsettled seed or a failed check is a figure (own rows pump_settled, pump_checks), so every seed's figures are printed | rows static_phase_error and reference_spur at tt, ss and ff in `signoff run`; pump_settled, pump_checks | CI of 5474406: static_phase_error 4.665 / 4.218 / 35.27 ps and reference_spur -94.2 / -82.2 / -72.7 dBc at tt / ss / ff; pump_settled 3 / 0 / 7 runs unsettled, pump_checks 0 / 0 / 0; pump bench 70.0 / 56.2 / 90.0 CPU min, the whole run 73 minutes of wall time on 8 cores: met (the rows themselves stay open at ff, RV-23) |
| RV-21 better cells kept aside as patches | cp_aux's T switch merged: the idle stacks' middle nodes clamped to the far rail (note on the second pump's idle leak); the preset's three-stage buffer stays a patch | second_pump_leak at every corner from the merged cp_aux; the loop, the pump bench, red_step, red_range and its two planted faults at ff with it; preset_settling, preset_tap_low and trim_accuracy with the merged buffer | cp_aux: CI of 31221db: second_pump_leak 0.0348 / 0.2155 / 0.0471 nA at tt / ss / ff, met (first cut 0.110 / 7.24 / 0.123); the loop at ff locked, step 4.49 %; the pump bench 0 of 31 unsettled at every corner; the five planted faults caught (both red faults at ff too); pump_unit at ff 2.45 CPU minutes (0.41 with the first cut): the held segments' cost of the note stays, without a stop. The preset's buffer: the build on the trim |
| RV-22 two runs share a folder's `.spiceinit` | the runner writes `.spiceinit` once by an atomic rename and never rewrites it; the jitter bench's two impulse-sensitivity runs and its transient-noise check's two runs, and the model bench's preset, pump and reset-pulse runs, each in a folder of its own; the runner fails a run at once when another live run of the bench writes the same files (`kspice.deck_files`, in every run of the sign-off) | `tests/spiceinit_race.py` (in `make test`): 300 pairs of runs in one folder from two threads; `make jitter-pairs` (`tests/jitter_isf_pairs.py`): the jitter bench's two-thread part twenty times at tt | the runner as it was: 27 and then 13 of 600 runs failed; repaired: 0 of 600 (note on the race); jitter at tt rj_ps 1.568 and model at tt failures 0 after the change (commit 1f5404f); `make jitter-pairs` at tt on 2026-12-25 (commit f4d14e4's benches): 20 of 20 repetitions with both runs complete and the same impulse sensitivity, 0 failed (59.0 CPU minutes, 47 minutes); the runner's check found no two live runs writing one file in the clean-clone run of 31221db |
| RV-23 at ff the loop loses its down current under mismatch | unchanged | the pump bench at ff, now in the sign-off | CI of 5474406: at ff 35.27 ps worst (seed 28), seeds 29 and 25 at -24.2 and +10.2 ps, 7 of 31 runs unsettled: as the review found; the repair is the build on the loop under mismatch CI of 48bee48, with the bias of RV-27's second attempt: 2.215 ps worst at ff (2.241 / 4.146 at tt / ss), met; 3 runs at ff still unsettled (pending pump_settled); they had started 88 to 201 ps off their lock point because the bench took three completed open runs for failures and measured the power-up retries before the bias had started (note on the pump bench's open runs at power-up). CI of 31221db, the bench repaired and cp_aux's T switch merged: 2.246 / 3.824 / 2.214 ps worst at tt / ss / ff, all 31 runs settled at every corner; the dc run's up and down currents with the transistor bias cell within 7.2 / 11.3 / 11.5 % of the same seed's from ideal sources (check: at least half). Met |

## Review of the fourth build (RV-24 to RV-27)

Runs named here: "CI of 81aaeb0" is `.ci/run` on a clean clone of 81aaeb0 (2026-12-24, 23:10 to
01:00; SIGNOFF FAIL by the pump bench's time-out at ff, note on the pump bench's time-out in CI);
"CI of 48bee48" is the same on 48bee48 (2026-12-25, from 01:55), whose outcome the README gives.

| finding | what the design does now | test or run that covers it | result, or the build that will |
|---|---|---|---|
| RV-24 CI's time is set by single runs that grow with the rows | the loop bench's step in a run of its own beside the locked run (note on the loop bench's split); the pump bench's six processes a corner at nice 19 fill the cores the loop benches leave; `.ci/run` prints each bench's CPU and the run's wall time | `.ci/run`'s CPU list and wall-time line | CI of 81aaeb0: 110 minutes, 620.6 CPU minutes without pump/ff, which reached its 100-minute time-out; loop/ff 146.9 CPU minutes, its step run alone about 85, against RV-24's 40 for a single run: open (pending review_rv24, cpu_budget). CI of 31221db (pump bench repaired, note on the pump bench's open runs at power-up): 77 minutes on 8 cores, within the developers' guide's 90; 573.3 CPU minutes; the loop's step run at ff 3547 s of analysis, still over 40 minutes: open CI of 5b7d207: the longest single ngspice run is the loop's step run at ff, 36.1 CPU min (2165.6 s), within 40; CI 63 minutes on 8 cores, within 90; `.ci/run` also prints each bench's wall minutes and the longest single run: met (CI's 55 minutes of RV-33 is not, below) |
| RV-25 the jitter estimate's ring sits at the thermal limit | unchanged | a time-domain check of the bias-point weighting | not built: pending (review_rv25) |
| RV-26 the step and the offset are taken in the zero's tail | the step run is released at the lock point and takes its 16-cycle baseline from a settled loop before the step | step_base_drift_ps (within 0.5 ps) and model_match from it | CI of 81aaeb0: step_base_drift_ps 0.156 / -0.250 / -0.046 ps, model_match 10.04 / 10.54 / 4.644 % at tt / ss / ff; the locked window's offset still drifts 4.22 / 13.05 / 3.60 ps: open for the offset (pending review_rv26). CI of 31221db: step_base_drift_ps 0.162 / -0.290 / 0.090 ps, model_match 9.786 / 10.50 / 4.49 %, offset drift 4.56 / 12.88 / 3.97 ps |
| RV-27 the bias reference collapses under mismatch | ln 64 core of unit instances in weak inversion, rvt mirror groups degenerated by 26 kOhm, 50 fF decoupling (note on the bias under mismatch, second attempt); the preset's output stage widened for the top tap the new bias moved (note on the preset's top tap under the skew) | bias_mc in the sign-off at every corner (rows bias_spread, bias_checks); static_phase_error and pump_settled at every corner | by hand on 2026-12-25: outputs within 8.98 / 6.31 / 11.67 % of nominal over the 30 seeds at tt / ss / ff, failures 0, start within 8.3 periods; the pump bench at ss all 31 runs settled, 4.147 ps worst; at ff seeds 11, 25, 28 settled at -2.22, -1.08, +0.89 ps (the old cell by hand: -5.2, -74.9, -38.2 ps, unsettled; note on the bias under mismatch); CI of 48bee48 and of 31221db: bias_spread 8.98 / 6.314 / 11.67 %, bias_checks 0, start within 7.45 / 5.93 / 8.33 periods from the ramp; static_phase_error 2.246 / 3.824 / 2.214 ps and every pump run settled in that of 31221db. Met |

## Review of the fifth build (RV-28 to RV-33)

Runs named here: "CI of 5b7d207" is `.ci/run` on a clean clone of 5b7d207 with `../shared` beside
it, CI=true and an empty HOME (2026-12-25, from 17:12; SIGNOFF OPEN, 63 minutes, 460.6 CPU
minutes, the five planted faults caught), whose figures stand in the README; "CI of 21c91f0" is
the design review's clean-clone run (80 minutes, 596.9 CPU minutes).

| finding | what the design does now | test or run that covers it | result, or the build that will |
|---|---|---|---|
| RV-28 the trim measures one current and sets another | unchanged | a 30-seed bench of the trim under mismatch (K/K_target per seed, the DAC's monotonicity) | not built: the build on the trim under mismatch (pending review_rv28_30) |
| RV-29 DR-1's skewed trim fails at ss | unchanged | the skewed trim figures as own rows at every corner | not built: the same build; CI of 5b7d207: trim_error_rhi_cl_pct and trim_error_rlo_ch_pct printed by the model bench, not judged |
| RV-30 the bias current's extremes lie between the corners | unchanged | the model or the trim bench at the two cross conditions | not built: the same build |
| RV-31 the package's records come from code not in this history | unchanged | every cited commit resolves, its figures those of the run it names | not built: the release-candidate build (pending review_rv31_32) |
| RV-32 the flow's divided clock is slower than the real one | unchanged | the flow's slack at the divided clock of the band table's top at ff over N = 10 | not built: the release-candidate build |
| RV-33 CI's time on the machine that lands the work | the sign-off's cost cut at its source (note on the sign-off's cost): the whole core at ff at the 5 ps cap with the limited BSIM-CMG (RV-5), the loop's step run with an 8-cycle pre-step window, the pump bench's breakpoints and largest step, bias_mc at 50 points a reference period, the flow without its GDS merge; one oscillator search and one runner in `benches/lib/` (note on the bench library) | `.ci/run` prints each bench's CPU and wall minutes, the total CPU, the longest single ngspice run and the whole run's wall time; the README records them | CI of 21c91f0: 80 minutes, 596.9 CPU min, the loop's step at ff 3547 s. CI of 5b7d207: 63 minutes, 460.6 CPU min, longest run 36.1 CPU min, every row met before still met: against 55 minutes and 400 CPU min, open (pending review_rv33, cpu_budget) |
| Duty above 53 % under mismatch | duty bench: core's load, both candidate bands, 100 draws | duty_high, duty_high_100 | CI of a2f3542: 53.08 % (tt); unmet after three attempts, pending |
