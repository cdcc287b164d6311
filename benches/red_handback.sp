* Hand-back bench deck (bench red_handback): the template that benches/red_handback.py fills in.
* It runs the transistor detector and pumps (red, pfd, cp_main, cp_amp, cp_aux, bias) with range
* extension on, on an ideal 250 MHz reference and an ideal divided clock placed edge by edge for
* the hand-back trials (one en-low slot, then the 0.5 T and 1.05 T lags and two cycles at T - d,
* for each lead d), vctrl held at 0.35 V by an ideal source whose current is the pumps' output,
* and writes the waveforms the script reads (wave.txt). The script fills in these placeholders
* (each written below as its name in double angle brackets):
*   en_pwl     en's PWL points (20 ps edges): low from the start to part way into the first
*              trial's first slot, then low over part of each later trial's first slot (a slot
*              with no clock edge), high for the rest of each trial
*   ref_pwl    the reference's PWL points: a 20 ps edge at every reference edge but the en-low
*              slots', each pulse half a period wide
*   div_pwl    the divided clock's PWL points: a 20 ps edge at each divided edge, each pulse
*              T/2 wide (T/4 in the mirror run, whose edges come 0.45 T apart)
*   tstop      one reference period after the last reference slot (s)
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire load) and the cells
* in front.

Vddd vdd 0 {vdd}
Ven en 0 PWL(<<en_pwl>>)
Vre red_en 0 {vdd}
Vbe bias_en 0 {vdd}
Vref ref 0 PWL(<<ref_pwl>>)
Vdiv div 0 PWL(<<div_pwl>>)
* vctrl held by an ideal source: its current is the pumps' output current
Vct vctrl 0 0.35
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
* the detector and pumps as the core connects them: bias (ib0, ib1 from bias_en's bias cell),
* red, pfd, cp_main (trim on trim7..trim0, output on vctrl), cp_amp on the dump node, cp_aux
Xbias bias_en ib0 ib1 ib2 vdd 0 bias
Xred ref div up dn en red_en refm divm up2 dn2 vdd 0 red
Xpfd refm divm en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ib0 vctrl dump vbpc vbnc vdd 0 cp_main
Xamp vctrl dump ib1 vdd 0 cp_amp
Xaux up2 dn2 vbpc vbnc vctrl vdd 0 cp_aux
* wire load on the nets between blocks (specification, "Conditions": 0.15 fF a net)
Cw_refm refm 0 {0.15f*cspread}
Cw_divm divm 0 {0.15f*cspread}
Cw_up up 0 {0.15f*cspread}
Cw_upb upb 0 {0.15f*cspread}
Cw_dn dn 0 {0.15f*cspread}
Cw_dnb dnb 0 {0.15f*cspread}
Cw_up2 up2 0 {0.15f*cspread}
Cw_dn2 dn2 0 {0.15f*cspread}
Cw_ib0 ib0 0 {0.15f*cspread}
Cw_ib1 ib1 0 {0.15f*cspread}
Cw_dump dump 0 {0.15f*cspread}
Cw_vbpc vbpc 0 {0.15f*cspread}
Cw_vbnc vbnc 0 {0.15f*cspread}
* chgtol below a 0.15 fF node's charge (the default stalls the step on the flip-flops' internal
* nodes); a 10 GOhm shunt on every node gives the operating point of the dynamic nodes a DC path
* (70 pA at full swing, below the devices' own leakage at 125 C and a 1 mV droop over 8 ns at
* -40 C)
.option method=trap chgtol=1e-18 rshunt=1e10
.control
* Largest time step 100 ps: between the clocks' edges nothing switches (the pumps hold a steady
* current into the ideal vctrl source; the en-low slot has no edge), so the step there is
* bounded only by this; at the edges the step control and the sources' breakpoints set it.
tran 20p <<tstop>> 0 1.000e-10
set wr_singlescale
set wr_vecnames
option numdgt=12
* the waveforms the script reads: it fails when wave.txt is missing or has under 100 points
wrdata wave.txt v(ref) v(div) v(up) v(up2) v(dn2) i(vct)
* the run's end marker: kspice fails the run when it is missing (an abort can exit 0)
echo "@@ done 1"
quit
.endc
