# logic: a phase step read as loss of lock before the second pump's activity is seen

**What failed.** With the sequencer deciding a loss of lock in the cycle the lock detector
reports it (GRACE = 1 in `kavlin_seq`, on a copy), the logic bench's leading 3.2π reference step
went LOCKED -> PRESET (the loop opened, a new band search and trim) instead of LOCKED ->
LOCK_WAIT with the loop closed: case 2 of the second review failed (12 failures: five in the
leading step, the rest in the checks that followed while the sequencer started up again; the
lagging 3π step passed).

**Cause.** A step beyond 2π moves the divided-edge counts at once: two edges crowd into one
reference period, and the running error sum reaches +2 about three cycles later (falling-edge
sample, retime, difference, sum). Second-pump activity starts within a cycle or two of the step
but reaches the sequencer through a two-flop synchroniser, so the two arrive within a few cycles
of each other and either may come first.

**Fix.** A loss of lock in LOCKED is held for GRACE = 8 reference cycles (32 ns); second-pump
activity seen meanwhile takes the case-2 path (LOCK_WAIT, en held, lol set). Only a loss of lock
with no activity goes to PRESET, 32 ns later than before. The logic bench now runs the leading
step with the activity arriving three cycles late, and passes (`python3 benches/logic.py`).
