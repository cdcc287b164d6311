* Pump bench deck "dc" (match, amplifier offset and static leak): the template that benches/pump.py fills in.
* cp_main at code 160 with cp_amp on its dump node, ib from ideal 5 uA sources, its output vc
* on an ideal source swept 0.20 to 0.50 V in 50 mV steps: the up current with up held, the down
* current with dn held, dump - vc with both idle (the amplifier's offset). First, at the
* operating point, the idle cp_aux and the disabled preset, each on its own ideal source at v0:
* their static leaks. Then, with vc at v0, a second copy of cp_main and cp_amp biased by the
* transistor bias cell (bias_en = 1, its third output into a second disabled preset), as in the
* loop, on its own ideal source: the up current with up held and the down current with dn held
* (two operating points; the copies carry the same seed's draws, the bias cell its own).
* The script reads every figure; a missing one fails the bench.
* The script replaces each name in double angle brackets:
*   vdd                    VDD of the corner as a number (the sources the sweeps alter and
*                          the trim sources)
*   v0                     the oscillator's 4.0 GHz point at this corner (V)
*   v_lo, v_hi, v_step     the sweep of vc: its first value, its last plus 1 uV, its step
*   print_iu, print_id,    for each sweep point k, the echo of iu<k>, id<k>, os<k>
*   print_os
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) and the seed's
* cell netlist (every transistor with its own delvtrand, or none in the nominal run) in front.
* The sweeps' gmin stepping may pass through a singular-matrix warning (the script tolerates
* it; the measures must still all exist).
Vddd vdd 0 {vdd}
* trim at the power-up code 160 (1010 0000) on trim7..trim0
Vtr0 trim0 0 0
Vtr1 trim1 0 0
Vtr2 trim2 0 0
Vtr3 trim3 0 0
Vtr4 trim4 0 0
Vtr5 trim5 0 <<vdd>>
Vtr6 trim6 0 0
Vtr7 trim7 0 <<vdd>>
Iib0 vdd ibm 5u
Iib1 vdd iba 5u
Iib2 vdd ibp 5u
Vc vs 0 <<v0>>
Vm vs vc 0
* first sweep: up held
Vup up 0 <<vdd>>
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 <<vdd>>
Xcp up upb dn dnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibm vc dump vbpc vbnc vdd 0 cp_main
Xamp vc dump iba vdd 0 cp_amp
* idle cp_aux and the disabled preset, each on its own ideal source at v0
Vca vsa 0 <<v0>>
Vma vsa vca 0
Xaux 0 0 vbpc vbnc vca vdd 0 cp_aux
Vcp vsp 0 <<v0>>
Vmp vsp vcp 0
* the disabled preset: pre_en = 0, pre_sel = 8 (pre_sel3 on vdd), pre_step = 0, ref at 0
Xpre vcp 0 vdd 0 0 0 0 0 ibp vdd 0 preset
Cw_dump dump 0 {0.15f*cspread}
* the copy biased by the transistor bias cell, vc at v0 (up held first)
Vbe bias_en 0 <<vdd>>
Xbias bias_en ibmb ibab ibpb vdd 0 bias
Vcb vsb 0 <<v0>>
Vmb vsb vcb 0
Vupx upx 0 <<vdd>>
Vupbx upbx 0 0
Vdnx dnx 0 0
Vdnbx dnbx 0 <<vdd>>
Xcpb upx upbx dnx dnbx trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibmb vcb dumpb vbpcb vbncb vdd 0 cp_main
Xampb vcb dumpb ibab vdd 0 cp_amp
Vcpb vspb 0 <<v0>>
Xpreb vspb 0 vdd 0 0 0 0 0 ibpb vdd 0 preset
Cw_dumpb dumpb 0 {0.15f*cspread}
.option rshunt=1e10
.control
op
let ia = i(Vma)
let ip = i(Vmp)
echo "@@ leak_aux $&ia"
echo "@@ leak_pre $&ip"
let iub = -i(Vmb)
echo "@@ iu_bias $&iub"
alter Vupx dc = 0
alter Vupbx dc = <<vdd>>
alter Vdnx dc = <<vdd>>
alter Vdnbx dc = 0
op
let idb = i(Vmb)
echo "@@ id_bias $&idb"
dc Vc <<v_lo>> <<v_hi>> <<v_step>>
let iu = -i(Vm)
<<print_iu>>
* second sweep: dn held
alter Vup dc = 0
alter Vupb dc = <<vdd>>
alter Vdn dc = <<vdd>>
alter Vdnb dc = 0
dc Vc <<v_lo>> <<v_hi>> <<v_step>>
let id = i(Vm)
<<print_id>>
* third sweep: both idle
alter Vdn dc = 0
alter Vdnb dc = <<vdd>>
dc Vc <<v_lo>> <<v_hi>> <<v_step>>
let os = v(dump) - v(vc)
<<print_os>>
quit
.endc
