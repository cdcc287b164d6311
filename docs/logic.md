# Kavlin-Core logic

The start-up, lock and register logic of Kavlin-Core (architecture, section 7), built as
synthesisable SystemVerilog in `rtl/`, one module a file, every flip-flop clocked by the 250 MHz
reference (or, for the divided-edge counter and the activity catcher, by the asynchronous input
they count) with an asynchronous active-low reset; no latches, no initial blocks. Yosys reads it
with `read_slang rtl/*.sv --top kavlin_ctrl` and synthesises it; Verilator 5.046 lints it clean
with `-Wall`. The register map is in the register-map document of this folder (title "Kavlin-Core
logic: register map").

| module | job |
|---|---|
| `kavlin_ctrl` | top: register bus, the analog controls, status; `n<4:0>` and `en` from falling-edge flip-flops |
| `kavlin_regs` | the registers: N, band, trim, TRIM_P, control, status, read-back of what the sequencer chose |
| `kavlin_seq` | the sequencer: BIAS, PRESET, BAND, TRIM, CLOSE, LOCK_WAIT, LOCKED, NO_BAND |
| `freq_count` | divided edges per reference cycle and per window: a Gray counter on div, sampled on the falling reference edge, retimed onto the rising edge, successive samples differenced (architecture section 6, DR-9) |
| `lock_detect` | lock after four consecutive 256-cycle windows of exactly 256 divided edges; loss of lock at a window off by 2 or more, or at a running error sum of +-2 (case 5) |
| `seq_div` | restoring divider, one quotient bit a cycle (the tap prediction and the trim code) |
| `act_catch` | second-pump activity (cp2_act = up2 or dn2) through a two-flop synchroniser, plus a toggle flip-flop on cp2_act's rising edge that catches a pulse shorter than a reference period |
| `sync2` | two-flop synchroniser |

Parameters (of `kavlin_ctrl`, passed down): `TRIM_P_DEFAULT` = 102920 (the reset value of the
TRIM_P register, from the model bench's measurements at tt; its derivation is the comment beside
the parameter in `rtl/kavlin_ctrl.sv`), `CHORD_TAPS` = 1, `W_BAND` = 256,
`W_TRIM` = 4096. Inside `kavlin_seq`: 64-cycle wait before every count (DR-7), BIAS 500 cycles,
LOCK_WAIT timeout 32 windows of 256 cycles, search taps 8 (0.50 VDD), 1 and 14 (the taps nearest
0.31 and 0.68 VDD), GRACE = 8 cycles (below).

## The sequence

- **BIAS**: `bias_en` = 1, `pre_en` = 0, `en` = 0 for 500 cycles (2 us). A write of N here is
  taken at once (nothing has been counted yet); BIAS still runs its full time.
- **PRESET**: `pre_en` = 1, `pre_sel` = 8 (0.50 VDD), `pre_step` = 0, `en` = 0, 64 cycles; then BAND
  (or CLOSE with `manual` = 1, whose value is taken here).
- **BAND**: at lock the divided clock runs at fref, so a window of W_BAND cycles counts W_BAND
  divided edges whatever N is: the target is 256. Successive approximation over band 0..15 at
  tap 8 for the largest band whose count is at most the target (4 counts), then the counts of that
  band and the one above, and the nearer of the two is chosen (a tie keeps the lower band). Then
  the chosen band's counts at tap 1 and tap 14: `no_band` unless count(tap 1) <= 256 <=
  count(tap 14). Every count waits 64 cycles first.
- **NO_BAND**: parked with `en` = 0, `pre_en` = 1, `no_band` = 1, `lock` never asserted; a write
  of N or a restart request leaves it for PRESET.
- **TRIM** (DR-1, RV-1): the lock point is predicted as a fractional tap (in 1/16 of a tap) from the
  three counts of the chosen band, piecewise linear through taps 1, 8 and 14; the preset goes to
  the tap nearest (predicted - CHORD_TAPS); a count of 4096 cycles with `pre_step` = 0, then one with
  `pre_step` = 1 (64 cycles before each); dcount = c_on - c_off; code = round(TRIM_P / dcount) by
  the sequential divider. dcount <= 0 or a code outside 16..255 sets `trim_err` and keeps the
  power-up code 160 (the loop still closes). The preset then holds the tap nearest the predicted
  lock point for 64 cycles, so the loop closes from there.
- **CLOSE**: `pre_en` = 0 (the preset released) and `pre_step` = 0; one cycle later `en` is
  requested, and `en` rises on the next falling reference edge (a negative-edge flip-flop);
  `red_en` follows its register.
- **LOCK_WAIT**: the lock detector from fresh windows. Any second-pump activity seen here starts its
  four windows again, so a second pump held on never reads as lock (RV-14; the bench holds cp2_act
high through LOCK_WAIT and sees no lock and PRESET after 8192 cycles). LOCKED when lock is
  declared; back to PRESET after 32 windows of 256 cycles without lock (nothing hangs).
- **LOCKED**: `lock` = 1. Loss of lock sets `lol` and returns to PRESET (to LOCK_WAIT with the loop
  closed when `manual` = 1). Second-pump activity clears `lock`, sets `lol` and goes to LOCK_WAIT
  with the loop closed (case 2). An accepted write of N goes to LOCK_WAIT with the loop closed
  (`lock` cleared, `lol` not set, band and trim kept); a restart request goes to PRESET.

A reference phase step beyond 2 pi moves the divided-edge counts at once, while second-pump
activity reaches the sequencer through its synchroniser two cycles after cp2_act rises; the
running error sum can reach +-2 first. So a loss of lock in LOCKED is held for GRACE = 8 cycles
and becomes the case-2 path (LOCK_WAIT, loop closed) if activity is seen meanwhile; only a loss
with no activity goes to PRESET, 32 ns later.

Outputs: `band`, `trim`, `pre_en`, `pre_sel`, `pre_step`, `bias_en`, `red_en`, `lock`, `lol`,
`no_band`, `trim_err` and `state` come from rising-edge flip-flops; `n<4:0>` and `en` from
falling-edge flip-flops, 2 ns from the divided edge, which in lock sits on the rising reference
edge (architecture section 6). With `manual` = 1, `band` and `trim` are the BAND and TRIM
registers; otherwise the search's band and the trim's code.

Two inputs clock flip-flops of their own: div clocks the 5-bit Gray counter of `freq_count`, and
cp2_act clocks the toggle of `act_catch`. Both are asynchronous to the reference; only Gray-coded
or single-bit values cross, each through a synchroniser, so the layout flow's constraints take
div and cp2_act as clocks asynchronous to ref_clk.

## Start-up timing

Reference cycles of 4 ns, from the release of reset to LOCKED at N = 16, as the logic bench ran it
(`python3 benches/logic.py`, commit 591f472; its line "start-up timing"). The bench's ideal loop
pulls in 1 us (250 cycles) after CLOSE; the real loop's pull-in adds to LOCK_WAIT instead.

| state | cycles | us | made of |
|---|---|---|---|
| BIAS | 500 | 2.00 | the bias start |
| PRESET | 64 | 0.26 | preset settling (DR-7) |
| BAND | 2601 | 10.40 | 8 counts of 64 + 256 cycles (4 of the search, the chosen band and the one above, taps 1 and 14) and a cycle between steps; 7 counts when the search ends at band 15 |
| TRIM | 8448 | 33.79 | two divisions of 24 cycles, 2 x (64 + 4096) cycles of counts, 64 cycles at the predicted lock tap |
| CLOSE | 2 | 0.01 | preset released, then en on the falling edge |
| LOCK_WAIT | 1282 | 5.13 | the loop's pull-in (the bench's 250 cycles) and four windows of 256 cycles; at most 8192 (timeout) |
| total | 12897 | 51.59 | |

