# Kavlin-Core model: real-number blocks around the real logic

The model of the architecture (title "Kavlin-Core architecture", section 8, "Model equations"):
one SystemVerilog file a block in `model/`, with `real` values in SI units, closed around the
real logic (`rtl/`, compiled as it is synthesised) by the bench `model` (`benches/model.py`).
Every number a model uses is measured at the bench's own corner, in the same run, on the
transistor cells (design review, RV-6), and written to the run's parameter folder; the models
read it at time 0 (`+pdir=DIR/`). Nothing is committed as a number, nothing is cached.

## Blocks

| file | block | equations | parameters (file in the run's folder) |
|---|---|---|---|
| `kv_osc.sv` | ring, bank, d2s (sections 4, 8) | theta += f(band, vctrl) dt by the trapezoid over each step; an output edge where theta crosses an integer, placed at (k - theta)/f inside the step; f a monotone cubic (Fritsch-Carlson) through the measured points of the band, never one slope (RV-1), the end slopes beyond them | `osc.txt`: band, vctrl, f |
| `kv_div.sv` | prescaler + divider (sections 6, 8) | counts the oscillator's rising edges; div rises at the start of a count, falls after N/2; a new N is taken at the terminal count | none |
| `kv_red.sv` | range-extension detector (section 5) | k: 0 -> +1 when a reference edge finds UP still high; +1 -> 0 at the first divided edge that finds UP low, which is masked; k = -1 mirrors it; en = 0 or red_en = 0 force k = 0; up2 = (k = +1), dn2 = (k = -1) | none |
| `kv_pfd.sv` | detector (sections 2, 8) | UP set by refm, DN by divm, both cleared the measured reset pulse after both are set; en = 0 holds both in reset (DR-4) | `pfd.txt`: reset pulse |
| `kv_cp_main.sv` | main pump | i = Iup(code, vctrl) UP - Idn(code, vctrl) DN, up and down apart (their difference is the mismatch), linear in the code between measured codes (the DAC is not linear), linear in vctrl between levels | `pump.txt`: code, vctrl, Iup, Idn |
| `kv_cp_aux.sv` | second pump (section 5) | i = ru(vctrl) Iup k(+1) - rd(vctrl) Idn k(-1), cp_aux's ratio to cp_main as measured | `aux.txt`: vctrl, ru, rd |
| `kv_lpf.sv` | filter (sections 3, 8) | the exact step of the state equations: vs += i dt/Ct; vd = vd_inf + (vd - vd_inf) e^(-dt/tau), vd_inf = i R C1/Ct; vctrl = vs + vd C1/Ct, v1 = vs - vd C2/Ct; a step at every change of i and every 100 ps (2 ns while the preset holds vctrl); pre_en = 1: vctrl settles to the preset's target with its measured time constant, C1 follows through R | `lpf.txt`: R, C1, C2 |
| `kv_preset.sv` | preset (sections 2, 4) | target = tap(pre_sel) + pre_step Vstep; taps linear through the measured taps 1, 8, 14 | `preset.txt`: taps 1, 8, 14, step, settling tau |
| `kv_core.sv` | the loop's parent | the blocks wired as `spice/kavlin_core.sp` | |

Benches: `model/tb/kv_model_tb.sv` (the logic and kv_core; scenarios by plusargs) and
`model/tb/kv_step_tb.sv` (kv_core alone, locked, with the reference step of model_match).

What the model leaves out: the divider's and the detector's propagation delays (in lock the loop
places div on the reference whatever they are), the pumps' edge shapes (rectangular pulses of
the measured currents), the bias cell's start (bias_en gates the pump currents), noise, and the
preset's leak with pre_en = 0.

## Measurements (benches/lib/modelrun.py), at the bench's corner

