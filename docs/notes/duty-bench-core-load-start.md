# Duty bench: start with the core's load on the output

**What failed.** With the prescaler and divider on the output (wired as kavlin_core wires
them, N = 16, in place of the 1 fF stand-in), the duty bench's runs failed in three ways, on
the d2s as it was (runs by hand, `python3 benches/duty.py --corner C --seeds 0`, and scratch
copies of its decks, 2026-12-26):
- The operating point failed at ff ("Transient op failed, timestep too small", trouble at
  ring node n0) in both bands, and in a deck with the prescaler's supply ramped from 0 V.
  A deck with a powered prescaler whose input was held at 0 V, apart from the output, failed
  the same way; one with the prescaler and divider unpowered and their inputs at 0 V passed.
- With the operating point found, the transient stalled with the kit's BSIM-CMG binary
  ("Timestep too small", at 0.7 ns at ff; at 1.7 ns at fast-hot), and at tt in 2 of 30 draws
  (seeds 23 and 25 of `--mix d2s`, at 2.3 and 5.5 ns).
- With a stronger d2s latch (2 / 2 fins, an attempt of the note on the duty above 53 % under
  mismatch), the operating point of 2 of 30 draws at tt (seeds 4 and 30) was a state in which
  the ring does not oscillate: p3 = n3 = 0.65 V for the whole 6 ns run, the kick into p0
  notwithstanding.

**Cause.** The prescaler's and divider's TSPC flip-flops keep their state on dynamic nodes: with
the clock low, a third stage's output has neither its pull-up nor its pull-down on, so the
deck has no single operating point while they are powered. The stall in the transient is the
kit's binary's Newton iteration at the prescaler's fast edges, as in the whole core at ff (note
on the ff stall): the limited copy of the same model source runs them. The ring's common mode
is a loop of four inversions (each stage inverts p and n alike; only the differential loop is
crossed), so it has a stable latched state, p and n of each stage equal and the stages
alternating high and low; the ring's operating point at its balanced point (every node near
VDD/2) is one solution, the latched state another, and Newton found either, as the draws moved
it. The nominal ring at tt, band 11, held in that state by an .ic at the operating point, stayed
there through the kick for 6 ns: it is a state of the circuit, not of the solver.

**Fix (in the bench).**
- The prescaler and divider are unpowered at the operating point: their supply and N's high
  bit ramp from 0 V over the first 50 ps, and the prescaler's input joins the output through a
  switch that closes at 10 ps (1 ohm in series with about 2 fF of gates). They run from the
  first cycles, ahead of the settling delay: nominal at tt with the d2s of the second attempt on
  the duty above 53 % under mismatch, cycles 2 to 21
  average 50.33 % and cycles 30 to 49 50.35 %.
- The duty bench loads the limited BSIM-CMG at every corner (kspice's LIMITED_ALWAYS). At tt, the
  two draws that stalled with the kit's binary ran with it; seed 23 gave 51.076 % with either
  binary, and the nominal 51.087 % with the limited copy and the switch against 51.097 % with the
  kit's binary before the switch.
- The operating point is sought at the ring's balanced point (a .nodeset of its eight nodes at
  VDD/2), then the kick starts the ring as before: seeds 4 and 30 of that latch attempt then
  oscillated (49.76 and 50.06 %), and the nominal gave 50.43 % as before the .nodeset.
- Holding p0 and n0 apart at the operating point (an .ic) also started the ring, but it moved
  the banks' off bottom plates, whose bleeders hold the operating point's level for far longer
  than the run: the frequency at the same Vctrl fell 0.36 % and the duty moved 0.17 point. Not
  kept.

**Cost.** The prescaler and divider switch at every time point and cost about as much as the
ring, d2s and banks together: a whole run takes about 12 CPU s at tt (1256 time points),
against 6.4 s with the 1 fF stand-in. The duty they give differs from the stand-in's by 0.005
point (nominal at tt: 51.097 against 51.092 %, the d2s as it was).

**Still open.** The ring's latched common-mode state is a start-up hazard of the ring itself:
the pending list holds it (ring_cm_latch) for the ring's build.