## The rules of the second review (cases 2, 4 and 5)

These are the rules that the architecture's description does not carry, from a second review of
the plan (cases 2, 4 and 5 of that review; see the design-review record of this project). Each is
built as written here and checked by the logic bench; the model bench carries the checks marked
for it.

### Range extension is not loss of lock (case 2)
- Second-pump activity (up2 or dn2) while LOCKED clears `lock` and moves the sequencer to
  LOCK_WAIT with the loop closed (en stays 1, k is not forced to 0); it does not go to PRESET.
- LOCK_WAIT returns to PRESET only when lock is not regained within a timeout (32 windows of 256
  cycles: well beyond the 2 us settling of a 3π step).
- `lol` (sticky) is set by this event, so the user still sees that the loop was disturbed.
- Logic bench: a lagging 3π step with up2 from the next reference edge, a leading 3.2π step (two
  divided edges at once) whose activity arrives three cycles late, and a 1 ns pulse on cp2_act:
  each goes to LOCK_WAIT with en held, sets lol, never enters PRESET, and lock is regained. With
  GRACE = 1 the leading step goes to PRESET (the note on the loss of lock before activity).
- Model bench: the 3π reference step with `manual = 0` and `red_en = 1`, asserting no cycle slip,
  no entry into PRESET, lock regained.

