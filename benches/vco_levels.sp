* VCO bench, stepped-Vctrl deck: the template that benches/vco.py (levels_body) fills in; the
* duty bench's nominal search runs it too.
* Runs one transient of one band with Vctrl stepped through a list of levels (10 ps ramps);
* each level lasts start-up (first level only) or settling, the measured cycles and half a
* cycle's slack at a low guess of its frequency; the frequency of each level is measured on the
* d2s output from VDD/2 crossings (one polarity) after its start-up or settling.
* The script fills in:
*   nlevels              the number of levels (in the comment below)
*   vb3, vb2, vb1, vb0   the band's bits as voltages (0 or vdd)
*   pwl                  Vctrl's points: each level's start and end
*   tstep, tstop         largest time step (1/50 of a cycle of the fastest level) and the end
*   measures             for each level i: the first and the last crossing of its measured
*                        cycles, its frequency lf<i>, echoed as "@@ lf<i>" (kspice fails the
*                        bench when one is missing)
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x), the leaf cells
* and the parents (ring, kavlin_core) in front.
* ring + 8 banks + d2s, as the table runs; Vctrl stepped through <<nlevels>> levels
Xring vc b3 b2 b1 b0 p0 n0 p1 n1 p2 n2 p3 n3 vddr vss ring
Xd2s p3 n3 out vddd vss d2s
Ctree out vss {20f*cspread}
Cpre  out vss {1f*cspread}
Vddr vddr 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0
Vb3 b3 0 <<vb3>>
Vb2 b2 0 <<vb2>>
Vb1 b1 0 <<vb1>>
Vb0 b0 0 <<vb0>>
Vc vc 0 pwl(<<pwl>>)
* start-up kick into p0 (6 fC), from the operating point, as the table runs
Ik vss p0 pulse(0 200u 0 5p 5p 30p 1)
.options method=trap
.control
set num_threads=1
tran <<tstep>> <<tstop>> 0 <<tstep>>
<<measures>>
.endc
