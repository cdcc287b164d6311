* jitter bench, loop noise deck: cp_main (trim code @TRIM@) with cp_amp on its dump node, cp_aux
* (idle), the bias cell and the loop filter lpf, vctrl held at the lock point @VCTRL@ V by an
* ideal source whose current is read through a unit transresistance (H, noiseless) as v(o).
* 1. operating points with up alone and down alone on: the pump current Icp (the lock point's).
* 2. .noise of the short-circuit noise current into vctrl, every device's contribution written:
*    both pumps' switches steered to vctrl (up = dn = 1: the reset overlap of every locked
*    cycle) to loop_on.raw, and both steered to the dump node (the rest of the cycle) to
*    loop_off.raw.  The filter resistor's noise is there as the current its branch drives into
*    the held vctrl.  .options sparse: KLU breaks .noise on this kit.
Vdd vdd 0 {vdd}
Vben ben 0 {vdd}
Xb ben ib0 ib1 ib2 vdd 0 bias
Vib ib0 ibm 0
* the preset's input stands in as a diode (the preset cell is disabled in lock and not simulated)
NLd2 ib2 ib2 0 0 nmos_rvt l=42n nfin=4
Xm up upb dn dnb t7 t6 t5 t4 t3 t2 t1 t0 ibm vc dump vbpc vbnc vdd 0 cp_main
Xa vc dump ib1 vdd 0 cp_amp
Xx up2 dn2 vbpc vbnc vc vdd 0 cp_aux
Xl vc vdd 0 lpf
Cw_dump dump 0 {0.15f*cspread}
Cw_vbpc vbpc 0 {0.15f*cspread}
Cw_vbnc vbnc 0 {0.15f*cspread}
Cw_ib0 ib0 0 {0.15f*cspread}
Cw_ib1 ib1 0 {0.15f*cspread}
Vt7 t7 0 @T7@
Vt6 t6 0 @T6@
Vt5 t5 0 @T5@
Vt4 t4 0 @T4@
Vt3 t3 0 @T3@
Vt2 t2 0 @T2@
Vt1 t1 0 @T1@
Vt0 t0 0 @T0@
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vup2 up2 0 0
Vdn2 dn2 0 0
Vh vc 0 @VCTRL@
Ho o 0 Vh 1
Vin in 0 dc 0 ac 1
Rin in 0 1k
.options sparse
* the idle second pump's internal nodes start where it idles (up2b high, the up stack near vdd,
* the down stack near vss): at tt in the clean-clone run of 3f1c735, with vctrl 0.24 mV away
* from the bench's own run, the operating point's gmin stepping met a singular matrix at
* xx.up2b without it; with the stack nodes started exactly at the rails, the merged parallel
* instances of cp_main (kspice) met one at the sink Na, whose drain, source and bulk then sit at
* one voltage: so each starts 1 mV inside its rail. The operating point is the same in all three
* (iup 41.0343 uA)
.nodeset v(xx.up2b)={vdd} v(xx.ps)={vdd-1m} v(xx.pm)={vdd-1m} v(xx.nm)=1m v(xx.ns)=1m
.control
set num_threads=1
set filetype=ascii
* up alone: the current the pump sources into vctrl (it flows on into Vh)
alter vup dc=@VDD@
alter vupb dc=0
op
let iup = i(vh)
let ib = i(vib)
echo "@@ iup $&iup"
echo "@@ ib0 $&ib"
* down alone
alter vup dc=0
alter vupb dc=@VDD@
alter vdn dc=@VDD@
alter vdnb dc=0
op
let idn = -i(vh)
echo "@@ idn $&idn"
* both on (the reset overlap)
alter vup dc=@VDD@
alter vupb dc=0
destroy all
noise v(o) Vin dec @NPD@ @FLO@ @FHI@ 1
setplot noise1
write loop_on.raw
destroy all
* both off (the rest of the locked cycle)
alter vup dc=0
alter vupb dc=@VDD@
alter vdn dc=0
alter vdnb dc=@VDD@
noise v(o) Vin dec @NPD@ @FLO@ @FHI@ 1
setplot noise1
write loop_off.raw
echo "@@ done 1"
quit
.endc
