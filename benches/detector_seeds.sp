* Detector bench deck "seeds" (row detector_delay_match): the template that benches/detector.py fills in.
* The transistor red and pfd under mismatch (design review RV-9): one copy of both cells for
* each of the seeds 1 to 30, every transistor line carrying its own delvtrand draw (Gaussian,
* sigma 10 mV), all copies driven by one ideal ref and div with div on ref (the same PWL). en
* rises on the falling reference edge after the first; the script reads the refm/divm delays of
* each copy at the two reference edges after that from seeds.txt.
* The script replaces each name in double angle brackets:
*   en_pwl       PWL points of en
*   clock_pwl    PWL points of ref and of div: three rising edges a reference period apart
*   cells        the seeds' copies of the cells (red_sN, pfd_sN)
*   seeds        each seed's instances Xr<N> and Xp<N> of its copies, with their loads: 0.6 fF
*                plus wire on the pfd outputs and red's up2/dn2, wire on refm and divm
*   tstop        a quarter period after the last reference edge
*   vectors      refm and divm of every seed, written after v(ref) v(div) in that order
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) in front; the
* deck holds no other cell. Its operating point (30 copies, -40 C at ff) may pass through a
* singular-matrix warning in gmin stepping before the transient operating point converges:
* the script tolerates that warning, and the edges must all exist.
Vddd vdd 0 {vdd}
Ven en 0 PWL(<<en_pwl>>)
Vre red_en 0 {vdd}
Vref ref 0 PWL(<<clock_pwl>>)
Vdiv div 0 PWL(<<clock_pwl>>)
Cw_ref ref 0 {0.15f*cspread}
Cw_div div 0 {0.15f*cspread}
<<cells>>
<<seeds>>
* chgtol below a 0.15 fF node's charge (the default stalls the step on the flip-flops' internal
* nodes); a 10 GOhm shunt on every node gives the dynamic nodes' operating point a DC path
.option method=trap chgtol=1e-18 rshunt=1e10
.control
tran 5p <<tstop>> 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata seeds.txt v(ref) v(div) <<vectors>>
echo "@@ done 1"
quit
.endc
