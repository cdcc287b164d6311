# loop: swapping in the transistor preset broke the lock at tt

**What failed.** Loop bench at tt, with the transistor bias, amplifier and pumps in and the
preset swapped from its stand-in to transistors (detector, divider, ring and buffer still
stand-ins): the loop was not locked at the end of the run (offset spread +-355 ps, output
+2152 ppm). vctrl, started at 0.3427 V by .ic, fell to 0.304 V in the 10 ns before en with
pre_en = 0, and the loop then spent the run re-acquiring. With the start-up on a supply ramp
(uic, needed later for the divider) the fall was faster: 43 mV between 1 and 2 ns.

**Cause.** The disabled preset is not settled when the run starts: its enable inverter, the
gate of its output device and its switched-capacitor nodes start from the operating point (or
from 0 V on a supply ramp), and its 48-fin series devices and 240-fin output devices pass a
large current onto vctrl until they are. This is a start-up transient of the bench, not a
leak in lock: the pump bench measures the disabled preset's leak at 5 to 16 nA.

**Fix.** The loop bench holds vctrl at the searched value through an ideal switch (a bench
fixture, not a cell) until 2 ns before en rises, so no block's start-up can move it; after
that the loop owns vctrl. With it the same swap locked (offset 3.34 ps, spread +-0.26 ps,
+0.5 ppm; `KAVLIN_TRANSISTOR=bias,cp_amp,cp_main,cp_aux,preset python3 benches/loop.py`).
