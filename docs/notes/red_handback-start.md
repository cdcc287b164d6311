# red_handback: the run stopped at its start at ss and ff

**What failed.** The hand-back bench ran at tt only. In the last CI run it stopped after 0.16
CPU minutes at ss and 0.04 at ff; at ff its deck stopped at 0.125 ns, "Timestep too small ...
trouble with node xbias.vbn" (the red_en = 1 deck of the first build, tried by hand to 60 ns).

**Cause.** The deck started with en high and both clocks low, and took en low only at 0.2 ns
for the first trial's reset. With en high and no clock edge yet, the detector's and red's TSPC
flip-flops have no defined state at the operating point (their dynamic nodes float: the note on
the detector decks' operating point), so the operating point that ngspice found at ff was one
from which the first steps stall; the bias cell is only where it gave up.

**Fix.** The run starts with en low (design review DR-4: the detector held in reset before
CLOSE), the state the core has before the loop closes, and en rises in the first trial's
en-low slot as before. The same ff deck with only that change ran through its first 60 ns
(15 CPU s). No tolerance was changed. Each trial's reset slot now holds en low for a quarter
period after the previous trial's last divided edge, and a trial has one 1.05 T cycle and
two T - d cycles (the hand-back and the race) instead of two and three, which the figure does
not read (the bench's docstring).
