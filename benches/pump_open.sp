* Pump bench deck "open" (predicted lock): the template that benches/pump.py fills in.
* The detector-and-pump loop of the bench (transistor red, pfd, cp_main at code 160, cp_amp,
* cp_aux, bias, the disabled preset, its clock gated off) with vctrl held at v0 by an ideal
* source and the divider's phase fixed, to the end of cycle 3 (of cycle 15 in a power-up
* attempt, whose bias starts in up to 8.3 periods); en rises on the falling reference edge
* before cycle 1. The net charge per cycle into vctrl over cycles 2 and 3 (14 and 15 at
* power-up; q, from the hold source, integrated by the script over the written current
* qwave.txt, which checks that the two cycles agree) at two phases (e = 0 and e = q / Iup(v0))
* gives the predicted locked offset by the secant; it only places the loop run's start.
* The script replaces each name in double angle brackets:
*   en_from, en_to           en's 20 ps rise, half a period and 0.1 ns after the first
*                            reference edge
*   brk_delay, brk_edge,     the breakpoint pulse: it starts 50 ps before the first reference
*   brk_high                 edge, rises and falls in 50 ps (ending where the reference's
*                            edges start), high for half a period less 50 ps
*   ref_delay, ref_high      the reference: its first edge starts at T0 (1 ns), high for half a
*   tref                     period less its 20 ps edge; the period tref (4 ns)
*   f0, t0, n                the divider: F0 (4.0 GHz), T0, N (16)
*   phase                    the fixed oscillator phase x (output cycles) that puts the
*                            divider's crossing e after the reference's (e = 0)
*   gmin, options            this attempt's gmin ("gmin=..."), $KAVLIN_PUMP_OPTIONS or nothing
*   v0                       the oscillator's 4.0 GHz point at this corner (V)
*   ics                      the disabled preset's step network: c at v0, m and fb (joined by
*                            Rstep) both 0.5 mV below (three equal values stop the operating
*                            point at ff; m and fb apart relax through Cff onto vctrl)
*   tstop, tmax              the end of the second measured cycle (its falling reference edge)
*                            and that edge's 20 ps; this attempt's largest step
*   q_from, q_to             cycles 2 and 3 (14 and 15), from falling reference edge to falling edge
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) and the seed's
* cell netlist (every transistor with its own delvtrand, or none in the nominal run) in front.
* A power-up attempt of the script ramps the {vdd} sources and adds uic to the tran line.
Vddd vdd 0 {vdd}
* en rises on the falling reference edge before cycle 1
Ven en 0 PWL(0 0 <<en_from>> 0 <<en_to>> {vdd})
Vre red_en 0 {vdd}
Vbe bias_en 0 {vdd}
* the preset disabled: pre_en = 0, pre_sel = 8, pre_step = 0
Vpe pre_en 0 0
Vps3 pre_sel3 0 {vdd}
Vps2 pre_sel2 0 0
Vps1 pre_sel1 0 0
Vps0 pre_sel0 0 0
Vpst pre_step 0 0
* trim at the power-up code 160 (1010 0000) on trim7..trim0
Vtr0 trim0 0 {0}
Vtr1 trim1 0 {0}
Vtr2 trim2 0 {0}
Vtr3 trim3 0 {0}
Vtr4 trim4 0 {0}
Vtr5 trim5 0 {vdd}
Vtr6 trim6 0 {0}
Vtr7 trim7 0 {vdd}
* time-step breakpoints 50 ps before each rising and falling reference edge: the divider's
* edges lie near the reference's and have no breakpoints of their own (without these the step
* runs into a divider edge from the largest step and stalls). Each edge of this pulse runs from
* 50 ps before a reference edge to that edge's start, so its one extra corner restarts the step
* at 5 ps (a tenth of the 50 ps to the next corner) and the step grows into the divider's edge
* from below; the pulse's earlier 1 ps edges made two corners 1 ps apart that restarted it at
* 0.1 ps, about 27 of 203 time points a cycle (note on the pump bench's time points)
Vbrk brk 0 PULSE(0 1 <<brk_delay>> <<brk_edge>> <<brk_edge>> <<brk_high>> <<tref>>)
Rbrk brk 0 1k
* ideal 250 MHz reference, 20 ps edges (it crosses VDD/2 10 ps after it starts)
Vref ref 0 PULSE(0 {vdd} <<ref_delay>> 20p 20p <<ref_high>> <<tref>>)
* ideal divide-by-16 of the oscillator's phase
Bdiv div 0 V = {vdd}*0.5*(1+tanh(50*sin(2*pi*(<<f0>>*(time-<<t0>>) + <<phase>>)/<<n>>)))
Xbias bias_en ib0 ib1 ib2 vdd 0 bias
Xred ref div up dn en red_en refm divm up2 dn2 vdd 0 red
Xpfd refm divm en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ib0 vctrl dump vbpc vbnc vdd 0 cp_main
Xamp vctrl dump ib1 vdd 0 cp_amp
Xaux up2 dn2 vbpc vbnc vctrl vdd 0 cp_aux
Xpre vctrl pre_en pre_sel3 pre_sel2 pre_sel1 pre_sel0 pre_step ref ib2 vdd 0 preset
* wire load on the nets between blocks
Cw_ref ref 0 {0.15f*cspread}
Cw_div div 0 {0.15f*cspread}
Cw_refm refm 0 {0.15f*cspread}
Cw_divm divm 0 {0.15f*cspread}
Cw_up up 0 {0.15f*cspread}
Cw_upb upb 0 {0.15f*cspread}
Cw_dn dn 0 {0.15f*cspread}
Cw_dnb dnb 0 {0.15f*cspread}
Cw_up2 up2 0 {0.15f*cspread}
Cw_dn2 dn2 0 {0.15f*cspread}
Cw_vctrl vctrl 0 {0.15f*cspread}
Cw_ib0 ib0 0 {0.15f*cspread}
Cw_ib1 ib1 0 {0.15f*cspread}
Cw_ib2 ib2 0 {0.15f*cspread}
Cw_dump dump 0 {0.15f*cspread}
Cw_vbpc vbpc 0 {0.15f*cspread}
Cw_vbnc vbnc 0 {0.15f*cspread}
* chgtol below a 0.15 fF node's charge (the default stalls the step on the flip-flops' internal
* nodes); a 10 GOhm shunt on every node gives the dynamic nodes' operating point a DC path;
* gmin of this attempt, and any options from $KAVLIN_PUMP_OPTIONS (a designing aid)
.option method=trap chgtol=1e-18 rshunt=1e10 <<gmin>> <<options>>
* vctrl held at v0; i(Vmeas) flows from the hold source into vctrl
Vhold vh 0 <<v0>>
Vmeas vh vctrl 0
.ic <<ics>>
.control
tran 5p <<tstop>> 0 <<tmax>>
meas tran qa integ i(Vmeas) from=<<q_from>> to=<<q_to>>
let q = qa / 2
echo "@@ q $&q"
* the script takes q from these written points (trapezoid over the same cycles): ngspice's
* integ measure read 5.4e-17 C for a cycle whose points give 6.8e-18 C (trap's alternating
* current at the breakpoint before a falling reference edge; note on the settling start), so
* the measure above is printed beside it only
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata qwave.txt i(Vmeas)
* ngspice's counts (time points, Newton iterations, analysis time) for the bench's cost log
rusage all
quit
.endc
