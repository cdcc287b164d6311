* Model block measurement, the oscillator's table: the template that benches/lib/modelrun.py
* fills in (osc_deck, for osc_table). One transient of the oscillator (ring + bank + d2s +
* 21 fF) at one band, with vctrl held at each of its levels in turn (10 ps ramps between them);
* the script takes each level's frequency from the output's VDD/2 crossings after the level
* settles, from the waveform this deck writes (the model bench's tables and the loop bench's
* model step).
* The script fills in: band0 .. band3 (vdd for a 1, 0 for a 0), vctrl_pwl (the PWL of the
* levels: a variable number of points, each level as long as its settling and measured cycles
* need at a low guess of its frequency), cload (the output's load), method and options
* (.option: the transistor loop's method, design review RV-8, and rshunt), tstep (ps: the
* largest step and print step, the loop's), tstop (s: the end of the last level) and band (the
* waveform file's name).
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x), the cells and
* the ring parent in front.

* band<3:0> (1 = vdd) and vctrl from ideal sources
Vband0 band0 <<band0>> 0
Vband1 band1 <<band1>> 0
Vband2 band2 <<band2>> 0
Vband3 band3 <<band3>> 0
Vdd vdd 0 {vdd}
Vct vctrl 0 PWL(<<vctrl_pwl>>)
* ring (with its banks) and d2s on p3/n3; 20 fF clock-tree load plus 1 fF of the prescaler's
* input
Xring vctrl band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vdd 0 ring
Xd2s p3 n3 out vdd 0 d2s
Cload out 0 <<cload>>
* a 6 fC current pulse into p0, so the ring leaves its balanced operating point at once (the
* run starts from the operating point)
Ik 0 p0 PULSE(0 200u 0 5p 5p 30p 1)
.option method=<<method>> <<options>>
.control
set num_threads=1
tran <<tstep>>p <<tstop>> 0 <<tstep>>p
* the output for the script (a level with too few crossings of either polarity fails the run)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata osc_b<<band>>.txt v(out)
echo "@@ done 1"
quit
.endc
