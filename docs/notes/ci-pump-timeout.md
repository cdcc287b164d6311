# CI: the pump bench at ff reaches its time-out (clean-clone run of 81aaeb0)

**What failed.** `.ci/run` on a clean clone of 81aaeb0 (2026-12-24, 23:10 to 01:00) ended
SIGNOFF FAIL after 110 minutes: the pump bench at ff had not finished after its 100 minutes, so
static_phase_error, reference_spur, pump_match_mismatch, amplifier_offset_mismatch, pump_settled
and pump_checks had no figure at ff. Every other row that failed was on the pending list, and
the planted faults were caught 5 of 5. Total 620.6 CPU minutes without pump/ff.

**Cause.** Two things at once:
1. The pump bench's six processes a corner run at nice 19, to fill the cores the loop benches
   leave idle; its time-out counts from its start. The loop benches (six runs at nice 0: the
   locked run and the step run at each corner) hold six of the eight cores for about 90
   minutes (loop/ff 146.9 CPU minutes, its step run about 85 of them), so the pump bench gets
   most of its CPU only in the run's last half hour.
2. At ff the old bias cell collapsed under mismatch (design review RV-27): seed 28's ib0 is
   0.04 uA, its loop has no gain, and its run went through the bench's repeats down to a 10 ps
   step; it was the one seed left when the time-out came (seeds 5, 11, 15, 19, 22, 25 and 29
   ran the full 96 cycles unsettled). The machine also carried about 45 CPU minutes of hand runs
   at nice 19 beside the sign-off (the bias attempt's benches), which took part of the pump
   bench's share.

**Fix.** The bias of RV-27's second attempt (note on the bias under mismatch) removes the
collapse: by hand, seeds 11, 25 and 28 at ff settle in 16 cycles at -2.22, -1.08 and +0.89 ps,
and the pump bench at ss takes 61.4 CPU minutes with every run settled. The schedule itself is
unchanged: the pump bench still waits behind the loop benches, so its figure depends on how much
of its 100 minutes the loop leaves it (see the clean-clone run of 48bee48 in the README).
