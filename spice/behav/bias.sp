* Behavioural stand-in for bias: three 5 uA sources, on while en is high. Not a product cell.
.subckt bias en ib0 ib1 ib2 vdd vss
B0 vdd ib0 I = 5e-6*0.5*(1+tanh((v(en)-0.5*v(vdd))/0.02))
B1 vdd ib1 I = 5e-6*0.5*(1+tanh((v(en)-0.5*v(vdd))/0.02))
B2 vdd ib2 I = 5e-6*0.5*(1+tanh((v(en)-0.5*v(vdd))/0.02))
.ends bias
