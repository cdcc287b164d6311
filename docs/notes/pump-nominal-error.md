# Nominal static phase error: the +4.5 ps of the loop bench is not in the detector and pumps

**What failed.** The design review (RV-4) found the divider's edge settling 4.5 ps after the
reference's at tt with no mismatch in the whole transistor loop (loop bench), +6.0 ps at ff and
-0.1 ps at ss, and asked for the cause and a nominal error below 1 ps.

**Found.** The detector-and-pump loop alone (pump bench: transistor red, pfd, cp_main, cp_amp,
cp_aux, lpf, bias and the disabled preset, closed through an ideal phase integrator of the
corner's measured gain and an ideal divide-by-16) settles at -0.37 ps at tt
(`python3 benches/pump.py --corner tt`, commit 30ffdec) and at -0.67 ps at ss with the first
cut's preset, +0.08 ps at ss with the preset's stacked series devices (commit 1431d69). The
share of the current mismatch at tt is +0.08 ps (0.6 % over a 13 ps overlap), the static leak
-0.04 ps, the rest (injection, the dump node, delay mismatch) -0.40 ps. So switch charge
injection, the dump node's excursion and up/upb skew together stay below 0.5 ps in this loop,
and the up/upb and dn/dnb skews with cp_main's real switches are below 1 ps (detector bench).
The +4.5 ps comes from what the whole loop has and this bench replaces: the transistor
oscillator, prescaler and divider. The cause is the divider's output edge: the range-extension
detector takes ref and div through long, narrow delay inverters whose switching point is not
at VDD/2, so an edge of another slope than the reference's 20 ps ramp is delayed differently
(the behavioural divider here has a 31 ps 10-90 % edge; the transistor divider's 4-fin
inverter is faster).

**Test.** The pump bench's nominal loop at tt with the ideal divider's edge made three times
steeper (tanh(150 sin) for tanh(50 sin): about 10 ps 10-90 % instead of 31 ps) settles at
+4.56 ps instead of -0.37 ps (one run of the bench's functions with that one change, tt's v0 and
Kvco, 48 settling cycles, settled). The detector pair converts the difference between the
divider's and the reference's edge slopes into a static offset of about 5 ps; the whole loop's
divider, a 4-fin inverter, has the faster edge, so the loop bench's +4.5 ps is this.

**Fix (not made here).** Not a pfd or cp_main change: both give a nominal error below 1 ps in
the detector-and-pump loop. Either red's input stages switch at VDD/2 and fast enough that the
input slope matters little (its delay inverters are long and narrow on purpose, to be slower
than the samplers), or the divider's output edge is given the reference's slope; that is for
red's and the divider's owner. The pump bench's ideal divider keeps its 31 ps edge (its nominal
figure depends on that choice, as this test shows).
