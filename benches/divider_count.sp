* Divider bench deck: the template that benches/divider.py (deck) fills in, one run a frequency.
* Runs the transistor prescaler (TSPC 2/3) and divider together, wired as at the top, from an
* ideal clock through two minimum inverters, with N written by a behavioural register on div's
* rising edge; trap, 50 steps an input cycle and no step above the corner's largest, from 0 V
* supplies (uic). The waveform (div, clkout, the supply current and the ammeter's) is written
* to wave.txt: the script counts the clkout edges in each div period from it, and takes the
* power, the input charge and div's high time from it at 4.0 GHz.
* The script fills in:
*   f_ghz            the input frequency (in the comment below)
*   tramp            the supplies' ramp (10 time steps)
*   tdelay, tedge    the clock's delay (20 time steps) and its edges (on the step grid)
*   thigh, tin       the clock's high time and its period
*   rq0 .. rq4       the requests' PWL points: N's bits stepping through 10, 11, ..., 16, 10
*   ic0 .. ic4       the register's start-up value: the bits of the first N
*   vh               VDD/2, the adc bridge's threshold and the measure's level
*   reg_delay        the register's clock delay (5 input cycles)
*   tstep, tstop     the time step and the run's end
* kspice puts the corner header (models, .temp, vdd, rspread, cspread, wire_x) and the two
* cells in front.
* divider bench, <<f_ghz>> GHz input
* supplies ramp up from 0 (uic): the flip-flop loops have no single operating point
Vdd vdd 0 pwl(0 0 <<tramp>> {vdd})   $ prescaler and divider supply (measured)
Vdrv vdrv 0 pwl(0 0 <<tramp>> {vdd}) $ driver, load and register supply
Vck ck 0 pulse(0 {vdd} <<tdelay>> <<tedge>> <<tedge>> <<thigh>> <<tin>>)
* two minimum inverters give clkout realistic edges
Nd1p ckb ck vdrv vdrv pmos_rvt l=21n nfin=2
Nd1n ckb ck 0 0 nmos_rvt l=21n nfin=2
Nd2p clkd ckb vdrv vdrv pmos_rvt l=21n nfin=2
Nd2n clkd ckb 0 0 nmos_rvt l=21n nfin=2
Cw_ckb ckb 0 {0.15f*cspread}
Cw_clkd clkd 0 {0.15f*cspread}
Vamm clkd clkout 0                       $ ammeter: the prescaler's input charge
Xpsc clkout div modout pout vdd 0 prescaler
Xdiv pout n4 n3 n2 n1 n0 div vdd 0 divider
Cw_clkout clkout 0 {0.15f*cspread}
Cw_div div 0 {0.15f*cspread}
Cw_modout modout 0 {0.15f*wire_x*cspread}  $ the prescaler's nets: its wire load
Cw_pout pout 0 {0.15f*wire_x*cspread}
* the detector's input: one minimum inverter on div
Nlp divl div vdrv vdrv pmos_rvt l=21n nfin=2
Nln divl div 0 0 nmos_rvt l=21n nfin=2
Cw_divl divl 0 {0.15f*cspread}
* N register: requests rq<4:0> taken on div's rising edge, 5 input cycles later
Vrq0 rq0 0 pwl(<<rq0>>)
Aq0 rqd0 divd null null nd0 null nreg<<ic0>>
Cw_n0 n0 0 {0.15f*cspread}
Vrq1 rq1 0 pwl(<<rq1>>)
Aq1 rqd1 divd null null nd1 null nreg<<ic1>>
Cw_n1 n1 0 {0.15f*cspread}
Vrq2 rq2 0 pwl(<<rq2>>)
Aq2 rqd2 divd null null nd2 null nreg<<ic2>>
Cw_n2 n2 0 {0.15f*cspread}
Vrq3 rq3 0 pwl(<<rq3>>)
Aq3 rqd3 divd null null nd3 null nreg<<ic3>>
Cw_n3 n3 0 {0.15f*cspread}
Vrq4 rq4 0 pwl(<<rq4>>)
Aq4 rqd4 divd null null nd4 null nreg<<ic4>>
Cw_n4 n4 0 {0.15f*cspread}
Arq [rq0 rq1 rq2 rq3 rq4 div] [rqd0 rqd1 rqd2 rqd3 rqd4 divd] adcn
Anq [nd0 nd1 nd2 nd3 nd4] [n0 n1 n2 n3 n4] dacn
.model adcn adc_bridge(in_low=<<vh>> in_high=<<vh>> rise_delay=1e-12 fall_delay=1e-12)
.model dacn dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
* the register's flip-flop, starting at 0 (nreg0) or 1 (nreg1)
.model nreg0 d_dff(clk_delay=<<reg_delay>> set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model nreg1 d_dff(clk_delay=<<reg_delay>> set_delay=1e-12 reset_delay=1e-12 ic=1 rise_delay=1e-12 fall_delay=1e-12)
.option method=trap
.save v(div) v(clkout) i(vdd) i(vamm)
.tran <<tstep>> <<tstop>> 0 <<tstep>> uic
.control
run
wrdata wave.txt v(div) v(clkout) i(vdd) i(vamm)
* a div edge the script can start from (kspice fails the run when it is missing; the script
* fails it when wave.txt is not written)
meas tran t_div2 when v(div)=<<vh>> rise=2
echo "@@ t_div2 $&t_div2"
.endc
