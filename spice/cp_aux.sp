* cp_aux: plain second pump for range extension (architecture section 5).
* Source Pa and sink Na mirror cp_main's trimmed gate biases vbpc and vbnc with the density of
* cp_main's up source and down sink (5 fins, one instance each: its current need only be within a
* few % of Icp).  Each switch is two stacked rvt devices with a clamp on the middle node while idle
* (a T switch): up2 = 0 ties pm to vss, dn2 = 0 ties nm to vdd.  The device on vctrl then sees its
* gate reverse-biased, by vdd - vctrl on the up side (gate at vdd, source at vctrl, drain at pm = 0)
* and by vctrl on the down side (gate at 0, source at vctrl, drain at nm = vdd), and its
* subthreshold leak falls by one to two decades.  The upper devices' leak (the source and sink
* are on) flows through the clamps into the rails, never into vctrl.  A floating middle node (the
* first cut's plain stack) left the device on vctrl at Vgs = 0: 7.2 nA idle leak at ss, 125 C.
* While on, the clamps are off and the current path is the first cut's (same switch sizes).
* up2 is active high, so Pi/Ni make its complement for the PMOS switches and the up clamp.
* Device count: 10.
.subckt cp_aux up2 dn2 vbpc vbnc vctrl vdd vss
NPi   up2b up2 vdd vdd pmos_rvt l=21n nfin=4    $ inverter for the up switches: 4 fins so up2b drives 49 fins of gate no slower than the first cut (up pm must charge from 0)
Ni   up2b up2 vss vss nmos_rvt l=21n nfin=4    $ inverter for the up switches: 4 fins, as Pi
NPa   ps  vbpc vdd vdd pmos_slvt l=21n nfin=5   $ source: density of cp_main's Pu (5 x 1 fin)
NPs1  pm  up2b ps  vdd pmos_rvt l=21n nfin=24   $ up switch, upper of two: isolates the on source from the idle clamp
NPs2  vctrl up2b pm vdd pmos_rvt l=21n nfin=24  $ up switch on vctrl (24 fins: small drop, the source stays saturated)
Nc1  pm  up2b vss vss nmos_rvt l=21n nfin=1    $ up clamp (idle): pm to vss; one fin sinks Ps1's leak, small load on up2b
NPc4  nm  dn2  vdd vdd pmos_rvt l=21n nfin=1    $ down clamp (idle): nm to vdd; one fin sources Ns1's leak, small load on dn2
Ns2  vctrl dn2 nm vss nmos_rvt l=21n nfin=16   $ down switch on vctrl (16 fins: small drop)
Ns1  nm  dn2  ns  vss nmos_rvt l=21n nfin=16   $ down switch, lower of two: isolates the on sink from the idle clamp
Na   ns  vbnc vss vss nmos_slvt l=21n nfin=5   $ sink: density of cp_main's Nn (5 x 1 fin)
Cw_up2b up2b vss {0.15f*cspread}
Cw_ps ps vss {0.15f*cspread}
Cw_pm pm vss {0.15f*cspread}
Cw_nm nm vss {0.15f*cspread}
Cw_ns ns vss {0.15f*cspread}
* Bleeds (1 GOhm, below 1 nA): while idle they keep the source's and the sink's drains and the
* up middle node off the rails (a bleed on the down middle node as well stopped the ff operating
* point of the step bench), and their current goes to the rails through the source, the
* sink or a clamp, never into vctrl; the kit's model stops the time step when a device's Vds
* reaches 0 with both ends at its bulk (note on the idle stacked switch's time step).  While up is
* on, the middle node's bleed adds 0.5 nA at most to its 40 uA.
Rb1  ps  vss {1g*rspread}   $ bleed on the source's drain
Rb4  ns  vdd {1g*rspread}   $ bleed on the sink's drain
Rb2  pm  vdd {1g*rspread}   $ bleed on the up clamp's drain (the ff pump bench stopped without it)
.ends cp_aux
