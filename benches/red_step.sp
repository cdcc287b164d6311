* Phase-step bench deck (bench red_step, design review DR-5): the template that
* benches/red_step.py fills in. It runs the transistor detector, pumps and loop filter (red, pfd,
* cp_main, cp_amp, cp_aux, lpf, bias) closed through a behavioural oscillator and divide-by-16
* (B-sources, in this deck only), starting at lock, and steps the ideal reference's phase by
* 3 pi over three reference periods; it writes the waveforms the script reads (wave.txt). The
* script fills in these placeholders (each written below as its name in double angle brackets):
*   t_en, t_en_high      start and end of en's rising edge (20 ps), 0.1 ns after the first
*                        falling reference edge starts (the pumps enabled there) (s)
*   red_en_source        red_en's source: a PWL rising at 0.5 ns (20 ps edge), while en is still
*                        low (range extension on), or 0 (off)
*   brk_delay, brk_width, brk_period
*                        the breakpoint pulse: 20 ps before the first reference edge, high for
*                        T/8, every T/4 (s)
*   ref_pwl              the reference's PWL points (20 ps edges, each pulse half a period wide)
*                        up to the red-on run's length, at the edges of its phase p
*   p_pwl                p (reference cycles) as PWL points: 0, rising to 1.5 over the three
*                        step periods, then held
*   kvco, v0             the transistor oscillator's gain (Hz/V) and 4.0 GHz point (V) at this
*                        corner, from the script's oscillator search (RV-6)
*   t0                   the first rising reference edge (s), where the divided clock's phase
*                        starts (a rising edge there with x = 0)
*   n                    the division ratio
*   ic_nodes             v(node)=v0 for vctrl and every capacitor node inside lpf (the loop
*                        starts locked)
*   tstop                the run's end: 90 reference periods (red on) or 38 (off) after t0, by
*                        default
*   tmax_ps              the largest time step (ps): 5 red on, 10 red off, by default
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire load) and the cells
* in front.

Vddd vdd 0 {vdd}
Ven en 0 PWL(0 0 <<t_en>> 0 <<t_en_high>> {vdd})
* red_en is low at the operating point and, in the red-on run, rises while en is still low (k held
* at 0): the operating point is the red-off run's (with red_en high from the start it failed at
* ff, design review RV-5; note on red_step's operating point at ff), and setting red_en before
* CLOSE is a sequence the logic has (the register written while the loop is open)
Vre red_en 0 <<red_en_source>>
Vbe bias_en 0 {vdd}
Vib2 ib2 0 0.35
* trim7..trim0 = 1010 0000, the power-up code 160 (Icp = 40 uA)
Vtr0 trim0 0 {0}
Vtr1 trim1 0 {0}
Vtr2 trim2 0 {0}
Vtr3 trim3 0 {0}
Vtr4 trim4 0 {0}
Vtr5 trim5 0 {vdd}
Vtr6 trim6 0 {0}
Vtr7 trim7 0 {vdd}
* time-step breakpoints every quarter reference period (the B-source clocks below have none;
* without them the step runs into an edge and stalls)
Vbrk brk 0 PULSE(0 1 <<brk_delay>> 20p 20p <<brk_width>> <<brk_period>>)
Rbrk brk 0 1k
* reference: ideal clock whose edges follow its own phase integrator p (reference cycles),
* a frequency offset of STEP_CYC / (STEP_LEN T) for STEP_LEN periods (1.5 cycles over three:
* 3 pi), integrated by the script (benches/red_step.py, ref_edges)
Vref ref 0 PWL(<<ref_pwl>>)
Vp np 0 PWL(<<p_pwl>>)
* oscillator: phase x/10 (output cycles beyond f0 t) integrates Kvco (vctrl - v0); ideal /16
* (off during the operating point, time = 0: nx has no DC path but the 10 GOhm shunt, and at ff
* the operating point failed on it; on within the first ps). The gain saturates 0.1 V from v0
* (tanh: within 0.3 % of the slope for 10 mV), about +-20 % of f0 as a ring's range does, so a
* loop that runs away (a broken pump) ends at a bounded frequency instead of stalling the step.
* C = 1 pF, I = 0.1 pF x Kvco (vctrl - v0), so v(nx) = x / 10; f0 = 4.0 GHz, the frequency at
* which the search found v0
Bx 0 nx I = 1e-13*<<kvco>>*0.1*tanh((v(vctrl)-<<v0>>)/0.1)*min(time*1e12, 1)
Cx nx 0 1e-12
Bdiv div 0 V = {vdd}*0.5*(1+tanh(50*sin(2*pi*(4.000000e+09*(time-<<t0>>) + 10*v(nx))/<<n>>)))
* the detector, pumps and filter as the core connects them: bias (ib0, ib1 from bias_en's bias
* cell), red, pfd, cp_main (trim on trim7..trim0, output on vctrl), cp_amp on the dump node,
* cp_aux, lpf on vctrl
Xbias bias_en ib0 ib1 ib2 vdd 0 bias
Xred ref div up dn en red_en refm divm up2 dn2 vdd 0 red
Xpfd refm divm en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ib0 vctrl dump vbpc vbnc vdd 0 cp_main
Xamp vctrl dump ib1 vdd 0 cp_amp
Xaux up2 dn2 vbpc vbnc vctrl vdd 0 cp_aux
Xlpf vctrl vdd 0 lpf
* wire load on the nets between blocks (specification, "Conditions": 0.15 fF a net), ref and div
* included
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
Cw_dump dump 0 {0.15f*cspread}
Cw_vbpc vbpc 0 {0.15f*cspread}
Cw_vbnc vbnc 0 {0.15f*cspread}
* the loop starts locked: vctrl and the filter's capacitors at v0, the oscillator's phase at 0
.ic <<ic_nodes>> v(nx)=0
* chgtol below a 0.15 fF node's charge (the default stalls the step on the flip-flops' internal
* nodes); a 10 GOhm shunt on every node gives the operating point of the dynamic nodes a DC path
* (70 pA at full swing, below the devices' own leakage at 125 C and a 1 mV droop over 8 ns at
* -40 C)
.option method=trap chgtol=1e-18 rshunt=1e10
.control
* Largest time step 5 ps (red on) or 10 ps (red off) by default: the closed B-source divider
* stalled the step at 20 and 40 ps, and the red-on run at ff at 10 ps (notes on the step bench's
* convergence and on red_step at ff; ngspice has one largest step for a whole run)
tran 5p <<tstop>> 0 <<tmax_ps>>p
set wr_singlescale
set wr_vecnames
option numdgt=12
* the waveforms the script reads: it fails when wave.txt is missing or has under 100 points
wrdata wave.txt v(ref) v(div) v(np) v(nx) v(vctrl) v(up2) v(dn2)
* the run's end marker: kspice fails the run when it is missing (an abort can exit 0)
echo "@@ done 1"
quit
.endc
