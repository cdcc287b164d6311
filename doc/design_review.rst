Kavlin-Core: cases of the second plan review
============================================

A second review of the plan, made by reading it beside the specification, raised five cases.
Each case that held for the plan is entered here in the project's own words, with what was run
to show it and what the design now does. A case that could not be run yet (its part is not
built) says so.

1. A band chosen cold does not hold the clock when the chip heats up
--------------------------------------------------------------------

The plan let each band reach 15 % above and 13 % below its frequency at the band-search tap.
With bands 12 % apart the band chosen for a target can sit about 6 % off it, and a ring slows
about 12 % between -40 and 125 °C (specification, "Conditions"). A band chosen at -40 °C then
tops out below its target at 125 °C, and the loop leaves its window while in service. Every
row of the specification starts and ends at one temperature, so none of them sees this.

Held. The oscillator is now built for a reach of at least +21 % and -17 % around the
band-search frequency, and the oscillator bench prints ``temp_hold_min_pct``: at the corner's
process and supply, the band that the nearest-band rule chooses for 4.0 and 2.5 GHz at one
temperature extreme must still reach its target inside the control window at the other. It is
a goal row of the project's configuration at every corner, beside ``temp_slowdown_pct`` (how
much slower that band runs hot than cold). The loop filter is sized from the larger gain that
the wider reach brings.

2. Using the range extension counts as loss of lock and restarts the loop
-------------------------------------------------------------------------

The plan's lock detector treats second-pump activity while locked as loss of lock, and loss of
lock sends the sequencer back to PRESET: a disturbance past 2π, the very case that the range
extension serves, would open the loop and repeat band search and trim instead of settling.

Held by reading (the logic is not built yet, so nothing was run). The rule is in the logic's
description in this project (second-pump activity clears lock and goes to LOCK_WAIT with the
loop closed; PRESET only after a timeout), with the 3π step to be run with ``manual = 0``. The
case stands on the pending list until the logic and its model bench exist.

3. No bench turns on the transistor range-extension detector and second pump
----------------------------------------------------------------------------

Every planned transistor run stays within 2π, so a swapped UP2 and DN2 or a late mask would
pass every row.

Held. A transistor bench (``red_range``) at every corner takes the phase error from 0 past
+3π and back, then past -3π and back, through the transistor detector, range-extension
detector, both pumps, amplifier and bias, and compares the average pump current of each
reference cycle with Icp·Δφ/2π through both hand-backs; a second bench (``red_step``) applies a
3π reference step to the detector-and-pump loop with range extension on and off.

4. Writing N before LOCKED leaves a wrong trim or a permanent hang
------------------------------------------------------------------

The plan gives no rule for an N written during start-up: written between the two trim counts it
corrupts the trim, and written after BAND to a target the band cannot reach it leaves LOCK_WAIT
waiting for ever, since lock was never gained and so is never lost.

Held by reading (the logic is not built yet). The rule (an accepted N write before LOCKED
restarts from PRESET; LOCK_WAIT has a timeout) and its check (N written in every sequencer
state) are in the logic's description; the case stands on the pending list.

5. With range extension off, steady cycle slipping never clears lock
--------------------------------------------------------------------

A loop pinned at the end of its control range 0.3 % off frequency counts 255 or 256 divided
edges in each 256-cycle window, never off by two, and with range extension off there is no
second-pump trigger: lock stays asserted while a cycle slips every 1.3 µs.

Held by reading (the logic is not built yet). The rule (a running sum of window errors since
lock; loss of lock at ±2) and its check are in the logic's description; the case stands on the
pending list.
