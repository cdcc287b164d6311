# Kavlin-Core logic: the rules it is to be built to

The logic (sequencer, freq_count, lock_detect, regs, kavlin_ctrl; architecture section 7) is not
built yet: it is the next build. This page holds the rules that its description in the
architecture does not yet carry, from a second review of the plan (cases 2, 4 and 5 of that
review; see the design-review record of this project). Each rule comes with the check that the
logic's self-checking bench and the model bench must carry. Until the logic is built, each case
stands on the pending list.

## Range extension is not loss of lock (case 2)
- Second-pump activity (up2 or dn2) while LOCKED clears `lock` and moves the sequencer to
  LOCK_WAIT with the loop closed (en stays 1, k is not forced to 0); it does not go to PRESET.
- LOCK_WAIT returns to PRESET only when lock is not regained within a timeout (a count of
  reference cycles, 32 windows of 256 cycles is the first choice: well beyond the 2 us settling
  of a 3π step).
- `lol` (sticky) is set by this event, so the user still sees that the loop was disturbed.
- Check: the model bench runs the 3π reference step with `manual = 0` and `red_en = 1`, and
  asserts: no cycle slip, no entry into PRESET, lock regained.

## A write of N before LOCKED restarts the start-up (case 4)
- Any accepted write of N while the sequencer is in BIAS, PRESET, BAND, TRIM, CLOSE or LOCK_WAIT
  returns it to PRESET (band search and trim are repeated for the new N).
- LOCK_WAIT has a timeout (the one above) that also returns to PRESET, so a band that cannot
  reach the new target never hangs the sequencer.
- Check: the logic bench writes N in every sequencer state (16 to 15 between the two trim counts,
  10 to 16 after BAND, and one write in each other state) and checks that each start-up ends
  LOCKED with the trim of the final N.

## Steady slipping with range extension off must clear lock (case 5)
- lock_detect keeps, from the moment lock is declared, a running sum of the window errors
  (divided edges in each 256-cycle window minus 256); loss of lock when the sum reaches +-2.
  A locked loop keeps the sum within +-1 whatever red_en is, so this never fires in lock.
- Check: the logic bench drives div 0.3 % slow (255.2 edges per window on average) with
  red_en = 0 and checks that lol is set within 3 us.
