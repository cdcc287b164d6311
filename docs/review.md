# Kavlin-Core review table

One line for each finding of the design review (title "Kavlin-Core design review"): the test
or run that covers it in this project, and its result, or the later build that will. A figure
names the run that made it; "CI" is the sign-off run of `.ci/run` (`signoff run
signoff/kavlin.toml`), whose figures stand in the README's table and in
`build/signoff/kavlin/spec/values.csv` of that run.

| finding | what the design does now | test or run that covers it | result, or the build that will |
|---|---|---|---|
| DR-1 trim holds the wrong quantity | the preset's trim step is ib·(Rstep + Rsc), Rsc a switched capacitor at fref, Rsc/(Rstep + Rsc) = 0.12 at tt (the step takes ib/4) | preset bench, figure step_mv at every corner; trim_accuracy and the R/C-skew model runs need the sequencer and the model | step 78.1 / 87.9 / 68.5 mV at tt / ss / ff (`python3 benches/preset.py`); trim_accuracy: next build (logic and model), pending |
| DR-2 binary bank gives uneven bands | bank of 15 thermometer-decoded capacitors graded geometrically, decoded by its own switch network, bottom plates bled to vss | vco bench: goals step_max_pct <= 12, step_min_pct >= 0, reach_up_min_pct >= 21 and reach_dn_min_pct >= 17 (the wider reach of the second review's case 1) at every corner; the model's N +- 1 assertion needs the model | largest step 8.9 / 10.9 / 7.7 %, monotonic, reach +24.3 / +22.9 / +23.2 % and -20.5 / -18.4 / -22.3 % at tt / ss / ff (`python3 benches/vco.py`; CI run in the README) |
| DR-3 band table too short | band table 1.28 to 7.16 GHz at tt; prescaler TSPC 2/3 at the full rate | rows range_low, range_high, band_overlap at every corner (vco bench); divider bench counts N = 10 to 16 at 13 GHz at ff and 8 GHz at tt (goal div_failures <= 0); 2x wire load: the wire-load study (later build) | see the README's table (CI); divider: 0 failures at every corner, 13 GHz at ff (`python3 benches/divider.py`) |
| DR-4 pumps run while the loop is open | pfd en holds both flip-flops in reset and red forces k = 0 | en_hold bench (ref and div toggling, en = 0, preset on): goal vctrl_dev_mv <= 1 at every corner; detector bench checks up = dn = 0 with en = 0; the model's assertion needs the model | vctrl held within 0.0002 / 0.0012 / 0.00002 mV at tt / ss / ff (`signoff sim signoff/kavlin.toml en_hold`); model: next build |
| DR-5 hand-back races the reset | red masks the first divided edge that finds UP low (and the reference edge that finds DN low); mask and k step come from one flip-flop per side; no su/sd | red_step bench: 3π reference step on the transistor detector-and-pump loop, goals slips_red_on <= 0 and slips_red_off >= 1; red_range bench from 0 past ±3π and back at every corner; the model's 3π step needs the model | slips 0 with range extension on, 1 with it off (tt, `python3 benches/red_step.py`); red_range: no slip, error <= 3.8 % of Icp at every corner (`python3 benches/red_range.py`) |
| DR-6 preset window moves with temperature | ladder in fractions of VDD (a string between vdd and vss), decision taps at 0.3075 and 0.665 VDD | preset bench: goals tap_lo_v >= 0.20 V and tap_hi_v <= 0.50 V at every corner | tap 1 at 0.212 / 0.195 / 0.226 V, tap 14 at 0.465 / 0.431 / 0.489 V at tt / ss / ff: the ss low tap misses by 5 mV (buffer offset at its range's end), pending |
| DR-7 preset settling biases counts | buffered preset (amplifier of cp_amp's kind, 300 uA output stage); the 64-cycle wait is the logic's | preset bench: goal settle_cycles <= 64 at every corner | 34 / 68 / 25 cycles at tt / ss / ff (`python3 benches/preset.py`; 78 at ss in `signoff sim ... preset` with the resized filter): ss misses, pending |
| DR-8 static phase error under mismatch | reset pulse 13.9 / 18.5 / 10.6 ps; pump devices in five parallel instances with an up/down replica servo; complementary amplifier input | detector bench goal reset_max_ps <= 25; pump_unit goals match_max_pct <= 5, match_est_pct <= 5, amp_offset_est_mv <= 12; static_phase_error over 30 seeds needs the pump bench (later build) | reset met at every corner; match 3.7 / 13.9 / 1.7 %, estimated 2.2-sigma match 18.6 / 13.1 / 24.7 % and amplifier offset 29.9 / 30.4 / 29.7 mV (`python3 benches/pump_unit.py`): not met within the device budgets, pending |
| DR-9 lock detector samples a changing count | (logic) count sampled on the falling reference edge, then retimed | the logic's RTL bench with div at random phases | next build (logic), pending |
| DR-10 CPU budget | the loop bench starts the transistor loop at its lock point (oscillator search, vctrl held, reference placed on the divider's edge) and runs 300 ns closed, the last 64 cycles judged | `.ci/run` prints the CPU minutes of each bench at each corner (figure bench_cpu_min); the README records them | loop 17.3 / 15.0 / 46.1 CPU min at tt / ss / ff (ff with chgtol 1e-16); the whole sign-off 118.8 CPU min against 180 (CI run on cd7d0df, listed in the README) |
