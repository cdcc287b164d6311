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
oscillator, prescaler and divider. The suspect is the divider's output edge: the range-extension
detector takes ref and div through long, narrow delay inverters whose switching point is not
at VDD/2, so an edge of another slope than the reference's 20 ps ramp is delayed differently
(the behavioural divider here has a 31 ps 10-90 % edge; the transistor divider's 4-fin
inverter is faster).

**Fix.** Not a pfd or cp_main change: both already give a nominal error below 1 ps in the
detector-and-pump loop. The test of the suspect (the pump bench's nominal loop with a divider
edge of the transistor divider's slope) and any fix in red's input inverters or the divider's
output stage belong to those cells' owner; not run here.
