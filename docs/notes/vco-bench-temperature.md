# vco bench: the temperature hold ran at the corner's temperature

**What failed.** The temperature hold printed identical band spans at -40 C and 125 C
(band 5: 1.842 to 3.136 GHz at both) and a slowdown of 0.02 %, where the kit's rings
slow by about 12 % from -40 C to 125 C.

**Cause.** The bench set `option temp` once and then ran `reset` before each band (to
take the band bits); `reset` restores the deck's `.temp`, so every run was at the
corner's temperature. Checked on one device: `option temp=125` then `op` moves the
current, `option temp=125`, `reset`, `op` does not.

**Fix.** The temperature is set after each `reset`. The -40 C runs then stopped at the
operating point ("timestep too small", gmin and source stepping failed, at a ring node).
Starting from initial conditions (`uic`) ran, but left every floating bottom plate of the
bank at 0 V with its ring node at 0 or vdd, far from its steady level, and the steps at
the carries came out wrong (see the bank's note on the carries). With the bank's
bleeders every node has a DC path, the -40 C operating point converges (tt, band 0 and
10), and every run again starts from the operating point with a 6 fC kick.
