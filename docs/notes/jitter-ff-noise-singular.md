# jitter bench at ff: singular matrix in the ring noise deck

**What failed.** `python3 benches/jitter.py --corner ff` (bench of be77ac0, run at 11dd282): the
ring noise deck (the ring frozen at 16 bias points, 128 .noise analyses) logged "Warning:
singular matrix: check nodes xd2s.a and vddr#branch" eight times during the operating points'
gmin stepping; kspice treats the phrase as a failure and the bench exited 1. The lock point and
the impulse-sensitivity runs had passed (band 4, vctrl 0.3804 V, Kvco 8.976 GHz/V, h_rms
1.069e13 rad/C). tt and ss ran through.

**Cause.** The d2s buffer was in the deck. With p3 and n3 held at some of the cycle's voltages
at -40 C its internal latch node `a` is left with almost no conductance at one of the gmin
steps. `.options rshunt=1e10` did not remove the warning.

**Fix.** The d2s is left out of the noise deck (57ac12f). It hangs on p3/n3 by its gates only,
so it draws no current from the held nodes and puts none of its noise into them (at tt its
devices made 3e-8 of the ring's white term). Without it the same ff deck ran with no warning
in half the CPU (28 s). It stays in the lock-point, impulse-sensitivity and transient-noise
decks, where it loads the ring.
