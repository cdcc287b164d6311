* Behavioural stand-in for cp_aux (B-sources): reads Icp from the behavioural cp_main's vbnc
* (10 mV per uA). Not a product cell.
.subckt cp_aux up2 dn2 vbpc vbnc vctrl vdd vss
Bs2u vss vctrl I = 1e-4*v(vbnc)*0.5*(1+tanh((v(up2)-0.5*v(vdd))/0.02))
Bs2d vctrl vss I = 1e-4*v(vbnc)*0.5*(1+tanh((v(dn2)-0.5*v(vdd))/0.02))
.ends cp_aux
