* Bias start-up bench deck: the template that benches/bias_start.py runs (no placeholders).
* Two copies of the bias cell in one transient: A powers on with its supply ramped from 0 V
* to VDD in 10 us and en tied to the supply; B has its supply up in 100 ns and en rising at
* 1 us. Each output feeds a diode-connected NMOS like the receiving blocks'. The measures: the
* output currents at 13.9 us, B's off current before en, A's supply current (power), and the
* start times (ib0 reaching 90 % of its final value); every one must exist.
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) and the bias
* cell in front.
* A: power-on ramp, en = supply
Vsa sa 0 pwl(0 0 10u {vdd})
XA sa ia0 ia1 ia2 sa 0 bias
VmA0 ia0 la0 0
VmA1 ia1 la1 0
VmA2 ia2 la2 0
NLa0 la0 la0 0 0 nmos_rvt l=42n nfin=4
NLa1 la1 la1 0 0 nmos_rvt l=42n nfin=4
NLa2 la2 la2 0 0 nmos_rvt l=42n nfin=4
* B: supply up in 100 ns with en = 0, en from 0 to vdd at 1 us
Vsb sb 0 pwl(0 0 100n {vdd})
Veb eb 0 pwl(0 0 1u 0 1.00002u {vdd})
XB eb ib0 ib1 ib2 sb 0 bias
VmB0 ib0 lb0 0
NLb0 lb0 lb0 0 0 nmos_rvt l=42n nfin=4
NLb1 ib1 ib1 0 0 nmos_rvt l=42n nfin=4
NLb2 ib2 ib2 0 0 nmos_rvt l=42n nfin=4
.options method=trap reltol=1e-4
.control
tran 5n 14u uic
meas tran ia0 find i(VmA0) at=13.9u
meas tran ia1 find i(VmA1) at=13.9u
meas tran ia2 find i(VmA2) at=13.9u
meas tran ib0 find i(VmB0) at=13.9u
meas tran ib0off find i(VmB0) at=0.9u
meas tran pa avg i(Vsa) from=12u to=13.9u
let th_a = 0.9*ia0
let th_b = 0.9*ib0
meas tran ta when i(VmA0)=th_a rise=1
meas tran tb when i(VmB0)=th_b rise=1 td=1.0u
echo "@@ ib0_ua $&ia0"
echo "@@ ib1_ua $&ia1"
echo "@@ ib2_ua $&ia2"
echo "@@ ibb_ua $&ib0"
echo "@@ ioff_a $&ib0off"
echo "@@ ta $&ta"
echo "@@ tb $&tb"
echo "@@ pa $&pa"
.endc
