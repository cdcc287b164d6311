# Preset: leak onto vctrl while disabled (open)

**What fails.** The first cut's preset bench printed 4.6 / 15.8 / 9.1 nA at tt / ss / ff with
pre_en = 0 (design review RV-13, against a goal of 1 nA).

**Cause.** At ss (125 C) the up-side series device, a single 48-fin sram PMOS whose source ob
the large, off Po holds near vdd, conducts its zero-gate-drive sub-threshold current into vctrl:
from the operating point the static leak at the lock point is -10.4 nA at ss against +0.21 nA at
tt and +0.29 nA at ff (pump bench's dc run; + is drawn from vctrl). A leak deck that starts from the operating point with the
step network at vctrl gives 15.3 nA at ss with the reference switching, 10.5 nA static at
0.35 V (`python3 benches/preset.py --corner ss` with that deck, first-cut cell), close to the
first cut's figure; at tt its operating point stopped ("timestep too small"), so the preset
bench keeps its first-cut deck.

**Attempts.** Each series device as two in series, the middle node clamped while disabled (sp to
vss, sn to vdd), outer device rvt 48 fins:
1. inner sram 48 fins: static leak at ss +0.10 to +0.36 nA over 0.20 to 0.50 V, but the buffer
   loses drive: taps at ss 0.196 / 0.314 / 0.373 V against 0.195 / 0.330 / 0.431 V of the first
   cut, settling 99 cycles against 68 (`python3 benches/preset.py --corner ss`).
2. inner rvt 48 fins: the settling deck stopped with "Timestep too small" at the bias cell when
   pre_en rose (ss).
3. inner sram 96 fins: taps 0.195 / 0.329 / 0.414 V, settling 86 cycles, static leak +0.10 to
   +0.54 nA.
The pump bench at ss ran with attempt 1 (commit 1431d69): its disabled-preset leak is what that
run saw.

**Attempt 4 (kept).** Clamp the series devices' inner nodes while disabled: ob to vss, on to vdd
(two 2-fin rvt devices). Each series device then has vctrl at its source and its gate 0.2 to 0.5 V
beyond off. Preset bench leak_na: 3.94 nA at ss (was 15.8), 4.59 at tt, 9.11 at ff (unchanged);
taps and settling at ss 0.1951 / 0.3302 / 0.4298 V, 79 cycles (were 0.1951 / 0.3302 / 0.4299 V,
78 cycles); settle_cycles 43 at tt, 32 at ff (`python3 benches/preset.py --corner C`, before and
after the change). What stays is gate current, not temperature: the leak deck with ref held low
gives 0.00 / 0.04 nA at 0.20 / 0.35 V at tt. The source is gate A of the switched capacitor: its
16-fin NMOS, on half the time with its gate at vdd over vctrl.

**Attempt 5.** Gate the switched capacitor's clock with pre_en (both gates open while disabled)
and a 4-fin PMOS keeper from fb or m to vctrl. The static leak at tt fell to 0.06 / 0.16 nA at
0.35 / 0.50 V, but the bench's leak deck stopped with "Timestep too small" on the ref source's
branch, and without the keeper m drifts, so 0.50 V read 29 nA at 500 ns. Not kept.

**Fix.** Not found in the time given: every stacked variant costs the top tap at ss, which the
band search needs (DR-6). The cell is back to the first cut (single sram series devices). Next
to try: the stack with a larger outer PMOS and the buffer's output stage sized for the extra
drop, or a clamp that drives the middle node to vctrl (a small follower) rather than to a rail.
