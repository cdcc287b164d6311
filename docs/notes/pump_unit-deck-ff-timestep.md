# pump_unit as a deck: the ff time step

What failed: the first, uncommitted form of the pump_unit deck (without the state clock that
commit aa9bd24 has; `signoff sim signoff/kavlin.toml pump_unit --corner ff`) stopped at 540 ns with
"Timestep too small ... trouble with node ibm" (cp_main's DAC diode), where up2 rises after an
idle state at code 60, 0.45 V. tt and ss ran, and gave the Python bench's figures.

Cause: the time-step history. The deck's held states come from pulse sources, which set
breakpoints only where they change; the Python bench's piecewise-linear sources had points at
every 40 ns boundary on every source, so each boundary restarted the integration with a small
step. Tried on a copy of the ff run's deck: cp_aux on a second ideal vctrl source (as before)
still stalled at 540 ns; up-bar and down-bar starting at 0 V as before still stalled; the Python
bench's sources, unchanged, ran; a dummy source with an edge at every boundary ran.

Fix: a state clock in the deck (`Vclk`, toggling at every 40 ns boundary into a 1 kOhm dummy
load), which makes every boundary a breakpoint again. With it the deck runs at tt, ss and ff and
its figures agree with the Python bench's within 0.06 % (note "Benches as decks: en_hold and
pump_unit"). No tolerance, step or method was changed.
