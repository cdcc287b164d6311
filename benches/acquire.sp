* Acquire bench deck (design review RV-2, outside the sign-off): the template that benches/acquire.py fills in.
* The whole transistor core (kavlin_core) from the sequencer's hand-off: the supply ramped from
* 0 V (uic), the filter, vctrl and the preset's step network started at the tap's vctrl and the
* ring in one state of its oscillation (.ic); the enabled preset drives vctrl at tap 8 with the
* reference running until the hand-off, where pre_en falls and en rises (20 ps edges) on a
* falling reference edge; 20 fF on the clock output. The same deck makes the bench's two runs:
* "phase" (en never rises, the run stops at the hand-off) and "acquire" (the whole run). The
* script reads the edges and vctrl from wave.txt; "done" must be printed.
* The script replaces each name in double angle brackets:
*   levels               the static logic levels (N = 16, band, trim 160, pre_sel 8, red_en = 1, or 0 with --red-off,
*                        pre_step = 0, bias_en = 1), one source each, a 1 tied to vdd
*   ramp                 the supply ramp (ps)
*   ref_delay, ref_high  the reference: its first 20 ps edge starts 10 ps before its first
*   tref                 VDD/2 crossing, high for half a period less 20 ps; the period (ns)
*   hand, hand_end       the hand-off's 20 ps edges (ns)
*   ics                  the filter's capacitor nodes and vctrl, and the preset's step network,
*                        at the tap's vctrl
*   ring_ics             the ring's nodes in one state of its oscillation
*   method, options      the loop bench's integration method and options
*   stop                 "stop when time > ..." at the hand-off in the phase run, a comment
*                        line ("*") in the acquire run
*   step, tstop          the time step (ps, also the largest) and the end of the run (ns)
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x), the cell
* netlist and the parents (ring, kavlin_core) in front.
<<levels>>
Vdd vdd 0 PWL(0 0 <<ramp>>p {vdd})
Vref ref 0 PULSE(0 {vdd} <<ref_delay>>n 20p 20p <<ref_high>>n <<tref>>n)
Ven en 0 PWL(0 0 <<hand>>n 0 <<hand_end>>n {vdd})
Vpre pre_en 0 PWL(0 {vdd} <<hand>>n {vdd} <<hand_end>>n 0)
Xcore ref clkout div vctrl n4 n3 n2 n1 n0 band3 band2 band1 band0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 red_en en pre_en pre_sel3 pre_sel2 pre_sel1 pre_sel0 pre_step bias_en vdd 0 kavlin_core
Cload clkout 0 20f
.ic <<ics>> <<ring_ics>>
.option method=<<method>> <<options>>
.control
set num_threads=1
<<stop>>
tran <<step>>p <<tstop>>n 0 <<step>>p uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(ref) v(div) v(clkout) v(vctrl) v(xcore.up2) v(xcore.dn2)
echo "@@ done 1"
quit
.endc
