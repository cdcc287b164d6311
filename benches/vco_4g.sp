* VCO bench, 4.0 GHz check deck: the template that benches/vco.py (check_body) fills in.
* Runs the band chosen for 4.0 GHz at the Vctrl the stepped run over the window gave (held for
* the whole run), for 3 start-up cycles and 20 measured cycles at the expected frequency:
* frequency and duty at the d2s output (VDD/2 crossings), ring and buffer supply power.
* The script fills in:
*   k3, k2, k1, k0  the band's bits (1 = vdd)
*   ta, tb, tc      the Vctrl steps' times, set past the end of the run (Vctrl never steps)
*   vctrl           Vctrl (V), the same at all three levels
*   tstep, tstop    largest time step (1/50 of the expected period) and the run's length
*   vh              VDD/2, the crossing level
*   td              the start-up delay before the first measured edge (3 expected periods)
*   vdd             the supply, for the power figures
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x), the leaf cells
* and the parents (ring, kavlin_core) in front.
* ring + 8 banks + d2s, 20 fF tree + 1 fF prescaler input on out
Xring vc b3 b2 b1 b0 p0 n0 p1 n1 p2 n2 p3 n3 vddr vss ring
Xd2s p3 n3 out vddd vss d2s
Ctree out vss {20f*cspread}
Cpre  out vss {1f*cspread}
Vddr vddr 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0
* band<3:0> (k3..k0, 1 = vdd) and the three Vctrl levels va, vb, vc with their ends ta, tb,
* tc: set below by alterparam (these values are only placeholders)
.param k3=0 k2=0 k1=0 k0=0 ta=1n tb=2n tc=3n va=0.35 vb=0.2 vc=0.5
Vb3 b3 0 {k3*vdd}
Vb2 b2 0 {k2*vdd}
Vb1 b1 0 {k1*vdd}
Vb0 b0 0 {k0*vdd}
Vc vc 0 pwl(0 {va} {ta} {va} {ta+10p} {vb} {tb} {vb} {tb+10p} {vc} {tc} {vc})
* start-up kick into p0 (6 fC, about 0.1 V), so the ring leaves its balanced operating
* point.  Every run starts from the operating point: the banks' bleeders then hold each
* off bottom plate at its steady level (near vss, centred on the ring node's mean),
* which a start from initial conditions would not reach within the run (R C = 30 ns).
Ik vss p0 pulse(0 200u 0 5p 5p 30p 1)
.options method=trap
.control
set num_threads=1
alterparam k3=<<k3>>
alterparam k2=<<k2>>
alterparam k1=<<k1>>
alterparam k0=<<k0>>
alterparam ta=<<ta>>
alterparam tb=<<tb>>
alterparam tc=<<tc>>
alterparam va=<<vctrl>>
alterparam vb=<<vctrl>>
alterparam vc=<<vctrl>>
reset
tran <<tstep>> <<tstop>> 0 <<tstep>>
* the first and the 21st rising edge after the start-up, and the falling edge after each
meas tran ck_r1 when v(out)=<<vh>> rise=1 td=<<td>>
meas tran ck_r2 when v(out)=<<vh>> rise=21 td=<<td>>
meas tran ck_f1 when v(out)=<<vh>> fall=1 td=$&ck_r1
meas tran ck_f2 when v(out)=<<vh>> fall=21 td=$&ck_r1
let ck_f = 20/(ck_r2-ck_r1)
* high time averaged over the 20 cycles: mean of (fall - rise)
let ck_duty = 100*((ck_f2-ck_r2)+(ck_f1-ck_r1))/2*ck_f
* ring and buffer supply power over the 20 cycles
meas tran ck_ir avg i(vddr) from=ck_r1 to=ck_r2
meas tran ck_id avg i(vddd) from=ck_r1 to=ck_r2
let ck_pr = -ck_ir*<<vdd>>
let ck_pd = -ck_id*<<vdd>>
* the script reads the four figures (kspice fails the bench when one is missing)
echo "@@ ck_f $&ck_f"
echo "@@ ck_duty $&ck_duty"
echo "@@ ck_pr $&ck_pr"
echo "@@ ck_pd $&ck_pd"
.endc
