* Model block measurement, the detector's reset pulse: the template that benches/lib/modelrun.py
* fills in (reset_pulse). red + pfd with ref and div rising together (lock), loaded by cp_main
* and cp_aux (their real switch gates, design review RV-11), fed by the bias cell, vctrl an
* ideal source at 0.35 V. The script takes the overlap of UP and DN at VDD/2 from the waveform
* this deck writes, over the cycles after the second.
* The script fills in: en_t0 and en_t1 (s: en rises from 0 to VDD between them, half a
* reference period before the first edge), clock (the PWL points of ref and div: one 20 ps
* rising edge a reference cycle, half a period high; a variable number of points), method and
* options (.option: the transistor loop's method, design review RV-8, and rshunt), tstep (ps:
* the largest step and print step, the loop's) and tstop (s: the last edge).
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) and the cells in
* front.

Vddd vdd 0 {vdd}
Ven en 0 PWL(0 0 <<en_t0>> 0 <<en_t1>> {vdd})
Vre red_en vdd 0
Vref ref 0 PWL(<<clock>>)
Vdiv div 0 PWL(<<clock>>)
Xred ref div up dn en red_en refm divm up2 dn2 vdd 0 red
Xpfd refm divm en up upb dn dnb vdd 0 pfd
* the bias cell, enabled in 0.5 ns, ib2 into a diode load
Vben ben 0 PWL(0 0 0.5n {vdd})
Xb ben ib0 ib1 ib2 vdd 0 bias
NLd2 ib2 ib2 0 0 nmos_rvt l=42n nfin=4
* the pumps as the detector's load, vctrl at 0.35 V
Vc vc 0 0.35
Xm up upb dn dnb t7 t6 t5 t4 t3 t2 t1 t0 ib0 vc dump vbpc vbnc vdd 0 cp_main
Xa vc dump ib1 vdd 0 cp_amp
Xx up2 dn2 vbpc vbnc vc vdd 0 cp_aux
* cp_main's code: 160, the power-up code
Vt7 t7 vdd 0
Vt6 t6 0 0
Vt5 t5 vdd 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
* 0.15 fF of wire on each net between the cells
Cw_up up 0 {0.15f*cspread}
Cw_upb upb 0 {0.15f*cspread}
Cw_dn dn 0 {0.15f*cspread}
Cw_dnb dnb 0 {0.15f*cspread}
Cw_refm refm 0 {0.15f*cspread}
Cw_divm divm 0 {0.15f*cspread}
Cw_up2 up2 0 {0.15f*cspread}
Cw_dn2 dn2 0 {0.15f*cspread}
Cw_dump dump 0 {0.15f*cspread}
Cw_vbpc vbpc 0 {0.15f*cspread}
Cw_vbnc vbnc 0 {0.15f*cspread}
.option method=<<method>> chgtol=1e-18 <<options>>
.control
set num_threads=1
tran <<tstep>>p <<tstop>> 0 <<tstep>>p
* UP and DN for the script (fewer than three overlapping pulses fails the run)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pfd.txt v(up) v(dn)
echo "@@ done 1"
quit
.endc
