* Duty bench deck (rows duty_low, duty_high): the template that benches/duty.py fills in.
* The script replaces each name in double angle brackets with a number it found (band bits, Vctrl, time step, stop
* time, measure delay, VDD/2) and the cells placeholder with this seed's copies of the cells: one copy of
* ring_stage for each of the ring's four stages, one copy of bank for each of its eight banks,
* one of d2s and the ring itself (ring_mm, its instances pointing at those copies), every
* transistor line carrying its own delvtrand draw (Gaussian, sigma 10 mV; 0 in the nominal run).
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) in front.
<<cells>>

* ring + 8 banks + d2s on p3/n3; on out the 20 fF clock-tree load and the core's own load: the
* prescaler and the divider wired as kavlin_core wires them (prescaler in = clkout, modin = div,
* its out the divider's clock), counting N = 16, with kavlin_core's wire loads on the nets
* between them (specification, "Conditions": the divider is fed from the output). The prescaler
* and divider carry no draws: they are the output's load, not part of the duty's path.
Xring vc b3 b2 b1 b0 p0 n0 p1 n1 p2 n2 p3 n3 vddr vss ring_mm
Xd2s p3 n3 out vddd vss d2s_mm
Ctree out vss {20f*cspread}
Cw_out out vss {0.15f*cspread}
Xpsc pin div modout pout vddp vss prescaler
Xdiv pout dn4 dn3 dn2 dn1 dn0 div vddp vss divider
Cw_div div vss {0.15f*cspread}
Cw_modout modout vss {0.15f*wire_x*cspread}
Cw_pout pout vss {0.15f*wire_x*cspread}
* Start-up of the load. Its TSPC flip-flops hold their state on dynamic nodes, so they have no
* operating point of their own, and at ff the operating point of the whole deck failed with them
* on out (note on the duty bench's start with the core's load). So at the operating point they
* are unpowered and apart from out: their supply and N's high bit ramp from 0 over the first
* 50 ps, and the prescaler's input joins out through a switch that closes at 10 ps (1 ohm in
* series with about 2 fF of gates: a femtosecond, nothing at the 5 ps step; the 1 Gohm keeps
* the open input at 0 V). They run from the first cycles, ahead of the settling delay.
Sld out pin ldon 0 swload
.model swload sw vt=0.3 vh=0 ron=1 roff=1e12
Vldon ldon 0 pwl(0 0 10p 0.6)
Rpin pin vss 1e9
* N = 16 on n<4:0> (binary)
Vdn4 dn4 0 pwl(0 0 50p {vdd})
Vdn3 dn3 0 0
Vdn2 dn2 0 0
Vdn1 dn1 0 0
Vdn0 dn0 0 0
Vddr vddr 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 pwl(0 0 50p {vdd})
Vss vss 0 0
* band<3:0> (1 = vdd) and Vctrl from ideal sources
Vb3 b3 0 {<<b3>>*vdd}
Vb2 b2 0 {<<b2>>*vdd}
Vb1 b1 0 {<<b1>>*vdd}
Vb0 b0 0 {<<b0>>*vdd}
Vc vc 0 <<vctrl>>
* Start-up: the operating point at the ring's balanced point (every node near VDD/2, the
* .nodeset's guess), then a kick into p0 (6 fC), so the ring leaves that point at once. The ring's
* common mode is a loop of four inversions and has a stable latched state (p and n of each stage
* equal, the stages alternating high and low) in which it does not oscillate; an operating point
* found without the guess landed there in some draws (note on the duty bench's start with the
* core's load). From the operating point, the banks' 1 Mohm bleeders hold every off bottom plate
* at its steady level (their R C, about 30 ns, is far longer than the run).
.nodeset v(p0)=<<vh>> v(n0)=<<vh>> v(p1)=<<vh>> v(n1)=<<vh>> v(p2)=<<vh>> v(n2)=<<vh>> v(p3)=<<vh>> v(n3)=<<vh>>
Ik vss p0 pulse(0 200u 0 5p 5p 30p 1)
.options method=trap
.control
set num_threads=1
* trap, largest step 1/50 of the 4.0 GHz period. The run first stops after the settling delay
* and 5 cycles (the probe): when the frequency over those 5 cycles is more than 1 % from
* 4.0 GHz the run ends there (the script corrects Vctrl and runs again), else it goes on to
* the 20 measured cycles (the 5 probe cycles are the first of them)
stop when time > <<tprobe>>
tran <<tstep>> <<tstop>> 0 <<tstep>>
meas tran p1 when v(out)=<<vh>> rise=1 td=<<td>>
meas tran p6 when v(out)=<<vh>> rise=6 td=<<td>>
let fprobe = 5/(p6-p1)
echo "@@ fprobe $&fprobe"
let full = 0
if abs(fprobe/<<ftarget>> - 1) <= <<tol>>
let full = 1
* drop the probe's stop (it would stop the run again at the next time point) and go on
delete all
resume
* 21 rising edges of out at VDD/2 after the settling delay, and the 20 falling edges after the
* first of them: cycle k is high from r<k> to f<k>, its period r<k+1> - r<k>
meas tran r1 when v(out)=<<vh>> rise=1 td=<<td>>
meas tran r2 when v(out)=<<vh>> rise=2 td=<<td>>
meas tran r3 when v(out)=<<vh>> rise=3 td=<<td>>
meas tran r4 when v(out)=<<vh>> rise=4 td=<<td>>
meas tran r5 when v(out)=<<vh>> rise=5 td=<<td>>
meas tran r6 when v(out)=<<vh>> rise=6 td=<<td>>
meas tran r7 when v(out)=<<vh>> rise=7 td=<<td>>
meas tran r8 when v(out)=<<vh>> rise=8 td=<<td>>
meas tran r9 when v(out)=<<vh>> rise=9 td=<<td>>
meas tran r10 when v(out)=<<vh>> rise=10 td=<<td>>
meas tran r11 when v(out)=<<vh>> rise=11 td=<<td>>
meas tran r12 when v(out)=<<vh>> rise=12 td=<<td>>
meas tran r13 when v(out)=<<vh>> rise=13 td=<<td>>
meas tran r14 when v(out)=<<vh>> rise=14 td=<<td>>
meas tran r15 when v(out)=<<vh>> rise=15 td=<<td>>
meas tran r16 when v(out)=<<vh>> rise=16 td=<<td>>
meas tran r17 when v(out)=<<vh>> rise=17 td=<<td>>
meas tran r18 when v(out)=<<vh>> rise=18 td=<<td>>
meas tran r19 when v(out)=<<vh>> rise=19 td=<<td>>
meas tran r20 when v(out)=<<vh>> rise=20 td=<<td>>
meas tran r21 when v(out)=<<vh>> rise=21 td=<<td>>
meas tran f1 when v(out)=<<vh>> fall=1 td=$&r1
meas tran f2 when v(out)=<<vh>> fall=2 td=$&r1
meas tran f3 when v(out)=<<vh>> fall=3 td=$&r1
meas tran f4 when v(out)=<<vh>> fall=4 td=$&r1
meas tran f5 when v(out)=<<vh>> fall=5 td=$&r1
meas tran f6 when v(out)=<<vh>> fall=6 td=$&r1
meas tran f7 when v(out)=<<vh>> fall=7 td=$&r1
meas tran f8 when v(out)=<<vh>> fall=8 td=$&r1
meas tran f9 when v(out)=<<vh>> fall=9 td=$&r1
meas tran f10 when v(out)=<<vh>> fall=10 td=$&r1
meas tran f11 when v(out)=<<vh>> fall=11 td=$&r1
meas tran f12 when v(out)=<<vh>> fall=12 td=$&r1
meas tran f13 when v(out)=<<vh>> fall=13 td=$&r1
meas tran f14 when v(out)=<<vh>> fall=14 td=$&r1
meas tran f15 when v(out)=<<vh>> fall=15 td=$&r1
meas tran f16 when v(out)=<<vh>> fall=16 td=$&r1
meas tran f17 when v(out)=<<vh>> fall=17 td=$&r1
meas tran f18 when v(out)=<<vh>> fall=18 td=$&r1
meas tran f19 when v(out)=<<vh>> fall=19 td=$&r1
meas tran f20 when v(out)=<<vh>> fall=20 td=$&r1
* the script reads every edge (a missing one fails the run) and computes frequency and duty
echo "@@ r1 $&r1"
echo "@@ r2 $&r2"
echo "@@ r3 $&r3"
echo "@@ r4 $&r4"
echo "@@ r5 $&r5"
echo "@@ r6 $&r6"
echo "@@ r7 $&r7"
echo "@@ r8 $&r8"
echo "@@ r9 $&r9"
echo "@@ r10 $&r10"
echo "@@ r11 $&r11"
echo "@@ r12 $&r12"
echo "@@ r13 $&r13"
echo "@@ r14 $&r14"
echo "@@ r15 $&r15"
echo "@@ r16 $&r16"
echo "@@ r17 $&r17"
echo "@@ r18 $&r18"
echo "@@ r19 $&r19"
echo "@@ r20 $&r20"
echo "@@ r21 $&r21"
echo "@@ f1 $&f1"
echo "@@ f2 $&f2"
echo "@@ f3 $&f3"
echo "@@ f4 $&f4"
echo "@@ f5 $&f5"
echo "@@ f6 $&f6"
echo "@@ f7 $&f7"
echo "@@ f8 $&f8"
echo "@@ f9 $&f9"
echo "@@ f10 $&f10"
echo "@@ f11 $&f11"
echo "@@ f12 $&f12"
echo "@@ f13 $&f13"
echo "@@ f14 $&f14"
echo "@@ f15 $&f15"
echo "@@ f16 $&f16"
echo "@@ f17 $&f17"
echo "@@ f18 $&f18"
echo "@@ f19 $&f19"
echo "@@ f20 $&f20"
end
echo "@@ full $&full"
* the offsets ngspice really applied, read back from eight instances in five copies (the
* script compares them with its draws: a deck that ignored delvtrand, or gave two instances
* one value, fails)
echo "@@ dvt_xring.xs0.npa $&@n.xring.xs0.npa[delvtrand]"
echo "@@ dvt_xring.xs1.npa $&@n.xring.xs1.npa[delvtrand]"
echo "@@ dvt_xring.xs3.ntl $&@n.xring.xs3.ntl[delvtrand]"
echo "@@ dvt_xring.xbp0.np8 $&@n.xring.xbp0.np8[delvtrand]"
echo "@@ dvt_xring.xbn3.np8 $&@n.xring.xbn3.np8[delvtrand]"
echo "@@ dvt_xd2s.npa $&@n.xd2s.npa[delvtrand]"
echo "@@ dvt_xd2s.npb $&@n.xd2s.npb[delvtrand]"
echo "@@ dvt_xd2s.nno $&@n.xd2s.nno[delvtrand]"
.endc
