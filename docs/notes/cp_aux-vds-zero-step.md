# cp_aux: time step collapses on an idle stacked switch

**What failed.** The pump bench stopped with "Timestep too small" (step 1.25e-22 s) as soon as
cp_aux's up switch turned on, or some nanoseconds into an idle state, at a node that only
happened to carry the largest error (ib, a source branch).

**Cause.** With up2 = dn2 = 0 the inner nodes of the stacked switches and the source's drain charge
towards the rail through leakage. A device whose drain and source both reach its bulk potential
(Vds = 0 at the rail) makes the kit's BSIM-CMG model stop converging in ngspice; the isolated cell
with slow input edges failed at the same point, and a resistor that holds the node off the rail
cured it.

**Fix.** 1 GOhm bleeds in cp_aux on the source's and the sink's drains, to the opposite rail; none
touches vctrl. A first version also bled the stacks' middle nodes: that pinned them near the
rails, gave the device on vctrl its full Vds and undid the stack (idle leak 4.9 nA at ss); those
two bleeds are gone. The pump bench also uses a 50 ps largest step, at which the remaining
failure points pass. The bias cell needed the same treatment (vbn and vbp held exactly at the
rails by the en switches stopped the ff start-up run): two 1 GOhm bleeds, 0.7 nA while off.
