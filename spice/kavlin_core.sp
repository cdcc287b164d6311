* Kavlin-Core: the whole analog loop (architecture, section 1). Parent cell: instances and the
* 0.15 fF wire load of every net between blocks only (the ring's own nets are in ring.sp). The
* two nets the prescaler drives (pout, modout) carry the ring's, bank's and prescaler's wire load,
* 0.15 fF times wire_x (specification, "Conditions": wire_x = 2 from the wire-load study on).
* The 20 fF clock-tree load on clkout is the user's, placed by the benches.
.subckt kavlin_core ref clkout div vctrl n4 n3 n2 n1 n0 band3 band2 band1 band0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 red_en en pre_en pre_sel3 pre_sel2 pre_sel1
+ pre_sel0 pre_step bias_en vdd vss
Xbias bias_en ib0 ib1 ib2 vdd vss bias
Xred ref div up dn en red_en refm divm up2 dn2 vdd vss red
Xpfd refm divm en up upb dn dnb vdd vss pfd
Xcp up upb dn dnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ib0 vctrl dump vbpc vbnc
+ vdd vss cp_main
Xamp vctrl dump ib1 vdd vss cp_amp
Xaux up2 dn2 vbpc vbnc vctrl vdd vss cp_aux
Xlpf vctrl vdd vss lpf
Xpre vctrl pre_en pre_sel3 pre_sel2 pre_sel1 pre_sel0 pre_step ref ib2 vdd vss preset
Xring vctrl band3 band2 band1 band0 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 vdd vss ring
Xd2s rp3 rn3 clkout vdd vss d2s
Xpsc clkout div modout pout vdd vss prescaler
Xdiv pout n4 n3 n2 n1 n0 div vdd vss divider
* wire load on the nets between blocks
Cw_ref ref vss {0.15f*cspread}
Cw_div div vss {0.15f*cspread}
Cw_clkout clkout vss {0.15f*cspread}
Cw_vctrl vctrl vss {0.15f*cspread}
Cw_refm refm vss {0.15f*cspread}
Cw_divm divm vss {0.15f*cspread}
Cw_up up vss {0.15f*cspread}
Cw_upb upb vss {0.15f*cspread}
Cw_dn dn vss {0.15f*cspread}
Cw_dnb dnb vss {0.15f*cspread}
Cw_up2 up2 vss {0.15f*cspread}
Cw_dn2 dn2 vss {0.15f*cspread}
Cw_ib0 ib0 vss {0.15f*cspread}
Cw_ib1 ib1 vss {0.15f*cspread}
Cw_ib2 ib2 vss {0.15f*cspread}
Cw_dump dump vss {0.15f*cspread}
Cw_vbpc vbpc vss {0.15f*cspread}
Cw_vbnc vbnc vss {0.15f*cspread}
Cw_modout modout vss {0.15f*wire_x*cspread} $ the prescaler's own state output: its wire load follows the prescaler's
Cw_pout pout vss {0.15f*wire_x*cspread} $ the prescaler's output, the divider's clock: its wire load follows the prescaler's
.ends kavlin_core
