* VCO bench, band-table deck: the template that benches/vco.py (table_body) fills in.
* Runs one transient per band listed, one after another in this one ngspice run: the band's
* bits and the Vctrl steps are set by alterparam, `reset` takes them, and the run steps Vctrl
* from 0.50 VDD (start-up) to 0.20 V and then to 0.50 V (a run that only chooses a band stops
* after the 0.50 VDD segment). The frequency of each segment is measured on the d2s output
* from VDD/2 crossings once the segment has settled.
* The script fills one placeholder:
*   runs  the block of every band's run: its alterparam lines (band bits k3..k0, segment ends
*         ta, tb, tc, levels va, vb, vc), reset, the temperature when the table is taken away
*         from the corner's (`reset` restores the deck's .temp, so it is set after it), the
*         tran (largest step 1/50 of the band's shortest period, estimated) and for each
*         segment the two crossings and the frequency, echoed as "@@ f_b<band>_<lo|mid|hi>"
*         (kspice fails the bench when one of them is missing).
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
* tc: set for each band's run by alterparam (these values are only placeholders)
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
<<runs>>
.endc
