* Preset bench, leak deck: the template that benches/preset.py (leak_body) fills in.
* Runs three preset cells with pre_en = 0 (pre_sel = 0, pre_step = 0), each on an ideal vctrl
* source at 0.20, 0.35 and 0.50 V with a 0 V source in series as its ammeter, 5 uA of bias
* each, the reference an ideal 250 MHz square wave; each cell's step network (c, m, fb) starts
* at its vctrl (uic, .ic) and is held there through 1 kOhm switches until 10 ns, as the enabled
* preset leaves it (disabled, nothing drives these nodes: started free, the supply ramp pushed
* m and fb to 0.6 to 0.9 V and the 500 ns window read their drift back through Cff, 29 nA at
* 0.50 V, not a leak). The leak of a cell is the mean current into vctrl over the last 50 ns of
* 500 ns. rshunt = 10 GOhm on every node, as in the pump bench's decks: without it this deck
* stalled 15 ns after the hold's release ("Timestep too small", "trouble with node
* vref#branch"); it adds at most 0.05 nA to a figure (0.50 V / 10 GOhm at vctrl).
* The script fills in:
*   tstep, tmax    the time step (TREF/50) and the largest step (TREF/20), as the settle deck
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x), the preset
* cell and the parents (ring, kavlin_core) in front.
Vvdd vdd 0 pwl(0 0 5n {vdd})
Vref ref 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
Iib1 vdd ibx1 5u
Iib2 vdd ibx2 5u
Iib3 vdd ibx3 5u
Vc1 vs1 0 0.2
Vm1 vs1 vc1 0
Xp1 vc1 0 0 0 0 0 0 ref ibx1 vdd 0 preset
.ic v(xp1.m)=0.2 v(xp1.c)=0.2 v(xp1.fb)=0.2
Vc2 vs2 0 0.35
Vm2 vs2 vc2 0
Xp2 vc2 0 0 0 0 0 0 ref ibx2 vdd 0 preset
.ic v(xp2.m)=0.35 v(xp2.c)=0.35 v(xp2.fb)=0.35
Vc3 vs3 0 0.5
Vm3 vs3 vc3 0
Xp3 vc3 0 0 0 0 0 0 ref ibx3 vdd 0 preset
.ic v(xp3.m)=0.5 v(xp3.c)=0.5 v(xp3.fb)=0.5
* the step network held at vctrl until 10 ns
Vlh lh 0 pwl(0 1 10n 1 10.01n 0)
.model swlh sw(vt=0.5 vh=0 ron=1k roff=1e15)
Sh1c xp1.c vc1 lh 0 swlh
Sh1m xp1.m vc1 lh 0 swlh
Sh1f xp1.fb vc1 lh 0 swlh
Sh2c xp2.c vc2 lh 0 swlh
Sh2m xp2.m vc2 lh 0 swlh
Sh2f xp2.fb vc2 lh 0 swlh
Sh3c xp3.c vc3 lh 0 swlh
Sh3m xp3.m vc3 lh 0 swlh
Sh3f xp3.fb vc3 lh 0 swlh
.options method=trap reltol=1e-4 abstol=1e-14 rshunt=1e10
.control
tran <<tstep>> 500n 0 <<tmax>> uic
* mean current of each cell over the last 50 ns (kspice fails the bench when one is missing)
meas tran il1 avg i(Vm1) from=450n to=500n
echo "@@ il1 $&il1"
meas tran il2 avg i(Vm2) from=450n to=500n
echo "@@ il2 $&il2"
meas tran il3 avg i(Vm3) from=450n to=500n
echo "@@ il3 $&il3"
.endc
