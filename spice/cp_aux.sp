* cp_aux: plain second pump for range extension (architecture section 5).
* Source Pa and sink Na mirror cp_main's trimmed gate biases vbpc and vbnc with the density of
* cp_main's up source and down sink (5 fins, one instance each: its current need only be within a
* few % of Icp).  Each switch is two stacked rvt devices: the middle node floats, so the device on
* vctrl sees little Vds while idle (stack effect).
* up2 is active high, so Pi/Ni make its complement for the PMOS switches.
* Device count: 8.
.subckt cp_aux up2 dn2 vbpc vbnc vctrl vdd vss
NPi   up2b up2 vdd vdd pmos_rvt l=21n nfin=2    $ inverter for the up switches
Ni   up2b up2 vss vss nmos_rvt l=21n nfin=2    $ inverter for the up switches
NPa   ps  vbpc vdd vdd pmos_slvt l=21n nfin=5   $ source: density of cp_main's Pu (5 x 1 fin)
NPs1  pm  up2b ps  vdd pmos_rvt l=21n nfin=24   $ up switch, upper of two (stack: low leak)
NPs2  vctrl up2b pm vdd pmos_rvt l=21n nfin=24  $ up switch, lower (24 fins: small drop, the source stays saturated)
Ns2  vctrl dn2 nm vss nmos_rvt l=21n nfin=16   $ down switch, upper (16 fins: small drop)
Ns1  nm  dn2  ns  vss nmos_rvt l=21n nfin=16   $ down switch, lower (stack: low leak)
Na   ns  vbnc vss vss nmos_slvt l=21n nfin=5   $ sink: density of cp_main's Nn (5 x 1 fin)
Cw_up2b up2b vss {0.15f*cspread}
Cw_ps ps vss {0.15f*cspread}
Cw_pm pm vss {0.15f*cspread}
Cw_nm nm vss {0.15f*cspread}
Cw_ns ns vss {0.15f*cspread}
* Bleeds (1 GOhm, below 1 nA, none to vctrl): while idle they keep the source's and the sink's
* drains off the rails (the stack middles float, so the stacks keep their low leak);
* the kit's model stops the time step when a device's Vds reaches 0 with both ends at its bulk.
Rb1  ps  vss {1g*rspread}   $ bleed on the source's drain
Rb4  ns  vdd {1g*rspread}   $ bleed on the sink's drain
.ends cp_aux
