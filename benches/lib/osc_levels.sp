* Oscillator search deck, vctrl stepped: the template that benches/lib/osc.py fills in
* (levels_meas, levels_wave); the vco, duty and jitter benches run it.
* Runs one transient of one band with Vctrl stepped through a list of levels (10 ps ramps);
* each level lasts a start-up (first level only) or a settling, the measured cycles and some
* slack at a low guess of its frequency. The vco and duty benches measure each level in the
* deck from VDD/2 crossings of one polarity (levels_meas); the jitter bench writes the output's
* wave and takes the mean of its rising and falling crossings' frequency (levels_wave).
* The script fills in:
*   nlevels              the number of levels (in the comment below)
*   vb3, vb2, vb1, vb0   the band's bits as voltages (0 or vdd)
*   pwl                  Vctrl's points: each level's start and end
*   tstep, tstop         largest time step and the end of the run
*   measures             the .control lines after the transient: for each level i the first and
*                        the last crossing of its measured cycles and its frequency lf<i>,
*                        echoed as "@@ lf<i>" (kspice fails the bench when one is missing); or
*                        the output's wave and "@@ done 1"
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