### A write of N before LOCKED restarts the start-up (case 4)
- Any accepted write of N while the sequencer is in PRESET, BAND, TRIM, CLOSE, LOCK_WAIT or NO_BAND
  returns it to PRESET (band search and trim are repeated for the new N); in BIAS it is simply
  taken, since nothing has been counted yet. A write in LOCK_WAIT that followed a locked N change
  also restarts, so every start-up ends LOCKED with the trim of the final N.
- LOCK_WAIT has the timeout above, so a band that cannot reach the new target never hangs the
  sequencer.
- Logic bench: N written in every state (in BIAS; in PRESET; 700 cycles into BAND; 10 to 16 at
  the entry to TRIM, just after BAND; 16 to 15 between the two trim counts; in CLOSE; in
  LOCK_WAIT; in LOCKED, 11 to 12 and back, then 14 in the LOCK_WAIT that follows; in NO_BAND), each
  start-up ending LOCKED with the band nearest the target and the code within one code of the one
  that the modelled dcount implies for the final N.

### Steady slipping with range extension off must clear lock (case 5)
- lock_detect keeps, from the moment lock is declared, a running sum of the window errors
  (divided edges in each 256-cycle window minus 256), the window in progress included, checked
  every cycle; loss of lock when the sum reaches +-2. A locked loop keeps the sum within +-1
  whatever red_en is, so this never fires in lock.
- Logic bench: div 0.3 % slow (255.2 edges per window on average) with red_en = 0 sets lol
  2.05 us after the slip starts, within the 3 us required (`python3 benches/logic.py`, commit
  9336663, figure `lol_case5_us`). With the sum checked only at window ends the worst case would
  be about 3.0 us by arithmetic (two edges lost, 167 and 500 cycles after the slip starts from an
  edge on the rising reference edge, then up to 256 cycles to the window's end), hence the check
  every cycle.

## DR-9: the count crossing

The Gray counter on div changes one bit per divided edge; the falling-edge sample is 2 ns from
the divided edge in lock, and the sample is retimed on the rising edge. Logic bench: the divided
clock locked at 1000 phases from a fixed seed, uniform within +-100 ps of the rising reference
edge and +-10 ps on each edge: all 1000 lock within five windows (slowest 1026 cycles, four
windows and the pipeline; `python3 benches/logic.py`, commit 591f472, figure `dr9_unlocked` = 0).
The planted fault `tests/cases/fault_lockdet_rising.patch` (the sample on the rising edge) leaves
62 of the 1000 phases without lock in five windows and fails the bench with 17 failures (run
by hand on a patched copy, commit 591f472); on a patched copy of 00dbb81 (the bench
with the register map's check) the same patch gave 16 failures, run by hand.

## The logic bench

`rtl/tb/kavlin_tb.sv`, self-checking, under Icarus Verilog 13 (`iverilog -g2012`, the one the
command bench calls from PATH); it also passes, with no failure, under Icarus Verilog 12.0 (the
Debian package `iverilog`) and under Verilator 5.046 (`verilator --binary --timing`), both run
by hand at commit 591f472. Its stimuli are `tests/cases/logic_regs.vec`
(register vectors) and `tests/cases/logic_nwrites.vec` (the N writes of case 4). The analog side is
a behavioural model: 16 bands 12 % apart with an S-shaped tuning curve (about +-15 % over the
0.20 to 0.50 V window), the preset's taps and trim step (77 mV at TRIM_P 107000, scaled with the
design's TRIM_P_DEFAULT so that the codes stay in range), a divider that takes N at its own
terminal count, and an ideal loop. The command bench `benches/logic.py` builds and runs it and
prints `failures`, `dr9_unlocked`, `lol_case5_us`, `startup_us` and `bench_cpu_min` (0.47 to
0.60 CPU minute over the runs of commits e6e1a64 to 591f472; 1.40 million reference cycles, of
which the 1000 phases of DR-9 take about 1.1 million). The checks are listed in that script's docstring. The planted fault
`tests/cases/fault_skip_trim.patch` (BAND straight to CLOSE with code 160) fails it with 59
failures (same run): dcount 0 against the modelled dcount, code 160 against 200 to 245 where the
trim runs.

In simulation, a flip-flop with an asynchronous reset takes it only on a falling edge of rst_n:
a bench that starts rst_n at 0 leaves the flip-flops whose clock does not run during reset (the
toggle on cp2_act) unknown. Benches drive rst_n from 1 or x to 0 (the logic bench at 1 ps).
