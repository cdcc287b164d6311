* bank_load bench deck (designing aid): the template that benches/bank_load.py fills in.
* One bank alone on a node driven rail to rail by a sine centred on VDD/2, every band code in
* turn, each at about its band's frequency in the ring. The effective load of a band is the
* charge of one rising half-cycle over VDD (from 5.75 to 6.25 periods), in the sixth cycle.
* The script replaces the bands placeholder with one block of control lines per band code b
* (0 to 15): the band bits k3..k0 and the period per of that band (alterparam), a reset, a
* transient of 7 periods at 200 steps a period, the measure q<b> of the charge and the echo of
* c<b> = -q<b> / VDD (VDD as a number). A missing c<b> fails the bench.
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) and the bank
* cell in front.
Xb node b3 b2 b1 b0 vdd vss bank
Vdd vdd 0 {vdd}
Vss vss 0 0
* band bits and period, set for each band by alterparam in the control block
.param k3=0 k2=0 k1=0 k0=0 per=1n
Vb3 b3 0 {k3*vdd}
Vb2 b2 0 {k2*vdd}
Vb1 b1 0 {k1*vdd}
Vb0 b0 0 {k0*vdd}
* a sine centred on VDD/2: from the operating point the bottom plates start at their
* steady level (the bleeders' R C is far longer than the run)
Vn node 0 sin({0.5*vdd} {0.5*vdd} {1/per})
.options method=trap
.control
set num_threads=1
<<bands>>
.endc
