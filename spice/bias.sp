* bias: beta-multiplier current reference with start-up and enable; three 5 uA PMOS outputs.
*
* Mismatch (design review RV-27): every transistor instance takes its own threshold draw (sigma
* 10 mV), so each matched device is drawn as unit instances and averages their draws.
* Core: N1 (16 units of 4 fins, diode) and N2 (16 units of 256 fins) with Rb in N2's source; the
* PMOS mirror P1/P2 forces equal branch currents.  N2's current density is 1/64 of N1's, and both
* stay in weak inversion (N1 78 nA a fin, N2 1.2 nA a fin at 5 uA), so
* dVgs = n UT ln(64) = I Rb: about 107 / 142 / 84 mV at tt / ss / ff, and I follows 1/Rb
* (x1.252 for Rb x0.8 at tt, dc op of this core with Rb at 21.4 kOhm).  An offset d between N1
* and N2 moves the current by d / dVgs; each averages 16 draws (pair sigma 3.5 mV, about 4 % at
* ff, the cold corner).  N1 at 4 fins a unit (N2 256): with twice the fins the currents are the
* same within 0.6 %; the halving was tried against a time-step stop at vbn at ff and only moved
* it (note on the bias under mismatch).
* PMOS mirror: rvt units in weak inversion, each group of units with one source resistor
* (26 kOhm; 0.13 V at tt, 0.17 V at ss): gm/I falls from 1/(n UT) to 1/(n UT + I Rp), so a
* group's offset (its units' mean) moves its current several times less than in a bare mirror.
* Outputs P3..P5 copy P2 1:1 (32 fins each, the same density and the same source resistor) into
* the diode-connected NMOS of cp_main (ib0), cp_amp (ib1) and preset (ib2).
* Headroom at ss (0.665 V, 125 C): Rp drop 0.17 V + P2's Vsg 0.23 V + N2's Vds 0.12 V + dVgs
* 0.14 V (dc op).
* Start-up: Nsu (rvt, 4 fins), diode-connected from vbp to vbn through Nse.
* In the zero-current state vbp sits near vdd and vbn near vss, so Nsu conducts and lifts vbn;
* running, vbp - vbn is 0.02 to 0.03 V (dc op) and Nsu, with that small a Vgs, carries little.
* Nse opens that path when en = 0.
* Enable: en = 0 pulls vbp to vdd (Pen) and vbn to vss (Nen): all branches off.
* Device count: 82 instances (16 + 16 + 4 + 16 + 3 x 8 + 6); benches that run without draws
* merge the identical units of a group into one device with m (the runner's merge_parallel).
* Power at tt: 5 branches x 5 uA x 0.7 V = 18 uW.  Bench: benches/bias_mc.py (30 seeds, start-up).
.subckt bias en ib0 ib1 ib2 vdd vss
N1a   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit 1 of 16, diode: 4 fins keep 78 nA a fin, weak inversion
N1b   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1c   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1d   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1e   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1f   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1g   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1h   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1i   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1j   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1k   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1l   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1m   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1n   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1o   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N1p   vbn  vbn  vss  vss  nmos_rvt l=42n nfin=4    $ N1 unit
N2a   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit 1 of 16: 256 fins = 64 x N1's, ln(64) sets dVgs
N2b   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2c   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2d   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2e   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2f   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2g   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2h   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2i   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2j   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2k   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2l   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2m   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2n   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2o   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
N2p   vbp  vbn  sb   vss  nmos_rvt l=42n nfin=256  $ N2 unit
Rb    sb   vss  {21.5k*rspread}                $ sets I = dVgs / Rb: 5.0 uA at tt (nominal)
NP1a  vbn  vbp  s1   vdd  pmos_rvt l=42n nfin=8    $ P1 unit 1 of 4 (32 fins = P2's): its offset enters dVgs only as n UT x its current error
NP1b  vbn  vbp  s1   vdd  pmos_rvt l=42n nfin=8    $ P1 unit
NP1c  vbn  vbp  s1   vdd  pmos_rvt l=42n nfin=8    $ P1 unit
NP1d  vbn  vbp  s1   vdd  pmos_rvt l=42n nfin=8    $ P1 unit
Rp1   vdd  s1   {26k*rspread}                  $ P1's degeneration, = Rp2 (same fins, same current)
NP2a  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit 1 of 16, diode: the reference of all three outputs, 16 draws
NP2b  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2c  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2d  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2e  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2f  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2g  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2h  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2i  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2j  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2k  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2l  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2m  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2n  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2o  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
NP2p  vbp  vbp  s2   vdd  pmos_rvt l=42n nfin=2    $ P2 unit
Rp2   vdd  s2   {26k*rspread}                  $ degeneration: gm/I to 1/(n UT + I Rp); 0.13 V at tt
NP3a  ib0  vbp  s3   vdd  pmos_rvt l=42n nfin=4    $ ib0 unit 1 of 8 (32 fins = P2's): 8 draws
NP3b  ib0  vbp  s3   vdd  pmos_rvt l=42n nfin=4    $ ib0 unit
NP3c  ib0  vbp  s3   vdd  pmos_rvt l=42n nfin=4    $ ib0 unit
NP3d  ib0  vbp  s3   vdd  pmos_rvt l=42n nfin=4    $ ib0 unit
NP3e  ib0  vbp  s3   vdd  pmos_rvt l=42n nfin=4    $ ib0 unit
NP3f  ib0  vbp  s3   vdd  pmos_rvt l=42n nfin=4    $ ib0 unit
NP3g  ib0  vbp  s3   vdd  pmos_rvt l=42n nfin=4    $ ib0 unit
NP3h  ib0  vbp  s3   vdd  pmos_rvt l=42n nfin=4    $ ib0 unit
Rp3   vdd  s3   {26k*rspread}                  $ ib0's degeneration, = Rp2
NP4a  ib1  vbp  s4   vdd  pmos_rvt l=42n nfin=4    $ ib1 unit 1 of 8 (32 fins = P2's): 8 draws
NP4b  ib1  vbp  s4   vdd  pmos_rvt l=42n nfin=4    $ ib1 unit
NP4c  ib1  vbp  s4   vdd  pmos_rvt l=42n nfin=4    $ ib1 unit
NP4d  ib1  vbp  s4   vdd  pmos_rvt l=42n nfin=4    $ ib1 unit
NP4e  ib1  vbp  s4   vdd  pmos_rvt l=42n nfin=4    $ ib1 unit
NP4f  ib1  vbp  s4   vdd  pmos_rvt l=42n nfin=4    $ ib1 unit
NP4g  ib1  vbp  s4   vdd  pmos_rvt l=42n nfin=4    $ ib1 unit
NP4h  ib1  vbp  s4   vdd  pmos_rvt l=42n nfin=4    $ ib1 unit
Rp4   vdd  s4   {26k*rspread}                  $ ib1's degeneration, = Rp2
NP5a  ib2  vbp  s5   vdd  pmos_rvt l=42n nfin=4    $ ib2 unit 1 of 8 (32 fins = P2's): 8 draws
NP5b  ib2  vbp  s5   vdd  pmos_rvt l=42n nfin=4    $ ib2 unit
NP5c  ib2  vbp  s5   vdd  pmos_rvt l=42n nfin=4    $ ib2 unit
NP5d  ib2  vbp  s5   vdd  pmos_rvt l=42n nfin=4    $ ib2 unit
NP5e  ib2  vbp  s5   vdd  pmos_rvt l=42n nfin=4    $ ib2 unit
NP5f  ib2  vbp  s5   vdd  pmos_rvt l=42n nfin=4    $ ib2 unit
NP5g  ib2  vbp  s5   vdd  pmos_rvt l=42n nfin=4    $ ib2 unit
NP5h  ib2  vbp  s5   vdd  pmos_rvt l=42n nfin=4    $ ib2 unit
Rp5   vdd  s5   {26k*rspread}                  $ ib2's degeneration, = Rp2
Nsu   vbp  vbp  su   vss  nmos_rvt l=42n nfin=4    $ start-up diode: nearly off at vbp - vbn <= 0.03 V while running; 4 fins lift vbn (4160 fins of N1 and N2 gate) from en
Nse   su   en   vbn  vss  nmos_rvt l=42n nfin=2    $ start-up path open when en = 0; 2 fins: not the limit on the start-up current
NPen  vbp  en   vdd  vdd  pmos_rvt l=21n nfin=2    $ en = 0: PMOS gates to vdd
Nen   vbn  enb  vss  vss  nmos_rvt l=21n nfin=2    $ en = 0: NMOS gates to vss
NPinv enb  en   vdd  vdd  pmos_rvt l=21n nfin=1    $ enb = not en
Ninv  enb  en   vss  vss  nmos_rvt l=21n nfin=1    $ enb = not en
* Bleeds (1 GOhm, 0.7 nA while off): with en = 0 they keep vbn and vbp a few uV off the rails; the
* kit's model stops the time step when a device's drain and source both sit exactly at its bulk.
Rbl1  vbn  vdd  {1g*rspread}                   $ bleed
Rbl2  vbp  vss  {1g*rspread}                   $ bleed
Cw_vbp vbp vss {0.15f*cspread}
Cw_vbn vbn vss {0.15f*cspread}
* Decoupling of the two bias lines: the degenerated P2 makes vbp a node of about 30 kOhm, and the
* outputs' drains kick it through their gate-drain capacitance at every edge of the blocks they
* feed; 50 fF holds vbp to vdd and vbn to vss against those kicks (1.5 ns with 30 kOhm).
* They do not remove the model bench's "Timestep too small" at vbn in its skewed preset decks at
* ff: those decks still stop with the trapezoidal rule and pass when repeated with Gear's.
Cdp   vbp  vdd  {50f*cspread}                  $ vbp's decoupling, to the mirror's source rail
Cdn   vbn  vss  {50f*cspread}                  $ vbn's decoupling, to the core's source rail
Cw_sb  sb  vss {0.15f*cspread}
Cw_su  su  vss {0.15f*cspread}
Cw_enb enb vss {0.15f*cspread}
Cw_s1  s1  vss {0.15f*cspread}
Cw_s2  s2  vss {0.15f*cspread}
Cw_s3  s3  vss {0.15f*cspread}
Cw_s4  s4  vss {0.15f*cspread}
Cw_s5  s5  vss {0.15f*cspread}
.ends bias
