* Pump bench deck "loop" (rows static_phase_error and reference_spur): the template that benches/pump.py fills in.
* The detector-and-pump loop of the bench (transistor red, pfd, cp_main at code 160, cp_amp,
* cp_aux, bias, lpf, the disabled preset, its clock gated off) closed through a behavioural
* oscillator (Bx, Cx: its phase integrates Kvco (vctrl - v0)) and an ideal divider (Bdiv),
* started at its predicted lock and run for the settling cycles and the 64-cycle window. The
* control block applies the settling test at the end of each window placement S = 16, 24, ...
* up to s_max and ends the run at the first S that passes; it prints the S, its verdict and
* its two drifts (-1 where an edge was missing), which are the bench's settling test; the
* script takes the other figures from wave.txt at that S, and checks the delvtrand ngspice
* applied to six instances.
* The script replaces each name in double angle brackets:
*   en_from, en_to           en's 20 ps rise, half a period and 0.1 ns after the first
*                            reference edge
*   brk_delay, brk_edge,     the breakpoint pulse: it starts 50 ps before the first reference
*   brk_high                 edge, rises and falls in 50 ps (ending where the reference's
*                            edges start), high for half a period less 50 ps
*   ref_delay, ref_high      the reference: its first edge starts at T0 (1 ns), high for half a
*   tref                     period less its 20 ps edge; the period tref (4 ns)
*   f0, t0, n                the divider: F0 (4.0 GHz), T0, N (16)
*   gmin, options            this attempt's gmin ("gmin=..."), $KAVLIN_PUMP_OPTIONS or nothing
*   kvco, v0                 the oscillator's local gain (Hz/V) and 4.0 GHz point at this corner
*   v_hold, hold_r           the hold source (v0 raised by the open run's operating-point
*                            current times the hold resistance) and that resistance (ohm)
*   nx0                      the oscillator's start phase x/10 that puts the divider's edges
*                            e_start after the reference's
*   ics                      the disabled preset's step network: c at v0, m and fb (joined by
*                            Rstep) both 0.5 mV below (three equal values stop the operating
*                            point at ff; m and fb apart relax through Cff onto vctrl)
*   s_max                    the most settling cycles of this run
*   first_stop               the stop at the end of the first window placement (S = 16), or
*                            nothing when s_max is 16
*   tstop, tmax              the end of the window after s_max settling cycles; this
*                            attempt's largest step
*   settle_control           the settling test at each S up to s_max (measures of the divider
*                            edges, stop, resume)
*   draw_checks              the echo of delvtrand of each checked instance
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) and the seed's
* cell netlist (every transistor with its own delvtrand, or none in the nominal run) in front.
* A power-up attempt of the script ramps the {vdd} sources, holds vctrl until 2.5 ns (Vhctl),
* adds the filter's, vctrl's and dump's starts at v0 to the .ic and uic to the tran line.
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
* ideal divide-by-16 of the oscillator's phase; held at 0 for the operating point, where
* its steep function of nx stops the gmin and source stepping at ff
Bdiv div 0 V = {vdd}*0.5*(1+tanh(50*sin(2*pi*(<<f0>>*(time-<<t0>>) + 10*v(nx))/<<n>>)))*u(time-1e-13)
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
* oscillator: phase x/10 (output cycles beyond F0 t) integrates Kvco (vctrl - v0)
Bx 0 nx I = 1e-13*<<kvco>>*(v(vctrl)-<<v0>>)
Cx nx 0 1e-12
Xlpf vctrl vdd 0 lpf
* vctrl held at v0 through the switch swhold (ron: the hold resistance, 10 kohm, or 30 kohm
* in a retry) for the operating point (so the filter's capacitors start at v0) and
* released 0.1 ns later, before the first reference edge. The hold source is raised by the
* current the open run's operating point drew at v0 times that resistance, so vctrl and C1
* start at v0 (the dc run's static leak alone left them 7.8 uV high at ss: a slow-pole tail).
* (An .ic on vctrl, or a stiffer hold, together with the .ic of the preset's step network, stops
* the operating point at ff.)
Vhold hold 0 <<v_hold>>
Shold vctrl hold hctl 0 swhold
Vhctl hctl 0 PWL(0 1 0.1n 1 0.11n 0)
.model swhold sw(vt=0.5 vh=0 ron=<<hold_r>> roff=1e15)
* the oscillator's phase held at its start by the same switch (1 ohm with Cx: 1 ps), so an
* operating point found by the transient op (after gmin and source stepping fail, seed 9 at
* tt) keeps it: left free, that op integrated Kvco (vctrl - v0) over its ramp and gave
* v(nx) = -208 V, a random divider phase, with the node's convergence test relative to 208 V
Vnxh nxh 0 <<nx0>>
Snx nx nxh hctl 0 swnx
.model swnx sw(vt=0.5 vh=0 ron=1 roff=1e15)
.ic <<ics>> v(nx)=<<nx0>>
.control
let settled = 0
let s_stop = <<s_max>>
let drift_settle = -1
let drift_win = -1
<<first_stop>>
tran 5p <<tstop>> 0 <<tmax>>
<<settle_control>>
echo "@@ s_stop $&s_stop"
echo "@@ settled $&settled"
echo "@@ drift_settle $&drift_settle"
echo "@@ drift_win $&drift_win"
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(ref) v(div) v(vctrl) v(up) v(dn) v(up2) v(dn2)
<<draw_checks>>
rusage all
echo "@@ done 1"
quit
.endc
