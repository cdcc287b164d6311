# divider: the prescaler and divider have no operating point

**What failed.** The first divider bench deck stopped before its transient: "Transient op
failed, timestep too small", every node NaN, with the prescaler and divider in the deck (the two
driver inverters alone solve).

**Cause.** Both cells are rings of TSPC flip-flops: the 2/3 state machines feed their outputs
back into their own first stages, so with the clock held there is no single DC state (several
stable ones and a metastable one), and the dynamic nodes between off transistors have no DC path
at all. Gmin and source stepping cannot pick one.

**Fix.** The bench skips the operating point (`uic`) and ramps both supplies from 0 V over ten
time steps before the first clock edge; the flip-flops power up in some state and the counter
reaches its cycle within the first div period (the state equations in the divider's header have
no lock-up state: all 256 start states of the eight flip-flops reach the N cycle). The bench
leaves the first two div periods out of its counts.
