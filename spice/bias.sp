* bias: beta-multiplier current reference with start-up and enable; three 5 uA PMOS outputs.
*
* Core: N1 (4 fins, diode) and N2 (32 fins, 8 x N1) with Rb in N2's source; P1/P2 force equal
* branch currents.  Near weak inversion I = n UT ln(8) / Rb, about 69 mV / 13.8 kOhm = 5 uA at tt.
* Outputs P3..P5 copy P2 1:1 into the diode-connected NMOS of cp_main (ib0), cp_amp (ib1) and
* preset (ib2).
* Start-up: Nsu, diode-connected from vbp to vbn.  In the zero-current state vbp sits near vdd and
* vbn near vss, so Nsu conducts and lifts vbn; running, vbp - vbn is about 0 V and Nsu is off
* (pA).  Nse opens that path when en = 0.
* Enable: en = 0 pulls vbp to vdd (Pen) and vbn to vss (Nen): all branches off.
* Device count: 13.  Power at tt: 5 branches x 5 uA x 0.7 V = 18 uW.
.subckt bias en ib0 ib1 ib2 vdd vss
NP1   vbn vbp vdd vdd pmos_rvt l=42n nfin=2     $ branch-1 mirror, 5 uA
NP2   vbp vbp vdd vdd pmos_rvt l=42n nfin=2     $ branch-2 diode, 5 uA
N1   vbn vbn vss vss nmos_rvt l=42n nfin=4     $ unit NMOS, diode (near weak inversion at 5 uA)
N2   vbp vbn sb  vss nmos_rvt l=42n nfin=32    $ 8 x N1: ln(8) sets dVgs = I Rb
Rb   sb  vss {13.8k*rspread}                   $ sets I = dVgs / Rb (5.0 uA at tt)
NP3   ib0 vbp vdd vdd pmos_rvt l=42n nfin=2     $ output to cp_main, 5 uA
NP4   ib1 vbp vdd vdd pmos_rvt l=42n nfin=2     $ output to cp_amp, 5 uA
NP5   ib2 vbp vdd vdd pmos_rvt l=42n nfin=2     $ output to preset, 5 uA
Nsu  vbp vbp su  vss nmos_rvt l=42n nfin=1     $ start-up diode: on only while vbp - vbn is large
Nse  su  en  vbn vss nmos_rvt l=42n nfin=1     $ start-up path open when en = 0
NPen  vbp en  vdd vdd pmos_rvt l=21n nfin=2     $ en = 0: PMOS gates to vdd
Nen  vbn enb vss vss nmos_rvt l=21n nfin=2     $ en = 0: NMOS gates to vss
NPinv enb en  vdd vdd pmos_rvt l=21n nfin=1     $ enb = not en
Ninv enb en  vss vss nmos_rvt l=21n nfin=1     $ enb = not en
* Bleeds (1 GOhm, 0.7 nA while off): with en = 0 they keep vbn and vbp a few uV off the rails; the
* kit's model stops the time step when a device's drain and source both sit exactly at its bulk.
Rbl1 vbn vdd {1g*rspread}                      $ bleed
Rbl2 vbp vss {1g*rspread}                      $ bleed
Cw_vbp vbp vss {0.15f*cspread}
Cw_vbn vbn vss {0.15f*cspread}
Cw_sb  sb  vss {0.15f*cspread}
Cw_su  su  vss {0.15f*cspread}
Cw_enb enb vss {0.15f*cspread}
.ends bias
