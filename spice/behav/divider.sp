* Behavioural stand-in for divider: XSPICE d_fdiv by the parameter nbehav (the stand-in does not
* read n<4:0>); swap prescaler and divider together. Not a product cell.
.param nbehav=16
.subckt divider in n4 n3 n2 n1 n0 div vdd vss
Ain [in] [ind] bdiv_adc
Adiv ind divd bdiv_fdiv
Aout [divd] [div] bdiv_dac
.model bdiv_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model bdiv_fdiv d_fdiv(div_factor={nbehav} high_cycles={floor(nbehav/2)} i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model bdiv_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12 input_load=0)
.ends divider
