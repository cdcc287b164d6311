# red: charge sharing into the decision flip-flops' first stage

**What failed.** In the first cut of red, k never entered +1 on the way past 2 pi, and mr rose
late in the reference's high phase (about 1.9 ns after the edge), cutting refm short and
giving up2 pulses at the wrong time.

**Cause.** Stage 1 of the TSPC decision flip-flops had the clocked PMOS at vdd and the logic
network (ub, knb, dn) between it and the stage's output a. While ref was high the internal node
between the two stayed at vdd; when UP rose after the edge (ub falling), that node shared its
charge with a, lifting a to about half the supply. Stage 2 then discharged br slowly over the
rest of the high phase and mr rose about 1.9 ns late.

**Fix.** The clocked PMOS sits next to a (vdd, logic network, clocked device, a), so a is
isolated while the clock is high. The same order holds in every clocked pull-up of red and pfd.
After the fix the detector bench shows k entering and leaving +1 and -1 once each, at a lag of
one period within 10 %, at every corner.
