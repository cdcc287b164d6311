* Preset bench, settle deck: the template that benches/preset.py (settle_body) fills in; the
* model bench runs it too, with a 0 V source into the ib0 load and a measure of ib0 added (it
* finds the NLd0 line and the linearize line below by their text: keep both as they are).
* Runs the preset with the loop filter and the bias cell (ib2 feeds the preset) from power-up
* (supplies ramped from 0, the filter discharged, uic), the reference an ideal 250 MHz square
* wave with 20 ps edges, through four events one window apart:
*   E1 pre_en rises with pre_sel = 8;  E2 pre_sel 8 -> 14;  E3 pre_sel 14 -> 1;
*   E4 pre_step rises.
* vctrl is written on a grid of 50 points a reference cycle to vctrl.txt; the script averages
* it over each reference cycle and finds each window's final value and settling from it.
* The script fills in:
*   pre_en, s3, s2, s1, s0, pre_step  the controls' PWL points (20 ps edges at the events)
*   tstep, tmax    the waveform's grid (TREF/50) and the largest time step (TREF/20)
*   tstop          the end of the last window
*   tmeas          20 ns before the end, where vend is read (a check that the run got there)
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x), the preset,
* lpf and bias cells and the parents (ring, kavlin_core; the model bench leaves them out) in
* front.
Vvdd vdd 0 pwl(0 0 5n {vdd})
Vref ref 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
Vben ben 0 pwl(0 0 5n {vdd})
Xb ben ib0 ib1 ib2 vdd 0 bias
* the bias cell's other two outputs into diode loads
NLd0 ib0 ib0 0 0 nmos_rvt l=42n nfin=4
NLd1 ib1 ib1 0 0 nmos_rvt l=42n nfin=4
* pre_sel: 8 (1000) from E1, 14 (1110) from E2, 1 (0001) from E3
Ven pre_en 0 pwl(<<pre_en>>)
Vs3 s3 0 pwl(<<s3>>)
Vs2 s2 0 pwl(<<s2>>)
Vs1 s1 0 pwl(<<s1>>)
Vs0 s0 0 pwl(<<s0>>)
Vst pre_step 0 pwl(<<pre_step>>)
Xp vctrl pre_en s3 s2 s1 s0 pre_step ref ib2 vdd 0 preset
Xf vctrl vdd 0 lpf
Cw_vctrl vctrl 0 {0.15f*cspread}
.options method=trap reltol=1e-4 abstol=1e-13
.control
tran <<tstep>> <<tstop>> 0 <<tmax>> uic
linearize v(vctrl)
wrdata vctrl.txt v(vctrl)
meas tran vend find v(vctrl) at=<<tmeas>>
echo "@@ vend $&vend"
.endc
