# bank: switch resistance of the decoding network

**What failed.** First cut with 2 to 4 fin switches: band 0 ran at 2.1 GHz instead of about
1.3 GHz; the bottom plate of the largest capacitor (C1, behind four series switches) swung
0.46 to 0.92 V, so only part of each capacitor loaded the ring.

**Cause.** The decoding network puts switches in series (C1 is on only when all four bits
are 0, so four switches are in its path) and the upper switches carry the charge of every
capacitor below them. A PMOS rvt fin at |Vgs| = 0.7 V is about 8.5 kOhm (measured); with
2 to 4 fins the path's omega*R*C reached about 0.6 at 2 GHz.

**Fix.** Each switch is sized from the capacitance it carries in the band where it carries
the most, for omega*R*C of about 0.05 per switch (0.15 to 0.2 along the deepest path):
43, 24, 13 and 7 fins along the C1 path. The off capacitance is small on this kit, about
11 aF per fin (measured, gate and source at vdd), so the wide switches cost little at the
top band: the floating nodes' residual is dominated by their 0.15 fF wire loads.

**Later finding.** The last sentence holds only while the floating nodes sit below the
on switches' threshold. A floating cluster left near vdd has its on switches fully on,
and their channel capacitance (about 40 aF per fin, not the 11 aF of an off fin) then
loads the ring; the bank's note on the carries gives the cause and the bleeder fix.
