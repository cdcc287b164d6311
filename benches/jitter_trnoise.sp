* jitter bench, transient-noise check (run by hand: jitter.py --trnoise): the free ring (four
* ring_stage, eight banks, d2s, 21 fF) at the lock point, band @BAND@, vctrl @VCTRL@ V, with a
* white current-noise source on each ring node: trrandom type 2 (Gaussian; type 1 is uniform), a new sample every @TS@ s,
* sigma = sqrt(@AMP@ S_node / (2 TS)) from the .noise results (S_node, the node's cycle-mean
* thermal short-circuit noise current, times @AMP@ so that the jitter stands well above the
* integration's own), fixed seed @SEED@.  Trap at @STEPS@ steps a cycle, @NCYC@ cycles after
* the start; the bench reads the eight node voltages in @TAG@.txt.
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
Ik vss p0 PULSE(0 200u 0 5p 5p 30p 1)
In_p0 vss p0 trrandom(2 @TS@ 0 @SIG_P0@ 0)
In_p1 vss p1 trrandom(2 @TS@ 0 @SIG_P1@ 0)
In_p2 vss p2 trrandom(2 @TS@ 0 @SIG_P2@ 0)
In_p3 vss p3 trrandom(2 @TS@ 0 @SIG_P3@ 0)
In_n0 vss n0 trrandom(2 @TS@ 0 @SIG_N0@ 0)
In_n1 vss n1 trrandom(2 @TS@ 0 @SIG_N1@ 0)
In_n2 vss n2 trrandom(2 @TS@ 0 @SIG_N2@ 0)
In_n3 vss n3 trrandom(2 @TS@ 0 @SIG_N3@ 0)
.options method=trap seed=@SEED@
.control
set num_threads=1
set rndseed=@SEED@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @TAG@.txt v(p0) v(p1) v(p2) v(p3) v(n0) v(n1) v(n2) v(n3)
echo "@@ done 1"
quit
.endc
