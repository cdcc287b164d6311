* Oscillator search deck, one fixed vctrl: the template that benches/lib/osc.py fills in
* (fixed_deck). One run of the oscillator (the ring with its banks, d2s, 21 fF) at one band and
* one vctrl from ideal sources, started from its operating point by a 6 fC kick into p0. The
* loop bench (and red_step, acquire) measures the output's frequency in the deck over two
* rising edges at VDD/2 (for the band search, the secant on vctrl, the gain and RV-8's pair);
* the pump bench writes the output's wave and takes the frequency of its edges after 1 ns.
* The script fills in: band0 .. band3 (vdd for a 1, 0 for a 0: the band bits follow the
* supply), vctrl (V), method and options (.option: gear, or trap for RV-8's second run; rshunt),
* tstep (ps: the largest step, also the print step), tstop (ns) and measure (the .control
* lines after the transient: the measures and their "@@" lines, or the wave and "@@ done 1").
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
<<measure>>
quit
.endc
