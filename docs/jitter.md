# Kavlin-Core random jitter: the jitter bench (an estimate)

Rows jitter (5 ps rms or less) and jitter_4ps (stretch, 4 ps) of the specification (title
"Kavlin-Core specification", section 3): integrated random jitter from 10 kHz to 125 MHz at
N = 16, 4.0 GHz, at the typical corner. The figure `jitter.rj_ps` is an **estimate**: a linear
budget built from transistor-level measurements, not a simulation of the noisy loop. The bench
says so in its log beside the figure.

Bench: `benches/jitter.py` with its deck templates `benches/jitter_isf.sp`, `jitter_noise.sp`,
`jitter_loop.sp` (and `jitter_trnoise.sp` with `benches/lib/trnoise_check.py` for the check
below); its lock point is the oscillator search of `benches/lib/osc.py` on the stepped deck
`benches/lib/osc_levels.sp`. The script fills in the numbers it found and runs each deck through kspice (the corner's
header with the wire-load file, the leaf cells). About 5 CPU minutes at tt.

## Method

1. **Lock point** (as the loop bench, on the oscillator alone: ring, eight banks, d2s, 20 fF
   clock tree + 1 fF prescaler input; trap at 100 steps a cycle): the band nearest 4.0 GHz at
   vctrl = 0.50 VDD by binary search, that band at 0.20 to 0.50 V in 50 mV steps, vctrl at
   4.0 GHz from the monotone cubic, Kvco = the local slope from a pair 15 mV either side (design
   review, RV-1).
2. **Impulse sensitivity.** One trap transient at 200 steps a cycle (RV-8) at the lock point:
   6 free cycles, then 48 charge kicks of 0.25 fC (triangles 4 ps wide), kick i on node
   i mod 8, spaced 3 + 1/48 cycles, so that the kicks' phases, each taken from the kicked node's
   own last rising crossing, fall 1/48 cycle apart over the whole cycle. All crossings of the
   eight nodes (both polarities, 1.5 cycles after each kick left out) are fitted at once by least
   squares, t = o_series + n·T0 + Σ (shifts of the kicks before it), which gives each kick's
   lasting time shift Δt and
   h(θ) = Δφ/q = −2π·Δt/(T0·q) (rad/C), Hajimiri's Γ(θ)/q_max.
   The eight nodes are one cell repeated; their samples, each at its own node's phase, form one
   curve (periodic linear interpolation), and the log prints each node's deviation from it. A
   second run at 0.5 fC repeats the first 16 kicks: the shift is linear in the charge.
3. **Device noise at the cycle's bias points.** The free cycle's eight node voltages at 16 points
   hold the ring's nodes (ideal sources; tails and bank plates find their own operating point;
   the d2s, on the ring by its gates only, is left out of this deck: note
   `docs/notes/jitter-ff-noise-singular.md`); `.noise` (`.options sparse`) of the short-circuit noise current into each held node,
   every device's contribution written, thermal and flicker (the model's 1/f part) apart:
   128 noise analyses in one ngspice run.
4. **Free-ring phase noise** (single-sided, rad²/Hz; L = S_φ/2), each device and node a source
   with its own noise-modulating function:

       S_φ,free(f) = [W + F(f)] / (2πf)²
       W    = Σ_(dev,node j) ⟨ h_j(θ_m)² · S_th(dev, j, m) ⟩_m               (white: Γ_rms)
       F(f) = Σ_(dev,node j) ⟨ h_j(θ_m) · sqrt(S_fl(dev, j, m, f)) ⟩_m²       (flicker: Γ_dc)

5. **Loop noise.** cp_main at code 160 (the power-up code; at tt the trim holds the loop gain
   near it) with cp_amp, cp_aux, the bias cell and lpf, vctrl held at the lock point: operating
   points give Icp (up alone, down alone); `.noise` gives the noise current into vctrl with both
   pumps steered to vctrl (during the reset overlap t_ov of each locked cycle, duty d = t_ov/Tref;
   t_ov measured with red + pfd + both pumps, modelrun.reset_pulse) and steered to dump (the
   rest). Per device: S_i = d·S_on,th + (1 − d)·S_off,th + [d·a_on + (1 − d)·a_off]², a = the
   flicker amplitude. The filter resistor appears as the current its R–C1 branch drives into
   the held vctrl. The reference is ideal (specification, "Conditions").
6. **Loop transfer** (architecture, sections 3 and 8), R, C1, C2 of lpf times the corner's
   rspread and cspread:

       Z(s) = (1 + sRC1) / (s·Ct·(1 + sτ)),  Ct = C1 + C2,  τ = R·C1·C2/Ct
       L(s) = Icp·Kvco·Z(s)·e^(−s·Tref/2) / (N·s)
       S_φ,out = |1/(1 + L)|²·S_φ,free + |Z·Kvco/(jf)/(1 + L)|²·S_i

