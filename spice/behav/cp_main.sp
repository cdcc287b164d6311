* Behavioural stand-in for cp_main (B-sources). Not a product cell.
* Icp = code x 0.25 uA; the up source and down sink are steered to vctrl or to dump with a
* 20 mV-wide tanh switch. vbnc carries Icp as 10 mV per uA (vbpc = vdd - vbnc) for the
* behavioural cp_aux only: swap cp_main and cp_aux together.
.subckt cp_main up upb dn dnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ib vctrl dump vbpc vbnc vdd vss
Bcode code vss V = 128*u(v(trim7)-0.5*v(vdd)) + 64*u(v(trim6)-0.5*v(vdd)) + 32*u(v(trim5)-0.5*v(vdd))
+ + 16*u(v(trim4)-0.5*v(vdd)) + 8*u(v(trim3)-0.5*v(vdd)) + 4*u(v(trim2)-0.5*v(vdd))
+ + 2*u(v(trim1)-0.5*v(vdd)) + u(v(trim0)-0.5*v(vdd))
Bsu su vss V = 0.5*(1+tanh((v(up)-0.5*v(vdd))/0.02))
Bsd sd vss V = 0.5*(1+tanh((v(dn)-0.5*v(vdd))/0.02))
Bup vss vctrl I = 0.25e-6*v(code)*v(su)
Bupd vss dump I = 0.25e-6*v(code)*(1-v(su))
Bdn vctrl vss I = 0.25e-6*v(code)*v(sd)
Bdnd dump vss I = 0.25e-6*v(code)*(1-v(sd))
Evn vbnc vss vol = '0.25e-6*v(code)*1e4'
Evp vbpc vss vol = 'v(vdd) - 0.25e-6*v(code)*1e4'
Rib ib vss 60k
.ends cp_main
