* cp_amp: unity-gain buffer that holds cp_main's dump node at vctrl (inp = vctrl, out = dump).
*
* Two stages.  Stage 1 is a complementary input: an NMOS pair (Mn1/Mn2, PMOS mirror Pl1/Pl2) and a
* PMOS pair (Mp1/Mp2, NMOS mirror Nl1/Nl2) whose outputs share the node g, so their currents add
* and either pair alone keeps the loop closed at the ends of 0.20 to 0.50 V (ss, 0.665 V).
* Stage 2: PMOS common source Po (gate g) against the NMOS sink No (70 uA, above the largest Icp,
* 64 uA, that dump must absorb while dn is on).  Miller compensation Cm with Rz.
* Feedback: out drives the diode-side inputs Mn1 and Mp1; inp drives Mn2 and Mp2 on g's side,
* so g falls as inp rises and Po (inverting) lifts out.
* Bias: ib (5 uA) into Nib; Nbp copies it into the PMOS diode Pbp for the PMOS tail.
*
* Offset (10 mV sigma per instance): one pair alone, sigma = 10 mV x sqrt(2 + 2 (gm_load/gm_in)^2);
* both pairs active, about 1/sqrt(2) of that.  See the datasheet for the figures.
* Device count: 15.  Quiescent current about 5 + 5 + 5 + 5 + 70 = 90 uA (63 uW at tt, by that sum).
.subckt cp_amp inp out ib vdd vss
Nib  ib  ib  vss vss nmos_rvt l=42n nfin=4     $ 5 uA bias diode
Ntn  tn  ib  vss vss nmos_rvt l=42n nfin=4     $ NMOS-pair tail 5 uA
NMn1  a1  out tn  vss nmos_slvt l=21n nfin=2    $ NMOS pair, feedback input (slvt: conducts down to 0.20 V)
NMn2  g   inp tn  vss nmos_slvt l=21n nfin=2    $ NMOS pair, signal input (g falls as inp rises)
NPl1  a1  a1  vdd vdd pmos_rvt l=42n nfin=2     $ PMOS mirror diode (long: low gm against the pair)
NPl2  g   a1  vdd vdd pmos_rvt l=42n nfin=2     $ PMOS mirror output into g
Nbp  bp  ib  vss vss nmos_rvt l=42n nfin=4     $ 5 uA into the PMOS bias diode
NPbp  bp  bp  vdd vdd pmos_rvt l=42n nfin=4     $ PMOS bias diode
NPtp  tp  bp  vdd vdd pmos_rvt l=42n nfin=4     $ PMOS-pair tail 5 uA
NMp1  b1  out tp  vdd pmos_slvt l=21n nfin=2    $ PMOS pair, feedback input (slvt: conducts up to 0.50 V at 0.665 V)
NMp2  g   inp tp  vdd pmos_slvt l=21n nfin=2    $ PMOS pair, signal input (g falls as inp rises)
Nl1  b1  b1  vss vss nmos_rvt l=42n nfin=2     $ NMOS mirror diode
Nl2  g   b1  vss vss nmos_rvt l=42n nfin=2     $ NMOS mirror output into g
NPo   out g   vdd vdd pmos_rvt l=42n nfin=80    $ output common source: 80 fins, sized for 100 uA at the density of Pl2 (2.5 uA on 2 fins); carries No's 70 uA
No   out ib  vss vss nmos_rvt l=42n nfin=56    $ output sink 70 uA (14x Nib)
Rz   g   gz  {2k*rspread}                      $ Miller zero nulling
Cm   gz  out {200f*cspread}                    $ Miller compensation
Cw_tn tn vss {0.15f*cspread}
Cw_a1 a1 vss {0.15f*cspread}
Cw_g  g  vss {0.15f*cspread}
Cw_bp bp vss {0.15f*cspread}
Cw_tp tp vss {0.15f*cspread}
Cw_b1 b1 vss {0.15f*cspread}
Cw_gz gz vss {0.15f*cspread}
.ends cp_amp
