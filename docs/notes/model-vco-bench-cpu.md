# model and vco benches: CPU over the budget (design review, DR-10)

**What failed.** The budget is model <= 4 and vco <= 2.5 CPU minutes per corner. The last CI run
measured model 7.5 / 7.1 / 6.4 and vco 3.4 / 3.1 / 3.1 (tt / ss / ff).

**Where it went** (`python3 benches/model.py --corner tt`, one ngspice at a time, CPU s per
ngspice run, before the cut): preset deck 26 and again for each of the two skewed spreads 27 + 27;
pump table 32; oscillator at the three taps, 16 bands, 91; oscillator over the window, 12 bands,
126; reset pulse 15; Icarus runs (11 model runs and the compile) about 56. Total 6.65 CPU min.
vco (`python3 benches/vco.py --corner tt`): band table 129, 50 mV grid 17.5, 4.0 GHz check 9.5,
pair 5, temperature choice 34, temperature hold 33. Total 3.80.

**Cause.** Waste: five of the twelve bands measured over the window are bands no N can be locked
in (the search chooses the band nearest N fref at tap 8); the pump's held states and the
preset's filter ran at a 50 ps and 80 ps largest step where nothing switches; each oscillator
level waited up to a whole cycle for its first rising edge; the vco bench measured three cycles
after a settled step and padded every level by 25 %.

**Fix** (commit 1e1189f). Window tables only for the bands the search can choose (and the
runner-up within 2 %, and at N = 16 the skewed runs' own tap 8); pump steps 0.15 ns at most
between the changes (currents within 2e-5); preset step TREF/20 at most (taps within 2 uV;
TREF/10 stops in the bias cell's start at ss); oscillator levels end half a cycle after their
measured cycles, the frequency from the crossings of both polarities; chain guesses from the band
two below times 0.92 R^2; reset pulse 3 cycles measured after 2; vco: 2 cycles measured after a
settled step (3 at 0.50 VDD right after the start, where the ring still drifts), levels 10 %
over what they need. Kept: gear at 5 ps for the model's oscillator (RV-8), every band at the
three taps, 9 or 10 points for each lockable band, 400 ns preset windows (ss needs 78 cycles).

**Figures at tt before and after** (model bench, `python3 benches/model.py --corner tt`, commit
f75251d against 1e1189f's benches):

| figure | before | after | scatter |
|---|---|---|---|
| settle_us | 0.362 | 0.362 | |
| bw_min_mhz | 4.908 | 4.909 | 0.002 |
| bw_max_mhz | 5.089 | 5.098 | 0.004 |
| pm_min_deg | 58.27 | 58.26 | 0.004 |
| trim_error_pct | 2.048 | 2.196 | 0.09, and one trim code (0.65 %) |
| trim_error_rhi_cl_pct | 0.787 | 1.589 | one trim code: 156 -> 157 |
| trim_error_rlo_ch_pct | 3.164 | 3.371 | 0.09 |
| failures | 0 | 0 | |
| reset_ps | 14.43 | 14.43 | |

Scatter: the oscillator table's points moved by 5.6e-5 rms (1.8e-4 at most) between the two
runs, against 4.2e-5 for a point's own cycle-to-cycle scatter (the cycles of each level in the
run's waveforms); 200 draws of the table with each point moved by 5.6e-5 (codes held) give the
column's standard deviations. The local slope divides point differences 15 to 50 mV apart, so
1e-4 in f moves Kvco by about 0.2 %. The trim figures move also by whole codes: the sequencer's
code = round(TRIM_P / dcount) flips one step when a count moves by one edge. bw_max and pm moved
by 2 to 3 of those deviations, trim_error by 1.6 (within the code step).

vco at tt (`python3 benches/vco.py --corner tt`): every figure within 1e-3 relative except
step_min_pct 8.059 -> 8.00 and kvco_lock 8.487 -> 8.474 GHz/V (0.15 %); the band table's points
within 1e-3. At ff, step_max_pct reads 8.134 against 7.674 in the oscillator datasheet (not
investigated).

**Cost after** (one run each, one ngspice at a time; the machine's load moved the same deck's
CPU by up to 30 % between runs): model tt 4.74 (ngspice 4.08), ss 4.97, ff 4.32 CPU min; vco tt
2.19 (2.86 in a run under heavier load), ss 2.50, ff 2.29. The model stays above 4: what is left
is the gear-at-5-ps oscillator table (about 150 s, RV-8), three preset decks (about 55 s) and the
Icarus runs (about 40 s, 50 us start-ups set by the sequencer's 4096-cycle counts).