| measurement | deck | method |
|---|---|---|
| oscillator table | ring + bank + d2s + 21 fF, vctrl from an ideal source | gear at 5 ps (the transistor loop's method and step, RV-8); one transient a band, vctrl stepped through its levels, 1 cycle to settle and 2 or more measured at each; every band at the preset's three measured taps, and each band whose range can hold one of N x 250 MHz (N = 10..16) at 0.20 to 0.50 V in 50 mV steps (a step within 10 mV of a tap is left out) |
| pump currents | cp_main + cp_amp + cp_aux, bias cell, ideal vctrl | codes 64, 112, 160, 208, 255 at 0.22, 0.34, 0.46 V, up and down held 30 ns each (mean of the last 10 ns); cp_aux at code 160 |
| reset pulse | red + pfd, loaded by cp_main and cp_aux (RV-11), bias cell | ref and div edges together: the overlap of UP and DN at VDD/2, mean of 4 cycles |
| preset | the preset bench's deck (preset + lpf + bias) | taps 1, 8, 14, the trim step at tap 1, the settling of the 8 -> 14 and 14 -> 1 changes as a first-order time constant; the bias cell's ib0 |
| filter | `spice/lpf.sp` | R, C1, C2 times the corner's rspread, cspread |

## Figures (bench `model`)

| figure | what it is |
|---|---|
| settle_us | specification, row settle: N = 15 locked after its own start-up, N written to 16; last time after the write that the output frequency averaged over a reference period lies outside 4.0 GHz +- 0.1 % |
| bw_min_mhz, bw_max_mhz, pm_min_deg | crossover and margin of L(s) = Icp Kvco Z(s) e^(-s Tref/2)/(N s), Icp the mean of up and down at the code the sequencer chose and the lock point, Kvco the model curve's local slope at its lock point, Z with the corner's R, C1, C2; least and greatest over N = 10..16 |
| trim_error_pct | specification, row trim_accuracy: worst over N of abs(K/K_target - 1), K_target = wc/abs(Z(j wc)) at 5 MHz |
| trim_error_rhi_cl_pct, trim_error_rlo_ch_pct | design review DR-1's test, signed: the trim at N = 16 with R x1.2, C x0.8 and R x0.8, C x1.2 (filter, preset step measured again, pump currents scaled by the bias cell's ib0 measured with those spreads; the oscillator keeps the corner's table) |
| failures | specification, row model_checks: the bench's assertions (its docstring lists them) |
| slips_3pi_red_off | the 3 pi step with red_en = 0 (the fallback), cycle slips: design review DR-5 expects the plain detector to slip |
| k_target, reset_ps, locked_n_count | the target K, the measured reset pulse, how many N locked |

## Measured

The sign-off run of `.ci/run` on a clean clone of commit 2fffb8b (the model bench at each
corner; the runs are deterministic, and `python3 benches/model.py --corner CORNER` gives the
same figures).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| settle_us | 0.362 | 0.474 | 0.49 | <= 2.0 (stretch 1.0) |
| bw_min_mhz | 5.005 | 4.723 | 5.003 | >= 3.5 |
| bw_max_mhz | 5.188 | 5.294 | 5.212 | <= 6.5 |
| pm_min_deg | 58.19 | 56.03 | 55.97 | >= 50 |
| trim_error_pct | 4.206 | 6.773 | 4.916 | <= 5 |
| trim_error_rhi_cl_pct (R x1.2, C x0.8, N = 16) | +3.114 | -3.784 | -0.143 | (DR-1) |
| trim_error_rlo_ch_pct (R x0.8, C x1.2, N = 16) | +5.216 | -0.2944 | +0.5736 | (DR-1) |
| failures | 0 | 0 | 0 | <= 0 |
| reset_ps | 14.43 | 19.02 | 10.83 |  |
| slips_3pi_red_off | 1 | 1 | 1 | (DR-5: 1 or more) |
| bench_cpu_min | 5.543 | 5.459 | 4.816 | 4 (budget) |

The CPU is that of a run beside the rest of the sign-off (by hand, one bench alone: 4.2 at tt).
An earlier sign-off run (commit 2d768d8) gave wrong figures at tt, and the run of fe86aaf at ss
(trim error 85.9 % and 64.7 %): the skewed runs' header reached the other threads' decks through
the process's environment (note on the header race); mended since.

At the doubled wire load (this run), K over its target at N = 10 to 16 is 1.001 to 1.042 at
tt, 1.068 down to 0.937 at ss and 1.001 to 1.049 at ff; at N = 16 the skewed runs give +3.11 %
and +5.22 % at tt, -3.78 % and -0.29 % at ss, -0.14 % and +0.57 % at ff. trim_accuracy misses at
ss (6.77 %; 7.52 % at 1x in the run of da96918): N = 10 to 14 sit 5.5 to 6.8 % high, the chord
of the trim being flatter than the local slope on the lower part of the S-shaped curve, while
N = 16, whose lock point moved up the curve at 2x, sits 6.3 % low (the note on the trim's chord
has the attempts). At ff it keeps 0.08 point of its 5 %. The 3 pi step peaks at 2.77 pi (tt),
2.83 pi (ss), 2.73 pi (ff) with no cycle slip, no return to PRESET and lock regained.

## The locked step for model_match (benches/lib/modelrun.py)

`measure_step_params(c, wd, band, vlock)` measures, at the corner c, the oscillator in `band` at
7 levels 15 mV apart around vlock, cp_main's up and down current at code 160 and cp_aux's at
three levels 30 mV apart around vlock, the reset pulse, and the filter (about 1 CPU minute at
tt). `step_response(params, n=16, band, trim=160, step_ps=100, cycles=125, vlock)` runs
kv_step_tb: the loop locked at N from the model's own lock point (vctrl where its curve gives
N fref), 400 reference cycles to settle, then every later reference edge step_ps earlier; it
returns e[k] = divider edge - reference edge of the next 125 reference cycles, in seconds
(`full=True` adds the 64 cycles before the step, the lock point and the model's Kvco there).
At tt, band 11, vlock 0.3343 V: lock point 0.3344 V, Kvco 8.386 GHz/V, static error 0.09 ps,
e[0] = 100.0 ps, e[k] crosses zero at k = 13 and undershoots to -17.1 ps at k = 25 (commit
c5e99b5).
