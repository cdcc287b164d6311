Kavlin-Core en_hold: the detector disabled, ref and div toggling, the preset holds vctrl (DR-4)
* Design review, DR-4 ("pumps run while the loop is open"). pfd with en = 0 and red with
* en = 0 (red_en = 1) while ideal ref and div toggle at 250 MHz, div 1.6 ns (0.4 of a period)
* late; cp_main (code 160), cp_amp, cp_aux, lpf and bias connected as in the core; preset on
* (pre_en = 1, pre_sel = 8). A twin preset with its own lpf and no pumps gives the preset's own
* value on the same time axis. vctrl and both filters start at 0.50 vdd.
*
* Figures (printed as "name = number"):
*   vctrl_dev_mv  the largest |reference-cycle mean of vctrl - that of the twin| over the last
*                 40 of the 75 reference cycles, in mV (row open_loop_hold: 1 mV at most);
*                 really mV (bench as_printed): the hold is within microvolts of the preset
*   vctrl_v       vctrl at 299 ns, the held value (V)
*   up_mean_v     mean of the detector's up from 10 to 299 ns (V): 0 while en = 0
*   up2_mean_v    mean of red's up2 over the same span (V): 0 while en = 0
* The sign-off supplies models, temperature, parameters (vdd, cspread) and the cells; its
* header includes the design's wire-load file, which this bench does not use itself.

Vvdd vdd 0 pwl(0 0 5n {vdd})
Vref ref 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)       $ 250 MHz reference
Vdiv div 0 pulse(0 {vdd} 3.6n 20p 20p 1.98n 4n)     $ divided edge 1.6 ns late: the detector would pump up
Xb    vdd ib0 ib1 ib2 vdd 0 bias
Xred  ref div up dn 0 vdd refm divm up2 dn2 vdd 0 red     $ en = 0, red_en = 1
Xpfd  refm divm 0 up upb dn dnb vdd 0 pfd                 $ en = 0
* cp_main at code 160 (trim7..trim0 = 1010 0000)
Xcp   up upb dn dnb vdd 0 vdd 0 0 0 0 0 ib0 vctrl dump vbpc vbnc vdd 0 cp_main
Xamp  vctrl dump ib1 vdd 0 cp_amp
Xaux  up2 dn2 vbpc vbnc vctrl vdd 0 cp_aux
Xlpf  vctrl vdd 0 lpf
Xpre  vctrl vdd vdd 0 0 0 0 ref ib2 vdd 0 preset         $ pre_en = 1, pre_sel = 8, pre_step = 0

* twin: the preset alone on its own filter; ja0 and ja1 loaded by diodes as cp_main and cp_amp load ib0, ib1
Xb2   vdd ja0 ja1 ja2 vdd 0 bias
NLa   ja0 ja0 0 0 nmos_rvt l=42n nfin=4
NLb   ja1 ja1 0 0 nmos_rvt l=42n nfin=4
Xlpf2 vref vdd 0 lpf
Xpre2 vref vdd vdd 0 0 0 0 ref ja2 vdd 0 preset

* wire loads, 0.15 fF a net (specification, "Conditions")
Cw_refm refm 0 {0.15f*cspread}
Cw_divm divm 0 {0.15f*cspread}
Cw_up   up   0 {0.15f*cspread}
Cw_upb  upb  0 {0.15f*cspread}
Cw_dn   dn   0 {0.15f*cspread}
Cw_dnb  dnb  0 {0.15f*cspread}
Cw_up2  up2  0 {0.15f*cspread}
Cw_dn2  dn2  0 {0.15f*cspread}
Cw_dump dump 0 {0.15f*cspread}
Cw_vbpc vbpc 0 {0.15f*cspread}
Cw_vbnc vbnc 0 {0.15f*cspread}
Cw_vctrl vctrl 0 {0.15f*cspread}
Cw_vref vref 0 {0.15f*cspread}
Cw_ib0  ib0  0 {0.15f*cspread}
Cw_ib1  ib1  0 {0.15f*cspread}
Cw_ib2  ib2  0 {0.15f*cspread}

.ic v(vctrl)={0.5*vdd} v(xlpf.n1)={0.5*vdd} v(xpre.m)={0.5*vdd} v(xpre.c)={0.5*vdd} v(xpre.fb)={0.5*vdd} v(dump)={0.5*vdd}
.ic v(vref)={0.5*vdd} v(xlpf2.n1)={0.5*vdd} v(xpre2.m)={0.5*vdd} v(xpre2.c)={0.5*vdd} v(xpre2.fb)={0.5*vdd}
.options method=trap reltol=1e-4 abstol=1e-13

.control
* 50 steps a reference cycle, 75 cycles
tran 80p 300n uic
* the run must reach its stop time (on ASAP7 an abort can end it early and still exit 0)
let tlast = time[length(time) - 1]
if tlast < 299.9n
  echo "Error: en_hold: the transient stopped at $&tlast s, before 300 ns"
  quit 1
end
let nbad = 0

* every measure gets a sentinel first: a failed measure keeps its old value
let vend = 1e30
meas tran vend find v(vctrl) at=299n > /dev/null
let upn = 1e30
meas tran upn avg v(up) from=10n to=299n > /dev/null
let up2n = 1e30
meas tran up2n avg v(up2) from=10n to=299n > /dev/null
if vend >= 1e29 | upn >= 1e29 | up2n >= 1e29
  echo "Error: en_hold: a measure of vctrl, up or up2 failed"
  let nbad = nbad + 1
end

* reference-cycle means of vctrl - vref over cycles 35..74 (the last 40 of 75)
let dv = v(vctrl) - v(vref)
let devmax = 0
let k = 35
while k < 75
  let t0 = k * 4n
  let t1 = (k + 1) * 4n
  let mdv = 1e30
  meas tran mdv avg dv from=$&t0 to=$&t1 > /dev/null
  if mdv >= 1e29
    echo "Error: en_hold: the mean of cycle $&k failed"
    let nbad = nbad + 1
  end
  if abs(mdv) > devmax
    let devmax = abs(mdv)
  end
  let k = k + 1
end

if nbad > 0
  quit 1
end
let vctrl_dev_mv = devmax * 1e3
echo "vctrl_dev_mv = $&vctrl_dev_mv"
echo "vctrl_v = $&vend"
echo "up_mean_v = $&upn"
echo "up2_mean_v = $&up2n"
* ngspice's own analysis time, "Total analysis time (seconds) = X": the CPU that .ci/cpu.py counts
rusage time
.endc

.end
