# Detector: matched paths drawn as parallel instances (design review, RV-9; open)

**What fails.** refm/divm delay match 1.31 ps worst of 30 seeds at tt against 0.5 ps (the
detector bench's seeds deck, 10 mV per instance).

**Cause.** A fit of the signed match of the 30 seeds on each device's drawn offset (R2 = 0.998)
puts it all on two devices a side: the delay inverter's pull-down (0.34 ps per 10 mV) and the
NOR's rising-edge PMOS (0.21 ps per 10 mV); the other four devices of each path give 0.02 ps or
less.

**Attempt.** Delay pull-down as 4 one-fin 42 nm instances in parallel, the NOR's two series PMOS
as 8 one-fin instances each (was 3 fins, one instance). In three decks of 10 seeds each (the
bench's own seeds deck, seeds 1-10, 11-20, 21-30, tt), the worst was 0.35 ps (seed 19), rms
0.19 ps against 0.46 ps before. But the bench's single deck of all 30 copies then failed its
operating point (gmin and source stepping failed, "timestep too small" at the first time point),
so the cell was not committed. Stacks of four 21 nm devices in place of the 42 nm pull-down
failed the same way. The patch is kept outside the repository for the next attempt.

**Next.** Find why the 30-copy operating point fails with the larger paths (it converges with 10),
then run the detector, red_range and en_hold benches with the cell.
