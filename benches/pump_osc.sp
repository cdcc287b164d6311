* Pump bench deck "osc" (the oscillator search, RV-6): the template that benches/pump.py fills in.
* The transistor ring with its d2s buffer, 21 fF on the output, band<3:0> and vctrl from ideal
* sources, started by a 6 fC kick into p0; gear at 5 ps for 4 ns. The script reads the rising
* edges of out after 1 ns from osc.txt and takes their frequency.
* The script replaces each name in double angle brackets:
*   band0..band3   the node each band bit is tied to: vdd for a 1, 0 for a 0
*   vctrl          the control voltage of this run (V)
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x), the cell
* netlist and the ring in front.
Vband0 band0 <<band0>> 0
Vband1 band1 <<band1>> 0
Vband2 band2 <<band2>> 0
Vband3 band3 <<band3>> 0
Vdd vdd 0 {vdd}
Vct vctrl 0 <<vctrl>>
Xring vctrl band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vdd 0 ring
Xd2s p3 n3 out vdd 0 d2s
Cload out 0 21f
Ik 0 p0 PULSE(0 200u 0p 5p 5p 30p 1)
.option method=gear rshunt=1e10
.control
tran 5p 4n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata osc.txt v(out)
echo "@@ done 1"
quit
.endc
