* Bias under mismatch: the deck template that benches/bias_mc.py fills for each seed.
* Two copies of the bias cell (the same seed's draws: one cell, two instances) in one
* transient from 0 V (uic):
*   A: supply ramped from 0 V to vdd in <<ramp>> s, en tied to the supply (power-on);
*   B: supply up in 100 ps with en = 0, en rising from 0 to vdd at <<ten>> s (enable).
* Each output feeds, through a 0 V source, a diode-connected NMOS sized like the receiving
* block's: ib0 the 20-fin diode Nd of cp_main, ib1 the 4-fin Nib of cp_amp, ib2 the 4-fin
* NNib of preset (rvt, l = 42 nm; no draws on them: they are not the bias cell's).
* Measures: each output of A and B averaged over the last window (<<tw1>> to <<tstop>> s) and
* over an earlier one (<<tw0>> to <<tw0e>> s: settled?), B's ib0 just before en (off current),
* A's supply current over the last window (power), and the last crossing of 90 % of the final
* value of every output (start: from the start of the ramp for A, from en for B). kspice puts
* the corner header (models, .temp, vdd, rspread, cspread, wire_x) and the bias cell in front.
Vsa sa 0 pwl(0 0 <<ramp>> {vdd})
XA sa ia0 ia1 ia2 sa 0 bias
VmA0 ia0 la0 0
VmA1 ia1 la1 0
VmA2 ia2 la2 0
NLa0 la0 la0 0 0 nmos_rvt l=42n nfin=20
NLa1 la1 la1 0 0 nmos_rvt l=42n nfin=4
NLa2 la2 la2 0 0 nmos_rvt l=42n nfin=4
Vsb sb 0 pwl(0 0 100p {vdd})
Veb eb 0 pwl(0 0 <<ten>> 0 <<ten2>> {vdd})
XB eb ib0 ib1 ib2 sb 0 bias
VmB0 ib0 lb0 0
VmB1 ib1 lb1 0
VmB2 ib2 lb2 0
NLb0 lb0 lb0 0 0 nmos_rvt l=42n nfin=20
NLb1 lb1 lb1 0 0 nmos_rvt l=42n nfin=4
NLb2 lb2 lb2 0 0 nmos_rvt l=42n nfin=4
.options method=trap reltol=1e-4
* largest time step <<tmax>> s: 50 points a reference period
.control
tran 50p <<tstop>> 0 <<tmax>> uic
meas tran a0 avg i(VmA0) from=<<tw1>> to=<<tstop>>
meas tran a1 avg i(VmA1) from=<<tw1>> to=<<tstop>>
meas tran a2 avg i(VmA2) from=<<tw1>> to=<<tstop>>
meas tran b0 avg i(VmB0) from=<<tw1>> to=<<tstop>>
meas tran b1 avg i(VmB1) from=<<tw1>> to=<<tstop>>
meas tran b2 avg i(VmB2) from=<<tw1>> to=<<tstop>>
meas tran a0e avg i(VmA0) from=<<tw0>> to=<<tw0e>>
meas tran b0e avg i(VmB0) from=<<tw0>> to=<<tw0e>>
meas tran boff avg i(VmB0) from=<<toff>> to=<<ten>>
meas tran pa avg i(Vsa) from=<<tw1>> to=<<tstop>>
let tha0 = 0.9*a0
let tha1 = 0.9*a1
let tha2 = 0.9*a2
let thb0 = 0.9*b0
let thb1 = 0.9*b1
let thb2 = 0.9*b2
meas tran ta0 when i(VmA0)=tha0 cross=last
meas tran ta1 when i(VmA1)=tha1 cross=last
meas tran ta2 when i(VmA2)=tha2 cross=last
meas tran tb0 when i(VmB0)=thb0 cross=last
meas tran tb1 when i(VmB1)=thb1 cross=last
meas tran tb2 when i(VmB2)=thb2 cross=last
meas tran pka0 max i(VmA0) from=0 to=<<tstop>>
meas tran pkb0 max i(VmB0) from=<<ten>> to=<<tstop>>
echo "@@ a0 $&a0"
echo "@@ a1 $&a1"
echo "@@ a2 $&a2"
echo "@@ b0 $&b0"
echo "@@ b1 $&b1"
echo "@@ b2 $&b2"
echo "@@ a0e $&a0e"
echo "@@ b0e $&b0e"
echo "@@ boff $&boff"
echo "@@ pa $&pa"
echo "@@ ta0 $&ta0"
echo "@@ ta1 $&ta1"
echo "@@ ta2 $&ta2"
echo "@@ tb0 $&tb0"
echo "@@ tb1 $&tb1"
echo "@@ tb2 $&tb2"
echo "@@ pka0 $&pka0"
echo "@@ pkb0 $&pkb0"
.endc
