# pfd: reset pulse too wide at ss, then too narrow at ff

**What failed.** With rvt devices in the reset loop (OAI21 reset gate, x discharge, y pull-up
in lvt) the reset pulse (overlap of UP and DN at VDD/2) was 26.3 ps at ss, against 25 ps
(design review DR-8). Moving the whole loop (reset gate pull-up, x discharge, y pull-up) to
slvt overshot: 10.2 ps at ss and 7.1 ps at ff, below the pumps' turn-on.

**Cause.** The pulse is the loop y fall -> rst rise -> x fall -> y rise, three gates. At ss
(125 C, 0.665 V) the rvt devices are about 2x slower than at ff; slvt devices gain far more at
ss than at ff, so the all-slvt loop compressed the spread and lost the ff margin.

**Fix.** Only the x discharge devices (Nun1, Ndn1) are slvt; the y pull-up and the reset gate's
series pull-up stay lvt. Reset pulse: 18.5 ps at ss, 13.9 ps at tt, 10.6 ps at ff.
