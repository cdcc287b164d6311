# model bench: figures at tt wrong in one sign-off run (a race on the corner header)

**What failed.** The sign-off run of commit 2d768d8 on a clean clone printed, for the model
bench at tt, bandwidth_min 1.08 MHz, phase_margin 36.94 deg and trim_accuracy 85.86 %, where
the same commit run by hand (`python3 benches/model.py --corner tt`) gives 4.935 MHz, 58.28 deg
and 1.583 %, and the next clean-clone run (commit fe86aaf) gave the by-hand figures again. That
run's logs were not kept, so the bad run itself could not be read.

**Cause.** The bench runs its ngspice decks from two threads. Its DR-1 test measures the preset
with the corner's R and C skewed (R x1.2, C x0.8 and R x0.8, C x1.2); under the sign-off those
two decks got their header by pointing the process's SIGNOFF_HEADER variable at a copy with the
skewed spreads, running, and setting it back. The variable is shared by every thread: a deck of
the oscillator table or the pump table started in that time took the skewed header, and with
the two skewed runs interleaved (the second saves the first's copy as "the old value") the
variable could stay on a skewed header for the rest of the bench. By hand the variable is not
set, so the path never ran there. A skewed C moves the ring's frequency by several per cent,
which is enough to move bands, the lock point's slope and the trim code.

**Fix.** The header is no longer passed through the environment: the deck writer
(benches/lib/kspice.py, header_text) writes the run's own spreads into the two .param lines of
the sign-off's header for every deck, and fails if it finds none to write. No bench changes the
environment of its process any more. Check (the model bench at tt with the sign-off's variables
set by hand, the header and netlist of the clean-clone run of fe86aaf): the two skewed preset
decks carry 1.2/0.8 and 0.8/1.2, the other 26 decks 1.0/1.0, and the figures equal the by-hand
run's.
