# divider: ngspice stalls on large time steps

**What failed.** With 50 steps per input cycle at the table's bottom (16.7 ps at 1.2 GHz) every
run stopped within a few hundred picoseconds of the supply ramp: "Timestep too small ... cause
unrecorded" (the step cut to 1e-23 s), at a quiet time with no source edge. At ff (-40 C) the
same happened at 5 ps. The divider and the prescaler each stall alone; the driver inverters do
not. A single plain TSPC flip-flop does not; a first stage whose series stack has two
transistors off (the NAND pull-down with both inputs low, the NOR pull-up) does.

**Cause.** As far as the bisection shows, a node between two off transistors is held only by its 0.15 fF wire and by leakage;
with a large step the Newton iteration on the BSIM-CMG devices around it fails to converge, and
at -40 C, with almost no leakage, it fails at smaller steps. Tolerances (reltol, abstol, vntol,
chgtol down to 1e-15), gmin, rshunt, KLU, gear and trap damping (xmu 0.2 to 0.4) did not remove
it; chgtol = 1e-16 did, at three times the CPU of a step cap. Source breakpoints off the step
grid were ruled out (the stall stays with every breakpoint on the grid).

**Fix.** The bench caps the step at 5 ps at tt and ss and at 3 ps at ff (more than 50 steps a cycle
only at the table's bottom, and at ff below about 6.7 GHz); the runs then finish at every
corner. It is a simulator limit, not a circuit one: the cells are unchanged. The cost is CPU at
the table's bottom, where most steps are quiet.

**Still open.** A run at 11 GHz at tt (beyond the bench's 8 GHz) stalls the same way at 1.8 ps
steps, at a clock edge ("trouble with node vamm#branch"); 10 GHz at tt runs and counts.

## At the doubled wire load (2026-12-22)

**What failed.** In the first sign-off run with the doubled wire load on the prescaler (spec
run of 79941df on a clean clone), the divider bench at tt stopped at 4.0 GHz with "Timestep too
small" at 44.4 ns under its 5 ps cap: the same stall on a TSPC stack node, moved by the added
0.15 fF on each of the prescaler's nets (the deck, rerun alone, stalls at the same time).
**Fix.** A run that stalls is run once more at 3/5 of its step cap (3 ps at tt and ss), and the
log says so; a finer step only resolves the edges better, and the counts are judged as before.
The same deck (that run's header and cells, the bench's 1x prescaler output nets) stalls at
5 ps and counts every N correctly at 3 ps: div_failures 0, 36 CPU s at 4.0 GHz. The bench now
also gives the prescaler's two output nets (modout, pout) the prescaler's wire load, as the core
does; with them, `python3 benches/divider.py --corner tt` (after e69296e) ran at 5 ps without a
stall: div_failures 0, fmax_ok_ghz 8, fmin_ok_ghz 1.2, power_uw 10.7, 1.14 CPU min.

**The retry at a finer step (doubled wire load) is gone.** The sign-off voids a run whose log
reports a stall, even when the bench's retry at 3/5 of the step succeeds (note on the pump
table's time step), so a retry can never save a sign-off run. The divider bench now runs at a
3 ps cap at every corner (it was 5 ps at tt and ss, 3 at ff), with no retry:
`python3 benches/divider.py --corner tt` and `--corner ss` at the commit after 3f3a7e7 give the
same figures as the 5 ps runs of the same cells (div_failures 0, fmax_ok_ghz 8 / 6, fmin_ok_ghz
1.2 / 0.9, power_uw 10.7 / 10.3, div_high_ns 1.242 / 1.237; cin_ff 0.967 against 0.965 at tt),
at 1.9 against 1.4 CPU minutes a corner.
