# cp_amp: first cut had positive feedback

**What failed.** dump sat 0.46 V away from vctrl; the operating point would not converge.

**Cause.** The output stage is an inverting PMOS common source, and the first stage took its signal
input on the mirror-diode side, which also inverts: inp to out was inverting, and out fed back on
the other input made the loop positive.

**Fix.** The signal input drives the devices on g's side (Mn2, Mp2) and out drives the diode-side
devices (Mn1, Mp1). The output PMOS was also resized to the mirror's density so g rests where the
first stage balances: systematic offset now 0.2 to 3.9 mV over 0.20 to 0.50 V at tt.
