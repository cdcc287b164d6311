# logic: LOCK_WAIT never timed out with the second pump held on

**What failed.** The logic bench's test of a second pump held on (cp2_act high from the entry to
LOCK_WAIT, design review RV-14) found the sequencer still in LOCK_WAIT 9000 cycles later: the
timeout of 32 windows (8192 cycles) back to PRESET never came, so the start-up hung for as long
as the activity lasted.

**Cause.** In LOCK_WAIT, second-pump activity restarts the lock detector's four windows, and that
branch stood before the timeout in the sequencer's if-else chain: with activity seen in every
cycle the timeout's comparison was never reached (the timer ran on and wrapped).

**Fix.** The timeout is tested before the activity and before lock. With the second pump held on,
LOCK_WAIT now returns to PRESET after 8192 cycles and lock is never asserted; the bench checks it
(`python3 benches/logic.py`, line "second pump held on").
