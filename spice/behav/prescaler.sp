* Behavioural stand-in for prescaler: passes its input on (the stand-in divider does the whole
* division); swap prescaler and divider together. Not a product cell.
.subckt prescaler in modin modout out vdd vss
Ain [in] [ind] bpre_adc
Abuf ind outd bpre_buf
Aout [outd] [out] bpre_dac
Rmo modout vss 1meg
.model bpre_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model bpre_buf d_buffer(rise_delay=5e-12 fall_delay=5e-12 input_load=0)
.model bpre_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12 input_load=0)
.ends prescaler
