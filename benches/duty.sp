* Duty bench deck (rows duty_low, duty_high): the template that benches/duty.py fills in.
* The script replaces each name in double angle brackets with a number it found (band bits, Vctrl, time step, stop
* time, measure delay, VDD/2) and the cells placeholder with this seed's copies of the cells: one copy of
* ring_stage for each of the ring's four stages, one copy of bank for each of its eight banks,
* one of d2s and the ring itself (ring_mm, its instances pointing at those copies), every
* transistor line carrying its own delvtrand draw (Gaussian, sigma 10 mV; 0 in the nominal run).
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) in front.
<<cells>>

* ring + 8 banks + d2s on p3/n3; 20 fF clock-tree load plus 1 fF of prescaler input on out
* (specification, "Conditions": the divider is fed from the output)
Xring vc b3 b2 b1 b0 p0 n0 p1 n1 p2 n2 p3 n3 vddr vss ring_mm
Xd2s p3 n3 out vddd vss d2s_mm
Ctree out vss {20f*cspread}
Cpre  out vss {1f*cspread}
Vddr vddr 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0
* band<3:0> (1 = vdd) and Vctrl from ideal sources
Vb3 b3 0 {<<b3>>*vdd}
Vb2 b2 0 {<<b2>>*vdd}
Vb1 b1 0 {<<b1>>*vdd}
Vb0 b0 0 {<<b0>>*vdd}
Vc vc 0 <<vctrl>>
* start-up kick into p0 (6 fC), so the ring leaves its operating point at once. The run starts
* from the operating point: the banks' 1 Mohm bleeders then hold every off bottom plate at its
* steady level (their R C, about 30 ns, is far longer than the run).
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
