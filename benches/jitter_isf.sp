* jitter bench, impulse-sensitivity deck: the ring (four ring_stage, eight banks) with the d2s
* buffer and 21 fF (20 fF clock tree + 1 fF prescaler input) at its 4.0 GHz lock point: band
* @BAND@, vctrl @VCTRL@ V.  Trap at @STEPS@ steps a cycle (design review RV-8: gear would damp
* the very kick it measures).  After @T_FIRST@ s of free running (the reference cycles and the
* bias points of the noise deck), @NKICK@ charge kicks of @QKICK@ C each (triangles @KW@ s wide),
* each on one ring node in turn, spaced @SPACING@ cycles so that their phases cover the cycle;
* the bench reads the eight node voltages in @TAG@.txt and fits each kick's lasting phase shift.
Vddr vdd 0 {vdd}
Vss vss 0 0
Vb3 band3 0 @B3@
Vb2 band2 0 @B2@
Vb1 band1 0 @B1@
Vb0 band0 0 @B0@
Vct vctrl 0 @VCTRL@
Xring vctrl band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vdd vss ring
Xd2s p3 n3 out vdd vss d2s
Ctree out vss {20f*cspread}
Cpre  out vss {1f*cspread}
* start-up kick into p0 (6 fC)
Ik vss p0 PULSE(0 200u 0 5p 5p 30p 1)
* the measuring kicks: current into each node (source from vss to the node)
Ik_p0 vss p0 PWL(@PWL_P0@)
Ik_p1 vss p1 PWL(@PWL_P1@)
Ik_p2 vss p2 PWL(@PWL_P2@)
Ik_p3 vss p3 PWL(@PWL_P3@)
Ik_n0 vss n0 PWL(@PWL_N0@)
Ik_n1 vss n1 PWL(@PWL_N1@)
Ik_n2 vss n2 PWL(@PWL_N2@)
Ik_n3 vss n3 PWL(@PWL_N3@)
.options method=trap
.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @TAG@.txt v(p0) v(p1) v(p2) v(p3) v(n0) v(n1) v(n2) v(n3)
echo "@@ done 1"
quit
.endc
