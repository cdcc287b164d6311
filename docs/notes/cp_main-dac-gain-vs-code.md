# cp_main: Icp per code moves with the code (open)

**What fails.** Icp / code at tt is 7 % above code 160's at code 60 and 7 % below at code 255
(dac_lin_pct about 7 at tt, 14 at ss, 5.6 at ff); the architecture budgets the DAC step at +-1 %.

**Cause.** The DAC current enters the PMOS diode Pd (through Pdc, a copy of the up switch); the up
source Pu copies Pd's gate. Their drain voltages agree only where vbpc equals vctrl (code 160 at
0.35 V at tt): at code 60 vbpc is 0.43 V, at code 255 0.26 V, and with l = 21n devices (output
conductance about 0.5 I per volt) the copy is off by the difference. The up/down servo does not
see it: it matches down to up, not up to the DAC.

**Fix (not yet built).** Hold Pd's drain at vctrl too: Pd -> Pdc -> a node q that a second servo
keeps at vctrl by driving vbpc, the DAC sinking from q. That needs about five more devices; the
cell is already at 51 against a budget of 50, so it waits for the lead's decision on the budget.
