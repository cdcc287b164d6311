* d2s: differential ring pair to one rail-to-rail clock.
* Two input inverters (inp -> a, inn -> b) joined by a weak cross-coupled
* latch, so a and b switch together at the crossing of inp and inn; since the
* ring's pair is half-period antisymmetric, that crossing sits at 50 % duty
* whatever the ring's rise/fall asymmetry.  b drives the output inverter; a
* drives an identical dummy so that both halves see the same load.
* The ring feeds it from p3/n3.
.subckt d2s inp inn out vdd vss
Npa a inp vdd vdd pmos_rvt l=21n nfin=3  $ input inverter, small load on the ring node; P:N 3:2 centres the duty (tt 50.7 %, ss 49.0 %)
Nna a inp vss vss nmos_rvt l=21n nfin=2  $ input inverter
Npb b inn vdd vdd pmos_rvt l=21n nfin=3  $ matched to Npa
Nnb b inn vss vss nmos_rvt l=21n nfin=2  $ matched to Nna
Nlpa a b vdd vdd pmos_rvt l=21n nfin=1   $ latch: aligns a and b at the crossing
Nlna a b vss vss nmos_rvt l=21n nfin=1   $ latch
Nlpb b a vdd vdd pmos_rvt l=21n nfin=1   $ matched to Nlpa
Nlnb b a vss vss nmos_rvt l=21n nfin=1   $ matched to Nlna
Npo out b vdd vdd pmos_rvt l=21n nfin=16 $ output: 21 fF at a fan-out near the input stage's, so the two stages' rise/fall skews cancel
Nno out b vss vss nmos_rvt l=21n nfin=18 $ output pull-down, a little stronger than Npo for 50 % at tt
Npd dm  a vdd vdd pmos_rvt l=21n nfin=16 $ dummy of Npo: equal load on a and b
Nnd dm  a vss vss nmos_rvt l=21n nfin=18 $ dummy of Nno
Cw_a  a  vss {0.15f*cspread}
Cw_b  b  vss {0.15f*cspread}
Cw_dm dm vss {0.15f*cspread}
Cdm dm vss {21f*cspread}   $ dummy load equal to out's 20 fF + 1 fF: a and b see the same load
.ends d2s
