* pfd: phase-frequency detector of two TSPC D flip-flops (D = 1) with a NAND-type reset
* (architecture section 2; design review DR-4, DR-8).
*
* Each flip-flop: stage 1 is the clocked pull-up of node x (armed high while the clock is low and
* the reset is low); stage 2 discharges y when the clock rises with x high; the reset pulls x low,
* which lifts y.  up = not y (inverter); upb = y through an always-on transmission gate whose delay
* matches the inverter's, so the pump's current-steering pair sees true complements.
* Reset: rst = not((yu + yd) and en), one OAI21 gate.  yu and yd are the flip-flops' complement
* nodes, so rst = (UP and DN) or not en: the NAND of UP and DN in De Morgan form, taken one
* inverter earlier than up and dn.  The reset pulse (UP and DN overlap) is the loop
* y fall -> rst rise -> x fall -> y rise: three gates, about 10 to 20 ps over the corners
* (design review DR-8 asks <= 25 ps).  en = 0 holds rst high: both flip-flops in reset (DR-4).
* Device count: 2 x 10 + 6 = 26.
.subckt pfd refm divm en up upb dn dnb vdd vss
* --- reference flip-flop (UP)
Nup1 xu1 rst  vdd vdd pmos_rvt l=21n nfin=2  $ reset blocks the pull-up of x: no fight with Nun1
Nup2 xu  refm xu1 vdd pmos_rvt l=21n nfin=2  $ arms x while refm is low
Nun1 xu  rst  vss vss nmos_slvt l=21n nfin=2 $ reset discharges x fast; slvt: the reset loop sets the pulse (<= 25 ps at ss)
Nup3 yu  xu   vdd vdd pmos_lvt l=21n nfin=3  $ lifts y at reset; lvt: the reset edge sets the pulse width
Nun2 yu  xu   yu1 vss nmos_rvt l=21n nfin=3  $ y evaluates on the clock edge
Nun3 yu1 refm vss vss nmos_rvt l=21n nfin=3  $ clocked foot of y
Nup4 up  yu   vdd vdd pmos_rvt l=21n nfin=3  $ output inverter: drives a 4-fin pump switch + wire + red
Nun4 up  yu   vss vss nmos_rvt l=21n nfin=2  $ output inverter, n side (P/N ratio for equal edges)
Nut1 upb vdd  yu  vss nmos_rvt l=42n nfin=1  $ transmission gate: upb = y, delay matched to Nup4/Nun4
Nut2 upb vss  yu  vdd pmos_rvt l=42n nfin=1  $ transmission gate, p side
* --- divided-clock flip-flop (DN): same sizes
Ndp1 xd1 rst  vdd vdd pmos_rvt l=21n nfin=2  $ as Nup1
Ndp2 xd  divm xd1 vdd pmos_rvt l=21n nfin=2  $ as Nup2
Ndn1 xd  rst  vss vss nmos_slvt l=21n nfin=2 $ as Nun1
Ndp3 yd  xd   vdd vdd pmos_lvt l=21n nfin=3  $ as Nup3
Ndn2 yd  xd   yd1 vss nmos_rvt l=21n nfin=3  $ as Nun2
Ndn3 yd1 divm vss vss nmos_rvt l=21n nfin=3  $ as Nun3
Ndp4 dn  yd   vdd vdd pmos_rvt l=21n nfin=3  $ as Nup4
Ndn4 dn  yd   vss vss nmos_rvt l=21n nfin=2  $ as Nun4
Ndt1 dnb vdd  yd  vss nmos_rvt l=42n nfin=1  $ as Nut1
Ndt2 dnb vss  yd  vdd pmos_rvt l=42n nfin=1  $ as Nut2
* --- reset: rst = not((yu + yd) and en)
Nrp1 rs1 yu   vdd vdd pmos_lvt l=21n nfin=3  $ series pull-up, both y low = UP and DN both set; lvt for speed
Nrp2 rst yd   rs1 vdd pmos_lvt l=21n nfin=3  $ series pull-up, second input
Nrp3 rst en   vdd vdd pmos_rvt l=21n nfin=1  $ en = 0 holds rst high (static, not timing)
Nrn1 rst yu   rn1 vss nmos_rvt l=21n nfin=1  $ either y high ends the reset (small: light load on y)
Nrn2 rst yd   rn1 vss nmos_rvt l=21n nfin=1  $ either y high ends the reset
Nrn3 rn1 en   vss vss nmos_rvt l=21n nfin=2  $ enable foot
* --- wire load on every local net
Cw_xu1 xu1 vss {0.15f*cspread}
Cw_xu  xu  vss {0.15f*cspread}
Cw_yu  yu  vss {0.15f*cspread}
Cw_yu1 yu1 vss {0.15f*cspread}
Cw_xd1 xd1 vss {0.15f*cspread}
Cw_xd  xd  vss {0.15f*cspread}
Cw_yd  yd  vss {0.15f*cspread}
Cw_yd1 yd1 vss {0.15f*cspread}
Cw_rst rst vss {0.15f*cspread}
Cw_rs1 rs1 vss {0.15f*cspread}
Cw_rn1 rn1 vss {0.15f*cspread}
.ends pfd
