* jitter bench, oscillator deck: ring (four ring_stage, eight banks) with the d2s buffer on
* p3/n3 and the 20 fF clock-tree load plus 1 fF of the prescaler's input; band @BAND@,
* vctrl from an ideal source stepped through the levels @LEVELS@ V.  Trap at @STEPS@ steps a
* cycle of the fastest level; the bench finds each level's frequency from the output's
* VDD/2 crossings in osc.txt.
Vddr vdd 0 {vdd}
Vss vss 0 0
Vb3 band3 0 @B3@
Vb2 band2 0 @B2@
Vb1 band1 0 @B1@
Vb0 band0 0 @B0@
Vct vctrl 0 PWL(@VCT_PWL@)
Xring vctrl band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vdd vss ring
Xd2s p3 n3 out vdd vss d2s
Ctree out vss {20f*cspread}
Cpre  out vss {1f*cspread}
* start-up kick into p0 (6 fC): the ring leaves its balanced operating point
Ik vss p0 PULSE(0 200u 0 5p 5p 30p 1)
.options method=trap
.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @TAG@.txt v(out)
echo "@@ done 1"
quit
.endc
