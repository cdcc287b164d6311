* jitter bench, ring noise deck: the ring (four ring_stage, eight banks), band @BAND@, vctrl
* @VCTRL@ V, frozen at @NPTS@ bias points of one cycle: each ring node is held by an ideal source
* at its voltage at that point of the impulse-sensitivity run's free cycle (the tails and the
* banks' plates find their own operating point).  The noise current into each held node (its
* short-circuit noise current: the charge that node's ISF weighs) is read through a unit
* transresistance (H, noiseless) as v(o_NODE); .noise per node and bias point with every
* device's contribution (thermal and flicker apart) written to nz_<point>_<node>.raw.
* The d2s buffer is left out: it hangs on p3/n3 by its gates only, so it draws no current from
* the held nodes and injects none of its noise into them (with it in, at tt its devices made
* 3e-8 of the ring's white term), and at ff its latch node made the operating point's gmin
* stepping report a singular matrix.  .options sparse: KLU breaks .noise on this kit.
Vddr vdd 0 {vdd}
Vss vss 0 0
Vb3 band3 0 @B3@
Vb2 band2 0 @B2@
Vb1 band1 0 @B1@
Vb0 band0 0 @B0@
Vct vctrl 0 @VCTRL@
Xring vctrl band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vdd vss ring
Vh_p0 p0 0 0.35
Vh_p1 p1 0 0.35
Vh_p2 p2 0 0.35
Vh_p3 p3 0 0.35
Vh_n0 n0 0 0.35
Vh_n1 n1 0 0.35
Vh_n2 n2 0 0.35
Vh_n3 n3 0 0.35
Ho_p0 o_p0 0 Vh_p0 1
Ho_p1 o_p1 0 Vh_p1 1
Ho_p2 o_p2 0 Vh_p2 1
Ho_p3 o_p3 0 Vh_p3 1
Ho_n0 o_n0 0 Vh_n0 1
Ho_n1 o_n1 0 Vh_n1 1
Ho_n2 o_n2 0 Vh_n2 1
Ho_n3 o_n3 0 Vh_n3 1
* the analysis' input (no part of the circuit)
Vin in 0 dc 0 ac 1
Rin in 0 1k
.options sparse
.control
set num_threads=1
set filetype=ascii
@POINTS@
echo "@@ done 1"
quit
.endc
