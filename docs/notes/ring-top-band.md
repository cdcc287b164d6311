# ring: top band held down by the bank's residual load

**What failed.** With 8-fin ring inverters the top band (all 15 capacitors off) ran at
3.3 GHz at Vmid against 8.6 GHz for the bare ring: too slow for 4.4 GHz at ss.

**Cause.** Each ring node carries 15 floating capacitor nodes, each with its 0.15 fF wire
load in series with its capacitor, plus switch off capacitance: about 2.7 fF per node
against 1.8 fF of the ring's own load (measured from the frequency with 2 fF added).

**Fix.** The ring cells were scaled up six times (48-fin inverters, 12-fin latch, 24-fin
tuning tail) so the fixed residual is a small part of the node's load; the bank's
capacitors scale with them. Top band at tt is now 5.4 GHz at Vmid, 7.2 GHz at 0.50 V.
