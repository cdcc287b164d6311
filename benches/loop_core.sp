* Loop bench deck, the whole core: the template that benches/loop.py fills in (core_deck).
* kavlin_core at N = 16 from a supply ramp (uic), no sequencer: its static inputs are ideal
* levels, vctrl is held at a start value through an ideal switch until 2 ns before en. The loop
* bench runs it four times with the same stop time, so that the divider powers up alike:
*   phase, phase_rel  the loop open (reference and en at 0, vctrl held to the end), stopped at
*                     the phase run's length: the divider's phase and the core's frequency;
*   locked            held 1000 ppm above the lock point, the reference's edges placed on the
*                     divider's (phase_rel's), en raised on a falling reference edge, vctrl
*                     released 2 ns before it; the pull-in check, then the lock window, stopped
*                     1 ns after its last reference edge;
*   step              held at the first phase run's vctrl, the reference's edges on that run's
*                     divider edges, released 2 ns before en; the settling cycles, the pre-step
*                     window, the 100 ps step and its 125 cycles, stopped 1 ns after the last.
* The script fills in:
*   band0 .. trim7    each static input below: vdd for a 1, 0 for a 0 (a 1 follows the
*                     supply's ramp): N = 16, the searched band, trim 160 (the power-up code),
*                     pre_sel 8, red_en = 1, pre_en = pre_step = 0, bias_en = 1
*   ramp_ps           the supply's ramp from 0 V (ps): the run starts from 0 V (uic), since
*                     the divider's flip-flops have no operating point
*   ref               the reference: 0 (phase runs), or a PWL whose rising edges cross VDD/2 at
*                     the placed times (20 ps edges, half a period high)
*   en                en: 0 (phase runs), or a PWL rising in 20 ps at the chosen time
*   vhold             vctrl's start value (V), held through Shold
*   t_rel, t_rel_end  the switch's opening (ns): 2 ns before en, or after the stop time (the
*                     phase runs: held to the end)
*   ic_filter         .ic of the filter's capacitor nodes and of the disabled preset's
*                     trim-step network (c, m, fb) at vctrl's start value: they sit there in
*                     steady state, and from 0 V the preset's first transfer would pull vctrl
*                     down by about 30 mV
*   ic_ring           .ic of the ring's nodes in one state of its oscillation (from all nodes at
*                     0 V the ring can stay stuck, seen at ff)
*   method, options   .option: gear, the loop bench's rshunt (or KAVLIN_LOOP_OPTIONS while
*                     designing), and the bench's ff options (none at present)
*   stop_end          the phase runs' `stop when` at their length, else a comment line
*   stop_check        the locked run's `stop when` at the pull-in check, else a comment line
*   tstep, tstop      the largest step and print step (ps: 5, 2.5 at ff), the common stop
*                     time (ns)
*   check             the locked run's pull-in check (the lines after the transient), else a
*                     comment line
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x), the cells and
* the parents (ring, kavlin_core) in front.

* static inputs of the core, from ideal levels
Vband0 band0 <<band0>> 0
Vband1 band1 <<band1>> 0
Vband2 band2 <<band2>> 0
Vband3 band3 <<band3>> 0
Vbias_en bias_en <<bias_en>> 0
Vn0 n0 <<n0>> 0
Vn1 n1 <<n1>> 0
Vn2 n2 <<n2>> 0
Vn3 n3 <<n3>> 0
Vn4 n4 <<n4>> 0
Vpre_en pre_en <<pre_en>> 0
Vpre_sel0 pre_sel0 <<pre_sel0>> 0
Vpre_sel1 pre_sel1 <<pre_sel1>> 0
Vpre_sel2 pre_sel2 <<pre_sel2>> 0
Vpre_sel3 pre_sel3 <<pre_sel3>> 0
Vpre_step pre_step <<pre_step>> 0
Vred_en red_en <<red_en>> 0
Vtrim0 trim0 <<trim0>> 0
Vtrim1 trim1 <<trim1>> 0
Vtrim2 trim2 <<trim2>> 0
Vtrim3 trim3 <<trim3>> 0
Vtrim4 trim4 <<trim4>> 0
Vtrim5 trim5 <<trim5>> 0
Vtrim6 trim6 <<trim6>> 0
Vtrim7 trim7 <<trim7>> 0
* the supply from a ramp; the reference and en
Vdd vdd 0 PWL(0 0 <<ramp_ps>>p {vdd})
Vref ref 0 <<ref>>
Ven en 0 <<en>>
* the core, its output loaded by 20 fF of clock tree
Xcore ref clkout div vctrl n4 n3 n2 n1 n0 band3 band2 band1 band0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 red_en en pre_en pre_sel3 pre_sel2 pre_sel1 pre_sel0 pre_step bias_en vdd 0 kavlin_core
Cload clkout 0 20f
* vctrl held at its start value through an ideal switch until t_rel, so the start-up of the
* blocks (uic) cannot move it; then the loop owns it
Vhold hold 0 <<vhold>>
Shold vctrl hold hctl 0 swhold
Vhctl hctl 0 PWL(0 1 <<t_rel>>n 1 <<t_rel_end>>n 0)
.model swhold sw(vt=0.5 vh=0 ron=10 roff=1e15)
.ic <<ic_filter>> <<ic_ring>>
.option method=<<method>> <<options>>
.control
set num_threads=1
<<stop_end>>
<<stop_check>>
tran <<tstep>>p <<tstop>>n 0 <<tstep>>p uic
* The locked run's pull-in check, where its first stop ends the transient: the divider's
* frequency over the 8 periods after the check's measuring start, at VDD/2, in ppm above
* N fref (pull_ppm; a missing edge fails the run). Below the check's limit the run drops its
* stops, stops again 1 ns after its last reference edge and goes on (`resume`);
* else it ends there and prints pull_stop (an open loop keeps the release offset)
<<check>>
* the waveform for the script, which reads the columns by position: time, ref, div, clkout,
* vctrl, up2, dn2, the supply's current, up, upb, dn, dnb
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(ref) v(div) v(clkout) v(vctrl) v(xcore.up2) v(xcore.dn2) i(vdd) v(xcore.up) v(xcore.upb) v(xcore.dn) v(xcore.dnb)
echo "@@ done 1"
rusage all
quit
.endc
