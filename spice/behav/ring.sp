* Behavioural stand-in for the ring (the parent ring.sp with its ring_stage and bank cells):
* an XSPICE controlled oscillator. f = fmid(band) (1 + 1.27/V (vctrl - 0.5 VDD)), with
* fmid = 1.3 GHz x 1.12^band: about +19/-19 % over the 0.20 to 0.50 V window. Every phase
* output carries the same square wave (p = osc, n = its complement). Not a product cell.
.subckt ring vctrl band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vdd vss
Bb bcode vss V = 8*u(v(band3)-0.5*v(vdd)) + 4*u(v(band2)-0.5*v(vdd)) + 2*u(v(band1)-0.5*v(vdd)) + u(v(band0)-0.5*v(vdd))
Bf fctl vss V = 1.3*pwr(1.12, v(bcode))*max(0.1, 1 + 1.27*(v(vctrl)-0.5*v(vdd)))
Aosc fctl oscd bring_osc
Ainv oscd oscb bring_inv
Aout [oscd oscb oscd oscb oscd oscb oscd oscb] [p0 n0 p1 n1 p2 n2 p3 n3] bring_dac
.model bring_osc d_osc(cntl_array=[0 0.1 20] freq_array=[1e8 1e8 20e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model bring_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model bring_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12 input_load=0)
.ends ring
