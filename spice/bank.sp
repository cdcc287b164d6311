* bank: 15 switched capacitors on one ring node, thermometer-decoded from
* band<3:0> by the switch network itself (no separate decoder).
* Capacitor Ci hangs from `node` to xi; xi is tied to vdd (AC ground) when
* band < i, so a higher code switches fewer capacitors on and the ring runs
* faster.  The PMOS switches (gate = band bit, on at 0) form a series/parallel
* network whose node xi reaches vdd exactly when band < i:
*   x8 = /b3                      x4 = x8./b2          x12 = /b3 + /b2
*   lower half (i < 8) hangs from x8, upper half (i > 8) from vdd with a
*   /b3 device in parallel at each node; the same split repeats on b2, b1, b0.
* An off xi is held near vss by a 1 Mohm bleeder (an open circuit at the ring's
* frequency): the on switches inside an off cluster (gate at 0) then stay cut
* off, so a carry adds no channel capacitance to the ring node.  Left floating,
* such a cluster sits near vdd through the off switch's leakage and its on
* switches load the ring with about 4 fF (steps not monotonic at the carries).
* Ci are graded from the measured load of each band (bank alone at the band's
* frequency, tt) for equal frequency ratios of about 8.6 % (DR-2).
.subckt bank node band3 band2 band1 band0 vdd vss
* --- capacitors (graded from the measured band loads; C4, C8, C12 also cover the
*     small residual a carry still adds)
C1  node x1  {6.68f*cspread}
C2  node x2  {5.42f*cspread}
C3  node x3  {4.97f*cspread}
C4  node x4  {4.41f*cspread}
C5  node x5  {4.36f*cspread}
C6  node x6  {3.73f*cspread}
C7  node x7  {3.45f*cspread}
C8  node x8  {3.42f*cspread}
C9  node x9  {3.29f*cspread}
C10 node x10 {2.86f*cspread}
C11 node x11 {2.59f*cspread}
C12 node x12 {2.54f*cspread}
C13 node x13 {2.29f*cspread}
C14 node x14 {2.04f*cspread}
C15 node x15 {1.82f*cspread}
* --- lower half: x1..x8, all behind /b3
Np8   x8  band3 vdd vdd pmos_rvt l=21n nfin=43   $ x8=/b3; carries C1..C8
Np4   x4  band2 x8  vdd pmos_rvt l=21n nfin=24   $ x4=/b3./b2; carries C1..C4
Np2   x2  band1 x4  vdd pmos_rvt l=21n nfin=13   $ x2=x4./b1; carries C1, C2
Np1   x1  band0 x2  vdd pmos_rvt l=21n nfin=7   $ x1=x2./b0; largest C, deepest path
Np3a  x3  band1 x4  vdd pmos_rvt l=21n nfin=7   $ x3=x4.(/b1+/b0)
Np3b  x3  band0 x4  vdd pmos_rvt l=21n nfin=7   $ second branch of x3
Np6   x6  band1 x8  vdd pmos_rvt l=21n nfin=12   $ x6=x8.(/b2+/b1); carries C5, C6
Np5   x5  band0 x6  vdd pmos_rvt l=21n nfin=7   $ x5=x8.(/b2+/b1./b0)
Np7a  x7  band1 x8  vdd pmos_rvt l=21n nfin=7    $ x7=x8.(/b2+/b1+/b0), small C
Np7b  x7  band0 x8  vdd pmos_rvt l=21n nfin=7    $ second branch of x7
Np5c  x5  band2 x8  vdd pmos_rvt l=21n nfin=6   $ /b2 branch of x5
Np6c  x6  band2 x8  vdd pmos_rvt l=21n nfin=6   $ /b2 branch of x6
Np7c  x7  band2 x8  vdd pmos_rvt l=21n nfin=7    $ /b2 branch of x7
* --- upper half: x9..x15 = /b3 + (band mod 8 < i-8)
Np12  x12 band2 vdd vdd pmos_rvt l=21n nfin=27    $ x12 /b2 branch; carries C9..C12 at b3=1
Np10  x10 band1 x12 vdd pmos_rvt l=21n nfin=14    $ x10=/b3+/b2./b1
Np9   x9  band0 x10 vdd pmos_rvt l=21n nfin=8    $ x9=/b3+/b2./b1./b0
Np11a x11 band1 x12 vdd pmos_rvt l=21n nfin=8    $ x11=/b3+/b2.(/b1+/b0)
Np11b x11 band0 x12 vdd pmos_rvt l=21n nfin=8    $ second branch of x11
Np14  x14 band1 vdd vdd pmos_rvt l=21n nfin=16    $ x14=/b3+/b2+/b1
Np13  x13 band0 x14 vdd pmos_rvt l=21n nfin=8    $ x13=/b3+/b2+/b1./b0
Np15a x15 band1 vdd vdd pmos_rvt l=21n nfin=8    $ x15=/b3+/b2+/b1+/b0, smallest C
Np15b x15 band0 vdd vdd pmos_rvt l=21n nfin=8    $ /b0 branch of x15
Np13c x13 band2 vdd vdd pmos_rvt l=21n nfin=8    $ /b2 branch of x13
Np14c x14 band2 vdd vdd pmos_rvt l=21n nfin=8    $ /b2 branch of x14
Np15c x15 band2 vdd vdd pmos_rvt l=21n nfin=8    $ /b2 branch of x15
Np9d  x9  band3 vdd vdd pmos_rvt l=21n nfin=6    $ /b3 branch of x9
Np10d x10 band3 vdd vdd pmos_rvt l=21n nfin=6    $ /b3 branch of x10
Np11d x11 band3 vdd vdd pmos_rvt l=21n nfin=6    $ /b3 branch of x11
Np12d x12 band3 vdd vdd pmos_rvt l=21n nfin=6    $ /b3 branch of x12
Np13d x13 band3 vdd vdd pmos_rvt l=21n nfin=6    $ /b3 branch of x13
Np14d x14 band3 vdd vdd pmos_rvt l=21n nfin=6    $ /b3 branch of x14
Np15d x15 band3 vdd vdd pmos_rvt l=21n nfin=6    $ /b3 branch of x15
* --- bleed resistors: hold every off bottom plate near vss, so that the on switches
* inside an off cluster stay cut off (see the note on the carries)
Rbl1  x1  vss {1meg*rspread}  $ 1 Mohm: omega*R*C > 30 at 1 GHz, 0.7 uA when on
Rbl2  x2  vss {1meg*rspread}
Rbl3  x3  vss {1meg*rspread}
Rbl4  x4  vss {1meg*rspread}
Rbl5  x5  vss {1meg*rspread}
Rbl6  x6  vss {1meg*rspread}
Rbl7  x7  vss {1meg*rspread}
Rbl8  x8  vss {1meg*rspread}
Rbl9  x9  vss {1meg*rspread}
Rbl10 x10 vss {1meg*rspread}
Rbl11 x11 vss {1meg*rspread}
Rbl12 x12 vss {1meg*rspread}
Rbl13 x13 vss {1meg*rspread}
Rbl14 x14 vss {1meg*rspread}
Rbl15 x15 vss {1meg*rspread}
* --- wire load on every local net: 0.15 fF times wire_x (2 from the wire-load study on)
Cw_x1  x1  vss {0.15f*wire_x*cspread}
Cw_x2  x2  vss {0.15f*wire_x*cspread}
Cw_x3  x3  vss {0.15f*wire_x*cspread}
Cw_x4  x4  vss {0.15f*wire_x*cspread}
Cw_x5  x5  vss {0.15f*wire_x*cspread}
Cw_x6  x6  vss {0.15f*wire_x*cspread}
Cw_x7  x7  vss {0.15f*wire_x*cspread}
Cw_x8  x8  vss {0.15f*wire_x*cspread}
Cw_x9  x9  vss {0.15f*wire_x*cspread}
Cw_x10 x10 vss {0.15f*wire_x*cspread}
Cw_x11 x11 vss {0.15f*wire_x*cspread}
Cw_x12 x12 vss {0.15f*wire_x*cspread}
Cw_x13 x13 vss {0.15f*wire_x*cspread}
Cw_x14 x14 vss {0.15f*wire_x*cspread}
Cw_x15 x15 vss {0.15f*wire_x*cspread}
.ends bank
