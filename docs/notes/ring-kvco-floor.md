# ring_stage: in-band span and Kvco too large

**What failed.** vco bench, tt: each band spanned 2.4 to 2.6 : 1 over 0.20 to 0.50 V
(reach +33 % up, -45 % down about f(0.50 VDD)); Kvco at 4.0 GHz was 10.2 GHz/V against
the 5 to 6 GHz/V the loop filter is sized for.

**Cause.** The floor device (6-fin sram, gate at vdd) carried about 77 uA against about
350 uA in the 24-fin slvt tuning device at 0.50 V (measured: slvt 14.6 uA per fin at
Vgs = 0.5 V and 0.57 uA at 0.2 V; rvt 16 uA per fin at Vgs = 0.7 V; all at Vds = 0.15 V).
The tail current therefore swung about 4.7 : 1 over the window, and the frequency follows
it about as the square root.

**Fix.** Tuning device 22 fins slvt, floor 9 fins rvt (gate at vdd): the tail current at
0.50 V stays about the same and swings about 2.6 : 1, so the fractional span
(f(0.50 V) - f(0.20 V)) / f(Vmid) comes to about 0.45 to 0.5.
