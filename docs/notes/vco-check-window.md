# vco bench: the 4.0 GHz check ran out of cycles

**What failed.** The run at the 4.0 GHz point (frequency, duty, power over 20 cycles) had
no 21st rising edge after its start-up delay, so the measure was missing and the bench
failed.

**Cause.** The window was sized as 26 cycles from the expected frequency with no room
for start-up; the ring leaves its balanced point only after the kick grows.

**Fix.** The window holds the start-up cycles plus 26 and the measure starts after the
start-up cycles. Every band of the table now also gets its own time step (1/50 of the
period at 0.50 V) and 4 start-up cycles, then 1 settling and 3 measured cycles at each
Vctrl step.
