* Detector bench deck "main" (rows of the detector bench): the template that benches/detector.py fills in.
* One transient of the transistor red and pfd with ideal reference and divided clocks (20 ps
* edges), in the segments A to E of the bench's schedule (reference period 4 ns): en = 0; lock
* (div on ref); div lagging out to 1.25 periods and back (k = +1); the same leading (k = -1);
* red_en = 0 with div lagging. The detector's outputs drive their real load (design review
* RV-11): cp_main at code 160 with cp_amp on its dump node and cp_aux.
* The script replaces each name in double angle brackets:
*   en_pwl, red_en_pwl   PWL points of en (rises on the falling reference edge before segment B)
*                        and red_en (falls on the falling reference edge before segment E)
*   ref_pwl, div_pwl     PWL points of the clocks: a rising edge each reference cycle, the
*                        divided one moved by the schedule's lag of that cycle
*   tstop                half a period after the last reference edge
*   vectors              the waves written to wave.txt, in the order the script reads them
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) and the cells
* red, pfd, cp_main, cp_amp, cp_aux in front.
Vddd vdd 0 {vdd}
Ven en 0 PWL(<<en_pwl>>)
Vre red_en 0 PWL(<<red_en_pwl>>)
Vref ref 0 PWL(<<ref_pwl>>)
Vdiv div 0 PWL(<<div_pwl>>)
* real load (RV-11): cp_main with cp_amp on dump, cp_aux, on their own supply (power_uw is the
* detectors' alone), ib from ideal sources, vctrl on an ideal source, code 160
Vddp vddp 0 {vdd}
Vvc vctrl 0 0.35
Iib0 vddp ibm 5u
Iib1 vddp iba 5u
* trim code 160 (1010 0000) on trim7..trim0
Vtr0 trim0 0 {0}
Vtr1 trim1 0 {0}
Vtr2 trim2 0 {0}
Vtr3 trim3 0 {0}
Vtr4 trim4 0 {0}
Vtr5 trim5 0 {vdd}
Vtr6 trim6 0 {0}
Vtr7 trim7 0 {vdd}
* the detector-and-pump blocks as the core connects them, the pumps on vddp and their
* reference currents on ibm and iba
Xred ref div up dn en red_en refm divm up2 dn2 vdd 0 red
Xpfd refm divm en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibm vctrl dump vbpc vbnc vddp 0 cp_main
Xamp vctrl dump iba vddp 0 cp_amp
Xaux up2 dn2 vbpc vbnc vctrl vddp 0 cp_aux
* wire load on the nets between blocks
Cw_refm refm 0 {0.15f*cspread}
Cw_divm divm 0 {0.15f*cspread}
Cw_up up 0 {0.15f*cspread}
Cw_upb upb 0 {0.15f*cspread}
Cw_dn dn 0 {0.15f*cspread}
Cw_dnb dnb 0 {0.15f*cspread}
Cw_up2 up2 0 {0.15f*cspread}
Cw_dn2 dn2 0 {0.15f*cspread}
Cw_dump dump 0 {0.15f*cspread}
Cw_vbpc vbpc 0 {0.15f*cspread}
Cw_vbnc vbnc 0 {0.15f*cspread}
* chgtol below a 0.15 fF node's charge (the default stalls the step on the flip-flops' internal
* nodes); a 10 GOhm shunt on every node gives the dynamic nodes' operating point a DC path
.option method=trap chgtol=1e-18 rshunt=1e10
.control
* trap, largest step 20 ps; the script finds every edge and pulse in the written waves (a
* missing one fails the bench), and "done" must be printed
tran 5p <<tstop>> 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt <<vectors>>
echo "@@ done 1"
quit
.endc
