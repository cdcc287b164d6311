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

## Attempt: identical fast input buffers in red (not merged; kept as red-input-buffers.patch in the notes' alternatives folder)

**What was tried.** ref and div reach everything in red (the samplers' clocks and the long,
narrow delay inverters of the matched paths) only through two identical inverters each: the
first slvt, 6 fins of pull-down (1- and 2-fin instances, each with its own threshold draw)
against 2 of pull-up, about fanout one, its threshold below VDD/2 so that a slower rising edge
reaches it earlier; the second slvt, 4 + 4 fins, driving the samplers and the delay inverter.
14 devices (red 74 -> 88).

**What it gave** (scratch runs of the pump bench's own `one_seed`, seed 0, at tt with the
search's v0 = 0.3344 V and Kvco = 8.385 GHz/V; detector benches by hand, one at a time):

| figure | today's red | buffered red |
|---|---|---|
| nominal error, ideal divider tanh(50 sin) / tanh(150 sin) at tt | -0.36 / +4.56 ps | +2.51 / +2.54 ps |
| red path skew between the two edge rates, tt / ss / ff (red + pfd deck) | 4.9 / 5.5 / 4.0 ps | 0.0 / 0.2 / 0.2 ps |
| detector_delay_match (worst of 30 seeds), tt / ss / ff | 1.31 / 1.87 / 1.00 ps | 0.68 / 1.25 / 0.53 ps |
| red + pfd power at tt | 0.96 uW | 1.43 uW |
| detector CPU at tt | 246 s | 373 s |
| red_step at ff | runs at a 5 ps step in the red-on run | stalls at 5 ps |

So the edge-rate sensitivity is gone, and the -0.37 ps of the pump bench was a cancellation:
-2.75 ps of path skew (the slower divider edge delayed more) against +2.4 ps from the pump side.
With the skew removed both edges settle at +2.5 ps. Open runs with vctrl held and div identical
to ref (so red's paths cancel), charge per cycle through cp_main's up and down switches: 11.4 /
14.7 ps of pump current at tt, 13.6 / 19.0 at ss, 8.7 / 8.8 at ff, a predicted offset of +2.6,
about +4.1 and about -0.6 ps; cp_main alone driven by ideal pulses of one shape gives +0.5 to
+0.8 ps. The rest is the pfd's upb, which comes through the 42 nm, 1-fin pass gate: its low
pulse is 1.7 ps (tt) to 3.5 ps (ss) narrower than dn's. Stronger pass gates cut only 0.7 to
1.2 ps; a slower UP reset gives -0.7 ps at tt and -0.3 ps at ss, and its ff open run did not
start (ff sits at -0.6 ps, so one fixed asymmetry would likely put ff near -3 ps).

**Why it is not merged in this build.** It does not reach the goal (+2.5 ps against 1 ps), the
whole loop was not run with it, it stalls red_step at ff (rows step_3pi_* at ff, which run with
today's red), and it adds CPU to a sign-off already over its budget. It is the first half of the
fix: the second is balancing the charge of the up and down switches at each corner (upb from a
stage as fast as dn's inverter, or in cp_main), judged by the pump bench's nominal run at tt, ss
and ff; both halves go in together, with the loop run at every corner.
