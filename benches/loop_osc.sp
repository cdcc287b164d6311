* Loop bench deck, oscillator alone: the template that benches/loop.py fills in (osc_deck).
* One run of the oscillator (the ring with its banks, d2s, 21 fF) at one band and one fixed
* vctrl; it measures the output's frequency over the rising edges <<rise_a>> to <<rise_b>> at
* VDD/2. The loop bench runs it for the band search, the secant on vctrl and the gain (Kvco),
* and for RV-8's pair (the loop's method and step against trap at 1 ps).
* The script fills in: band0 .. band3 (vdd for a 1, 0 for a 0: the band bits follow the
* supply), vctrl (V), method and options (.option: gear, or trap for RV-8's second run; the
* loop bench's rshunt, or KAVLIN_LOOP_OPTIONS), tstep (ps: the largest step, also the print
* step), tstop (ns: as long as the two measured edges need at the estimated frequency), vh (V,
* VDD/2), rise_a and rise_b (the edges measured) and cycles (rise_b - rise_a).
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x), the cells and
* the ring parent in front.

* band<3:0> (1 = vdd) and vctrl from ideal sources
Vband0 band0 <<band0>> 0
Vband1 band1 <<band1>> 0
Vband2 band2 <<band2>> 0
Vband3 band3 <<band3>> 0
Vdd vdd 0 {vdd}
Vct vctrl 0 <<vctrl>>
* ring (with its banks) and d2s on p3/n3; 20 fF clock-tree load plus 1 fF of prescaler input
Xring vctrl band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vdd 0 ring
Xd2s p3 n3 out vdd 0 d2s
Cload out 0 21f
* a 6 fC current pulse into p0, so the ring leaves its balanced operating point (as in the
* oscillator bench); the run starts from the operating point, which the banks' bleeders need
Ik 0 p0 PULSE(0 200u 0p 5p 5p 30p 1)
.option method=<<method>> <<options>>
.control
set num_threads=1
tran <<tstep>>p <<tstop>>n 0 <<tstep>>p
* the frequency over the measured edges; a missing edge fails the run (ngspice's error in the
* log, or f not printed with a finite value); a run too short for its last edge is run once
* more, 2.5 times as long
meas tran ta when v(out)=<<vh>> rise=<<rise_a>>
meas tran tb when v(out)=<<vh>> rise=<<rise_b>>
let f = <<cycles>>/(tb-ta)
echo "@@ f $&f"
quit
.endc
