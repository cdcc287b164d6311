# bank: band steps not monotonic at the b3 and b2 carries

**What failed.** vco bench, tt and ss: f(Vmid) fell from band 7 to band 8 (-4.9 % at tt,
-0.7 % at ss) and from band 11 to band 12 (-2.2 % at tt), while the step after each was
too large (band 14 to 15: +16.2 % at tt, +16.6 % at ss, limit 12 %). A first regrade of
the capacitors from measured band loads made tt even (8.4 to 8.9 %) but left the ss ring
at +16.4 % (band 7 to 8) and +15.4 % (11 to 12): the regrade had only covered the cause.

**Cause (measured with the bank alone on a node driven rail to rail at the band's
frequency; load = charge of one rising edge / VDD).** At a carry the network leaves a
whole subtree off behind one off switch (at band 8 the lower tree, about 110 fins of on
switches, behind the off b3 switch). Started from its operating point, that cluster sits
near vdd (the off switch's leakage is its only DC path), so its switches, gates at 0, are
fully on: their channel capacitance to the gate lines (AC ground), about 4 fF, sits in
series with the cluster's 30 fF and loads the ring node. The first guess, an off switch
clamping the cluster above vdd + |Vtp|, is not it: at half the swing the loads are the
same to 0.3 fF. The same bank started with every floating node at 0 V shows no carry
jump at all, which pointed at the DC level. The extra load is device capacitance and
does not follow the capacitor spread, hence the larger steps at ss.

**Fix.** A 1 Mohm bleeder (x rspread) from every bottom plate to vss. An off plate then
sits near vss, where the on switches of its cluster (gate at 0) are cut off, and each off
capacitor sees only its own wire load and off-switch drains, whatever the band. The
bleeder is an open circuit at the ring's frequency (omega R C above 30 at 1 GHz) and costs
0.7 uA per on capacitor. The bleeder's time constant (about 30 ns) is far longer
than a bench run, so a run must start where the plates sit in steady state: from the
operating point (plates at vss, ring node near VDD/2) and, for the bank alone, with a
sine centred on VDD/2. A rail-to-rail pulse starting at 0 V, the first drive used here,
left the plates swinging 0 to 0.5 V, where the cluster's on switches still conduct at the
top, and the ring's carry steps came out at 11 % (tt) and 14 % (ss). Regraded from the
loads measured with the centred drive at tt, the bank alone gives steps of 8.6 % at tt,
8.2 to 10.2 % at ss and 7.1 to 8.8 % at ff (bank_load bench).
