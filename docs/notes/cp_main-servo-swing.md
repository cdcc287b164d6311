# cp_main: up/down servo ran out of output swing

**What failed.** At vctrl = 0.50 V the replica node x sat at 0.41 V instead of vctrl and vbnc stuck
at 0.25 V: the servo had no control left, and up/down match at code 255 reached 20 %.

**Cause.** A five-transistor servo amplifier (NMOS pair, PMOS mirror) cannot drive its output below
its tail node, vctrl minus the input Vgs (about 0.35 V at vctrl = 0.50 V); the down sink needs
vbnc = 0.25 V at code 60. A first two-stage version then showed 4 to 8 % mismatch: its stage-2
sink (1 uA) needed more than the stage-1 resistor's drop at balance, an input offset of tens of mV
that moved x off vctrl; and with 0.25 uA into 1 pF vbnc slewed down at only 0.25 V/us.

**Fix.** Two stages: NMOS pair with a resistor load, then a PMOS common source (slvt, 4 fins) into a
1 uA sink, so vbnc swings rail to rail at any vctrl; the resistor (170 kOhm) drops the PMOS's Vsg at
1 uA; 0.5 pF on vbnc (2 V/us). Match at tt is now 3.6 % worst over 0.20 to 0.45 V and the three
codes, 0.2 % at mid window.
