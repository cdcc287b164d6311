* Behavioural stand-in for preset: tap (0.28 + 0.0275 sel) VDD, plus 80 mV with pre_step,
* driven onto vctrl through 200 ohm while pre_en is high. Not a product cell.
.subckt preset vctrl pre_en pre_sel3 pre_sel2 pre_sel1 pre_sel0 pre_step ref ib vdd vss
Bt tap vss V = v(vdd)*(0.28 + 0.0275*(8*u(v(pre_sel3)-0.5*v(vdd)) + 4*u(v(pre_sel2)-0.5*v(vdd))
+ + 2*u(v(pre_sel1)-0.5*v(vdd)) + u(v(pre_sel0)-0.5*v(vdd)))) + 0.08*u(v(pre_step)-0.5*v(vdd))
Bo vss vctrl I = 0.5*(1+tanh((v(pre_en)-0.5*v(vdd))/0.02))*(v(tap)-v(vctrl))/200
Rib ib vss 60k
.ends preset