7. **Integral**: rj = sqrt(∫ S_φ,out df over 10 kHz to 125 MHz) / (2π·4.0 GHz).

## The run

Command `python3 benches/jitter.py --corner tt --trnoise` (wire 2x, the design's), commit
57ac12f, run folder `build/dev/jitter/tt` (2026-12-22, 21:48 to 22:03 UTC; its log kept
there as `jitter_trnoise_run.log`). The first run of the bench, at be77ac0 with the d2s still
in the noise deck, printed the same figures to the last digit. The sign-off command's run,
`signoff sim signoff/kavlin.toml jitter --corner tt` at commit 57ac12f (run folder
`build/signoff/kavlin.sim.jitter/spec/jitter/tt`), printed the same figures again (rj_ps =
1.568; rows jitter and jitter_4ps met at tt, on the schematic) in 5.0 CPU minutes.

| figure | value |
|---|---|
| lock point | band 11, vctrl 0.3571 V; curve 3.113 … 4.932 GHz over 0.20 … 0.50 V |
| Kvco at the lock point (local slope) | 8.322 GHz/V |
| Icp at code 160 (up / down) | 41.10 µA (41.04 / 41.16) |
| reset overlap t_ov, duty d | 14.4 ps, 3.61e-3 |
| R, C1, C2 | 1.59 kΩ, 80 pF, 5.33 pF; crossover 5.03 MHz |
| ISF run frequency (trap, T/200) | 4.0027 GHz |
| ISF fit | 1245 crossings, residual 5.1 fs |
| h_rms, h_dc | 1.735e13, −4.37e12 rad/C (Γ_dc/Γ_rms = −0.25) |
| linearity, h(0.5 fC)/h(0.25 fC) | 1.005 (rms over 16 kicks); 0.94 to 1.01 kick by kick above 0.2 of the peak |
| node deviation from the common ISF | 6.6 to 10.4 % of h_rms (each node's 6 kicks against a 5-harmonic fit) |
| W (white), cycle-mean sources instead | 8.31e4, 1.19e5 rad²/s |
| F(f) (flicker) | 1.672e6 rad²/s at 10 kHz, as 1/f |
| free ring L(1 MHz) | −88.9 dBc/Hz |
| closed loop L(1 MHz) | −104.2 dBc/Hz |
| **rj_ps (estimate)** | **1.568 ps** (row jitter ≤ 5 ps, stretch ≤ 4 ps) |
| CPU of the bench's runs | 5.1 min (the check's runs: 11.9 min more) |

Each source's share of rj² (10 kHz to 125 MHz):

| source | share | alone |
|---|---|---|
| loop filter resistor | 36.9 % | 0.953 ps |
| ring tails, thermal | 34.7 % | 0.924 ps |
| ring inverters, thermal | 14.7 % | 0.601 ps |
| ring latch, thermal | 10.4 % | 0.504 ps |
| ring tails, flicker | 2.2 % | 0.233 ps |
| ring inverters, flicker | 0.5 % | 0.110 ps |
| cp_main | 0.4 % | 0.100 ps |
| ring banks, thermal | 0.08 % | 0.044 ps |
| ring latch, flicker | 0.06 % | 0.038 ps |
| bias | 0.03 % | 0.027 ps |
| cp_aux, cp_amp, d2s, banks' flicker | < 0.01 % | |

Plot: `plots/phase_noise_tt.png` (made by `plots/phase_noise.py` from that run folder's
`phase_noise.csv`): L(f) by source, free ring and closed loop.

Reading: the ring's white noise (tails first) and the filter resistor set the figure; both
reach the output mostly above the 5 MHz crossover, where the loop no longer suppresses the ring
and the resistor's noise voltage, sqrt(4kTR) = 5.1 nV/√Hz, modulates a Kvco of 8.3 GHz/V
directly. The ring's flicker, large at 10 kHz in the free ring, is suppressed by the loop. The
pumps, the amplifier and the bias reach vctrl only during the 14 ps overlap (or through the
off pumps' leakage) and count for well under 1 %.

## Check against a transient-noise run (item 3 of the issue "oscillator margins")

Same command and run (57ac12f, `--trnoise`, `benches/jitter_check.py`, deck `jitter_trnoise.sp`): the
free ring at the lock point with a white current-noise source on each ring node, trrandom type
2 (Gaussian), a new sample every 2.5 ps, sigma = sqrt(100·S_j/(2·2.5 ps)) with S_j the node's
thermal noise current from the bench's .noise, averaged over the cycle's bias points
(4.95e-23 A²/Hz on every node), 100 times amplified so that the jitter stands far above the
integration's own; seed 1; 160 cycles, trap at T/200. A second run with the sources at zero
gives the integration's own period jitter (0.2 fs). The ISF prediction for the same stationary
sources is sigma_T(k) = sqrt(k·D·T0)/(2π·f0), D = 100·W_stat/2, W_stat = Σ_j ⟨h_j²⟩·S_j.

| jitter over k periods | transient | ISF | ratio |
|---|---|---|---|
| 1 (period jitter) | 1.810 ps | 1.533 ps | 1.18 |
| 2 | 2.385 ps | 2.168 ps | 1.10 |
| 4 | 3.313 ps | 3.066 ps | 1.08 |
| 8 | 5.061 ps | 4.335 ps | 1.17 |

The period jitter agrees within 30 % (18 %). The transient reads a little higher: the
amplified noise also moves each crossing directly (voltage noise over the edge's slope, not a
phase shift: it adds to the one-period figure most), and 160 periods give the variance to about
±11 %. The check uses cycle-mean sources on both sides; the bench's own white term, with each
device's noise taken at its bias point over the cycle, is 0.70 of the cycle-mean one (the
devices are noisiest where the ISF is small).
The first attempt used trrandom type 1, which is uniform, not Gaussian: its noise was 1/√3 of
the intended and the check read 0.73 (note `docs/notes/jitter-trrandom-type.md`).

## What is an estimate, and why

- **Linear, time-varying phase model** (Hajimiri and Lee, "A general theory of phase noise in
  electrical oscillators"): the ISF is measured (linear in the kick, shown at two sizes), but
  the phase noise is the ISF's response to the noise, not a noisy simulation of the oscillator.
- **Frozen bias points**: the noise of each device is taken from `.noise` with the eight ring
  nodes held at the cycle's voltages (quasi-static; the nodes' capacitive currents are not part
  of the operating point), at 16 points of the cycle.
- **Sources uncorrelated**: each device's noise current into each node is its own source. A
  tail device's noise, which splits between the two outputs of its stage, is in truth
  correlated between them; for flicker the sign of each device's injection is taken as fixed
  over the cycle (the noise-modulating function of Hajimiri's formulation is non-negative).
- **The d2s buffer's own noise** (it adds to the output edge, it does not accumulate), the
  divider's, the supply's and the reference's (ideal by the specification) are not in it. The
  kicks and noise are on the eight ring nodes; the tail nodes' noise reaches them through the
  held nodes' currents.
- **Loop noise** is the pumps' noise in their two steady states weighted by the measured
  overlap; the pumps' switching transients (charge injection, the dump node's charge sharing
  through cp_amp's noise) are not in it, nor the static phase error's extra on-time.
- **Linear continuous-time loop**, the sampling delay as e^(−s·Tref/2), at the power-up code
  160 (not the sequencer's trimmed code), Kvco the local slope.
- The lock point and Kvco come from trap at 100 steps a cycle; the ISF run at 200 steps reads
  4.0027 GHz (0.07 % high), left as it is.

## Other corners and the 1x wire load (by hand; the rows are tt only)

| run | commit | band, vctrl | Kvco | Icp | t_ov | h_rms (rad/C) | L(1 MHz) free / loop | rj_ps (estimate) | largest shares |
|---|---|---|---|---|---|---|---|---|---|
| `--corner ss` | 11dd282 (d2s in the noise deck) | 15, 0.3859 V | 5.905 GHz/V | 38.38 µA | 19.0 ps | 2.299e13 | −87.2 / −99.4 dBc/Hz | 2.010 | tails th 31.9 %, inverters th 28.7 %, R 22.4 %, latch th 14.1 % |
| `--corner ff` | 57ac12f | 4, 0.3804 V | 8.976 GHz/V | 42.43 µA | 10.8 ps | 1.069e13 | −91.7 / −108.1 dBc/Hz | 1.238 | R 48.4 %, tails th 27.0 %, inverters th 13.4 %, latch th 7.6 % |
| `--corner tt --wire 1x` (`KAVLIN_DEV_DIR=build/dev/jitter_1x/tt`) | 11dd282 (d2s in the noise deck) | 11, 0.3302 V | 8.551 GHz/V | 41.78 µA | 14.4 ps | 1.890e13 | −88.4 / −104.2 dBc/Hz | 1.605 | tails th 35.8 %, R 35.7 %, inverters th 14.1 %, latch th 11.0 % |

Each about 4.5 to 4.7 CPU minutes. At 1x the nodes carry less charge, so a kick moves them
more (h_rms 1.890e13 against 1.735e13 rad/C) and the estimate is a little higher than with the
doubled wire load (1.605 against 1.568 ps). The first ff run (at 11dd282) failed in the noise
deck (note `docs/notes/jitter-ff-noise-singular.md`); the ss and 1x runs used that deck with
the d2s in it, which at tt changed no printed figure.
