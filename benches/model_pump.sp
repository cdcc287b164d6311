* Model block measurement, the pumps' table: the template that benches/lib/modelrun.py fills in
* (pump_table). cp_main with cp_amp on its dump node and cp_aux, fed by the bias cell (ib0 to
* cp_main, through Vib, ib1 to cp_amp), vctrl from ideal sources (through Vm into cp_main's
* output, Vma into cp_aux's). One transient holds a sequence of states, 30 ns each: cp_main
* pumping up or down at each (code, vctrl), then cp_aux up or down at code 160 at each vctrl,
* after a first, unmeasured state in which the servo and the amplifier start up. Each state's
* current is its source's mean over the state's last 10 ns.
* The script fills in: vsupply (VDD, V), the PWL points of every source that changes with the
* state (a variable number of points, one step a state, 10 ps edges: vc and vca, cp_main's and
* cp_aux's vctrl; the code bits t0 .. t7; up, dn, up2, dn2 and the complements upb, dnb),
* tend (s: the end of the last state), tmax (the largest step: 0.1 ns; 0.15 ns stalled at the
* bias cell's vbn at tt) and meas (one mean and its echo a measured state: a variable number of lines).
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) and the cells in
* front.

* the bias cell, enabled by a 5 ns ramp, ib2 into a diode load; ib0's current read by Vib
Vben ben 0 pwl(0 0 5n {vdd})
Xb ben ib0 ib1 ib2 vdd 0 bias
Vib ib0 ibm 0
NLd2 ib2 ib2 0 0 nmos_rvt l=42n nfin=4
* the currents into the pumps' outputs, read by Vm (cp_main) and Vma (cp_aux)
Vm   vs vc 0
Vma  vsa vca 0
Xm up upb dn dnb t7 t6 t5 t4 t3 t2 t1 t0 ibm vc dump vbpc vbnc vdd 0 cp_main
Xa vc dump ib1 vdd 0 cp_amp
Xx up2 dn2 vbpc vbnc vca vdd 0 cp_aux
* 0.15 fF of wire on each net between the cells
Cw_dump dump 0 {0.15f*cspread}
Cw_vbpc vbpc 0 {0.15f*cspread}
Cw_vbnc vbnc 0 {0.15f*cspread}
Cw_ib0 ib0 0 {0.15f*cspread}
Cw_ib1 ib1 0 {0.15f*cspread}

* the supply ramps up in 10 ns; the states' sources
Vvdd vdd 0 pwl(0 0 10n <<vsupply>>)
Vc vs 0 pwl(<<vc>>)
Vca vsa 0 pwl(<<vca>>)
Vt0 t0 0 pwl(<<t0>>)
Vt1 t1 0 pwl(<<t1>>)
Vt2 t2 0 pwl(<<t2>>)
Vt3 t3 0 pwl(<<t3>>)
Vt4 t4 0 pwl(<<t4>>)
Vt5 t5 0 pwl(<<t5>>)
Vt6 t6 0 pwl(<<t6>>)
Vt7 t7 0 pwl(<<t7>>)
Vup up 0 pwl(<<up>>)
Vdn dn 0 pwl(<<dn>>)
Vup2 up2 0 pwl(<<up2>>)
Vdn2 dn2 0 pwl(<<dn2>>)
Vupb upb 0 pwl(<<upb>>)
Vdnb dnb 0 pwl(<<dnb>>)
.options method=gear reltol=1e-4 abstol=1e-13
.control
* the steps at each change (the PWL breakpoints, 0.05 ns); tmax at most where the states are
* held and nothing switches
tran 0.05n <<tend>> 0 <<tmax>> uic
* each measured state's mean current; the script reads every one (a missing one fails the run)
<<meas>>
* ib0, cp_main's bias current, over the last 10 ns
meas tran ib0 avg i(Vib) from=<<ib0_from>> to=<<tend>>
echo "@@ ib0 $&ib0"
.endc
