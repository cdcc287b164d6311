* cp_main: current-steering main charge pump with an 8-bit current DAC and an up/down replica servo.
*
* Current path (architecture section 2, design review DR-1 and DR-8):
*   ib (5 uA from bias) -> Nd diode (20 fins)  => vbn0; one fin carries Iu = 0.25 uA.
*   DAC: bit k = Nb<k> (2^k fins on vbn0) in series with Ns<k> (gate trim<k>); the bits sum
*        code x Iu into the PMOS diode Pd (through Pdc, a copy of the up switch), whose gate is vbpc.
*   Up source Pu1..Pu5 and replica Pr1..Pr5 mirror Pd 1:1 (5 fins each side, one fin per instance).
*   Servo: the replica branch Pr -> Srp -> x -> Srn -> Nr1..Nr5 is held at x = vctrl by the
*        two-stage amplifier Nt/Na/Nb/Pl/Pcs/Ncl, which drives vbnc (the down gate).  With x = vctrl the replica
*        has the drain voltages of the working pump, so Ndn (gate vbnc) sinks exactly what Pu
*        sources at every vctrl: no up-source compression error near the top of the window.
*   Steering: the up current goes to vctrl (up = 1, Su) or to dump (up = 0, Sub); the down current
*        comes from vctrl (dn = 1, Sd) or from dump (dn = 0, Sdb).  dump is held at vctrl by
*        cp_amp, so the sources never leave saturation between pulses.
*   vbpc, vbnc: gate biases of the trimmed Icp, exported for cp_aux.
*
* Matching (DR-8): each device of the four roles that set up/down match (Pu, Pr, Nr, Ndn) is five
* separate instances with its own 10 mV threshold draw.  Up/down ratio error = dPu - dPr + dNr - dNdn,
* sigma = 2 x (gm/I) x 10 mV / sqrt(5); see the datasheet for the gm/I at each corner.
*
* Device count: 1 + 16 + 2 + 20 + 2 + 4 + 6 = 51 (one over the budget of 50: see the datasheet).
.subckt cp_main up upb dn dnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ib vctrl dump vbpc vbnc vdd vss
* --- reference and DAC (rvt, l=42n: low leakage, better output resistance than l=21n)
Nd   ib  ib   vss vss nmos_rvt l=42n nfin=20   $ 5 uA diode: 20 fins so one fin is Iu = 0.25 uA
Nb7  d7  ib   vss vss nmos_rvt l=42n nfin=128  $ bit 7: 128 Iu = 32 uA
Nb6  d6  ib   vss vss nmos_rvt l=42n nfin=64   $ bit 6: 16 uA
Nb5  d5  ib   vss vss nmos_rvt l=42n nfin=32   $ bit 5: 8 uA
Nb4  d4  ib   vss vss nmos_rvt l=42n nfin=16   $ bit 4: 4 uA
Nb3  d3  ib   vss vss nmos_rvt l=42n nfin=8    $ bit 3: 2 uA
Nb2  d2  ib   vss vss nmos_rvt l=42n nfin=4    $ bit 2: 1 uA
Nb1  d1  ib   vss vss nmos_rvt l=42n nfin=2    $ bit 1: 0.5 uA
Nb0  d0  ib   vss vss nmos_rvt l=42n nfin=1    $ bit 0: Iu = 0.25 uA
Ns7  vbpc trim7 d7 vss nmos_rvt l=21n nfin=128 $ bit switch, same fins as its bit: equal drop for every bit
Ns6  vbpc trim6 d6 vss nmos_rvt l=21n nfin=64  $ bit switch
Ns5  vbpc trim5 d5 vss nmos_rvt l=21n nfin=32  $ bit switch
Ns4  vbpc trim4 d4 vss nmos_rvt l=21n nfin=16  $ bit switch
Ns3  vbpc trim3 d3 vss nmos_rvt l=21n nfin=8   $ bit switch
Ns2  vbpc trim2 d2 vss nmos_rvt l=21n nfin=4   $ bit switch
Ns1  vbpc trim1 d1 vss nmos_rvt l=21n nfin=2   $ bit switch
Ns0  vbpc trim0 d0 vss nmos_rvt l=21n nfin=1   $ bit switch
NPd   pdd vbpc vdd vdd pmos_slvt l=21n nfin=5   $ DAC diode: 5 fins, the density of Pu and Pr (1:1 mirror)
NPdc  vbpc vss pdd vdd pmos_slvt l=21n nfin=8   $ copy of Su in the diode: Pd sees Pu's drain voltage at vctrl = vbpc (about mid window)
* --- up source: five instances, one fin each (slvt: most overdrive in the 0.2 V of headroom at ss)
NPu1  pu vbpc vdd vdd pmos_slvt l=21n nfin=1    $ up source instance 1 of 5 (own mismatch draw)
NPu2  pu vbpc vdd vdd pmos_slvt l=21n nfin=1    $ up source instance 2 of 5
NPu3  pu vbpc vdd vdd pmos_slvt l=21n nfin=1    $ up source instance 3 of 5
NPu4  pu vbpc vdd vdd pmos_slvt l=21n nfin=1    $ up source instance 4 of 5
NPu5  pu vbpc vdd vdd pmos_slvt l=21n nfin=1    $ up source instance 5 of 5
* --- down sink: five instances on vbnc
Nn1  pd vbnc vss vss nmos_slvt l=21n nfin=1    $ down sink instance 1 of 5 (own mismatch draw)
Nn2  pd vbnc vss vss nmos_slvt l=21n nfin=1    $ down sink instance 2 of 5
Nn3  pd vbnc vss vss nmos_slvt l=21n nfin=1    $ down sink instance 3 of 5
Nn4  pd vbnc vss vss nmos_slvt l=21n nfin=1    $ down sink instance 4 of 5
Nn5  pd vbnc vss vss nmos_slvt l=21n nfin=1    $ down sink instance 5 of 5
* --- steering switches (slvt, 8 fins: small drop, so the up source keeps its 0.2 V of headroom at ss)
NSu   vctrl upb pu vdd pmos_slvt l=21n nfin=8   $ up = 1: up current to vctrl
NSub  dump  up  pu vdd pmos_slvt l=21n nfin=8   $ up = 0: up current to dump
NSd   vctrl dn  pd vss nmos_slvt l=21n nfin=8   $ dn = 1: down current from vctrl
NSdb  dump  dnb pd vss nmos_slvt l=21n nfin=8   $ dn = 0: down current from dump
* --- replica branch: same devices and same switch drop as the working pump, its output x at vctrl
NPr1  prs vbpc vdd vdd pmos_slvt l=21n nfin=1   $ replica of Pu, instance 1 of 5
NPr2  prs vbpc vdd vdd pmos_slvt l=21n nfin=1   $ replica of Pu, instance 2 of 5
NPr3  prs vbpc vdd vdd pmos_slvt l=21n nfin=1   $ replica of Pu, instance 3 of 5
NPr4  prs vbpc vdd vdd pmos_slvt l=21n nfin=1   $ replica of Pu, instance 4 of 5
NPr5  prs vbpc vdd vdd pmos_slvt l=21n nfin=1   $ replica of Pu, instance 5 of 5
NSrp  x   vss prs vdd pmos_slvt l=21n nfin=8    $ replica of Su, always on (gate at vss)
NSrn  x   vdd nrs vss nmos_slvt l=21n nfin=8    $ replica of Sd, always on (gate at vdd)
Nr1  nrs vbnc vss vss nmos_slvt l=21n nfin=1   $ replica of Nn, instance 1 of 5
Nr2  nrs vbnc vss vss nmos_slvt l=21n nfin=1   $ replica of Nn, instance 2 of 5
Nr3  nrs vbnc vss vss nmos_slvt l=21n nfin=1   $ replica of Nn, instance 3 of 5
Nr4  nrs vbnc vss vss nmos_slvt l=21n nfin=1   $ replica of Nn, instance 4 of 5
Nr5  nrs vbnc vss vss nmos_slvt l=21n nfin=1   $ replica of Nn, instance 5 of 5
* --- servo amplifier, two stages so vbnc can swing over 0.05 to vdd - 0.05 at any vctrl:
*     stage 1: NMOS pair (slvt: works down to vctrl = 0.20 V) with the PMOS diode Pl on x's side;
*     stage 2: Pcs mirrors Pl 1:4 into the 1 uA sink Ncl.  x high -> o1 low -> vbnc high.
*     Balance (x = vctrl): Na carries 1/16 of the tail (0.25 uA), Pcs 4 x 0.25 = 1 uA = Ncl.
*     Pull-up reserve: with x above vctrl Na takes the whole tail and Pcs sources 4 x 4 = 16 uA
*     against Ncl's 1 uA.  A pair balanced at half the tail leaves only 2:1, which one seed's
*     draws on Ncl, Nt and Pl (about 40 mV together) used up: vbnc stuck low, the down current
*     dead (note on the seed-9 down current).  The pair's fins are in the balance's ratio, 1:15,
*     so both inputs run at 0.25 uA a fin and x = vctrl holds with no systematic offset.
NNt   tl  ib   vss vss nmos_rvt l=42n nfin=16   $ tail 4 uA (16 Iu): 16x the balance current of Na
NNa   o1  x    tl  vss nmos_slvt l=21n nfin=1   $ input on x, 0.25 uA at balance: x high pulls o1 down
NNb   vdd vctrl tl vss nmos_slvt l=21n nfin=15  $ input on vctrl, 3.75 uA: 15 fins, same 0.25 uA a fin as Na (no systematic offset)
NPl   o1  o1  vdd vdd pmos_slvt l=21n nfin=1    $ stage-1 load: diode, one fin at Na's 0.25 uA (slvt so o1 stays high, Na saturated at vctrl = 0.5 V)
NPcs  vbnc o1 vdd vdd pmos_slvt l=21n nfin=4    $ stage 2: 4x Pl: 1 uA = Ncl at balance, up to 16 uA when Na takes the whole tail
NNcl  vbnc ib  vss vss nmos_rvt l=42n nfin=4    $ stage-2 sink 1 uA (4 Iu): vbnc slews down at 2 V/us
Cc   vbnc vss {0.5p*cspread}                   $ servo dominant pole (x is fast); holds vbnc through pump edges
Cp   vbpc vdd {200f*cspread}                   $ holds vbpc through pump edges
* --- wire load on every local net
Cw_d7 d7 vss {0.15f*cspread}
Cw_d6 d6 vss {0.15f*cspread}
Cw_d5 d5 vss {0.15f*cspread}
Cw_d4 d4 vss {0.15f*cspread}
Cw_d3 d3 vss {0.15f*cspread}
Cw_d2 d2 vss {0.15f*cspread}
Cw_d1 d1 vss {0.15f*cspread}
Cw_d0 d0 vss {0.15f*cspread}
Cw_pu pu vss {0.15f*cspread}
Cw_pdd pdd vss {0.15f*cspread}
Cw_pd pd vss {0.15f*cspread}
Cw_prs prs vss {0.15f*cspread}
Cw_nrs nrs vss {0.15f*cspread}
Cw_x x vss {0.15f*cspread}
Cw_tl tl vss {0.15f*cspread}
Cw_o1 o1 vss {0.15f*cspread}
.ends cp_main
