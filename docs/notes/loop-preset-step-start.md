# loop: the whole transistor loop at ss lost 23 mV of vctrl at its first reference edge

**What failed.** Loop bench at ss, every block transistors: vctrl, held at its searched value
until 2 ns before en, stayed there until the first reference edge and then fell 23 mV within
0.5 ns (and again, less, at the next edges). The loop pulled the 800 ps phase error back
without a slip (offset -9 ps at the end) but the 64-cycle window still held the tail: not
locked (spread +-558 ps, +2605 ppm). (That run also placed its reference 222 ps off, the fault
of the note on the reference's placement.)

**Cause.** The preset's trim-step network (the switched capacitor Cs, its hold node m and the
buffer's feedback node fb) sits at vctrl in a running chip, where the reference has switched
it all along. The whole core starts from a supply ramp (the divider has no operating point), so
those nodes started at 0 V, and the reference (held low until its first edge, so that the
two runs stay the same deck) first switched Cs onto vctrl at that edge: 0.6 pF at 0 V
shared with the 6.4 pF ripple capacitor.

**Fix.** The loop bench starts c, m and fb at vctrl (.ic), their steady state. In the product
the preset is enabled before the loop closes, with the reference running, so these nodes are
at vctrl when en rises.
