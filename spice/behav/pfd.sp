* Behavioural stand-in for pfd (XSPICE). Not a product cell: it closes the loop before the
* transistor detector exists, and every delay is set (XSPICE defaults to 1 ns).
* Two D flip-flops (D = 1) clocked by refm and divm; reset = (UP and DN) or not en, after the
* AND gate's 10 ps, so the reset pulse is about 20 ps.
.subckt pfd refm divm en up upb dn dnb vdd vss
Ain [refm divm en] [r d e] bpfd_adc
Aone one bpfd_one
Afu one r null rst u ub bpfd_dff
Afd one d null rst w wb bpfd_dff
Aand [u w] both bpfd_and
Ainv e eb bpfd_inv
Aor [both eb] rst bpfd_or
Aout [u ub w wb] [up upb dn dnb] bpfd_dac
.model bpfd_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model bpfd_one d_pullup(load=0)
.model bpfd_dff d_dff(clk_delay=8e-12 set_delay=8e-12 reset_delay=8e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model bpfd_and d_and(rise_delay=10e-12 fall_delay=10e-12 input_load=0)
.model bpfd_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model bpfd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model bpfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12 input_load=0)
.ends pfd
