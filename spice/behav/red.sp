* Behavioural stand-in for red (XSPICE), every delay set. It is also the project's reference for
* the range-extension state machine (architecture section 5):
*   kp = A xor B, A toggles on ref when (ena and k = 0 and UP_d), B toggles on div when
*   (kp and not UP_d); the div-side decision flip-flop H (same sample) masks the delayed div
*   edge from the detector: divm = div_d and not H. km mirrors it with DN, C (on div), D and G
*   (on ref), refm = ref_d and not G. up2 = kp, dn2 = km. ena = en and red_en; ena = 0 clears all.
.subckt red ref div up dn en red_en refm divm up2 dn2 vdd vss
Ain [ref div up dn en red_en] [r d u w e re] bred_adc
Aena [e re] ena bred_and
Arst ena rst bred_inv
* delayed copies: detector outputs for the samplers, ref/div for the masked paths (matched)
Aud u ud bred_dly
Awd w wd bred_dly
Ard r rd bred_dly2
Add d dd bred_dly2
Anud ud nud bred_inv
Anwd wd nwd bred_inv
* k state
Axk [kp km] kany bred_or
Ank kany nk bred_inv
* + side: set on ref, clear (and mask) on div
Asp [ena nk ud] setp bred_and3
Ata [a setp] an bred_xor
Afa an r null rst a ab bred_dff
Aclp [kp nud] clrp bred_and
Atb [b clrp] bn bred_xor
Afb bn d null rst b bb bred_dff
Afh clrp d null rst h hb bred_dff
Akp [a b] kp bred_xor
* - side: set on div, clear (and mask) on ref
Asm [ena nk wd] setm bred_and3
Atc [c setm] cn bred_xor
Afc cn d null rst c cb bred_dff
Aclm [km nwd] clrm bred_and
Atd [dd2 clrm] dn2n bred_xor
Afd dn2n r null rst dd2 dd2b bred_dff
Afg clrm r null rst g gb bred_dff
Akm [c dd2] km bred_xor
* masked, matched paths
Amd [dd hb] dm bred_and
Amr [rd gb] rm bred_and
Aout [rm dm kp km] [refm divm up2 dn2] bred_dac
.model bred_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model bred_dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model bred_and d_and(rise_delay=2e-12 fall_delay=2e-12 input_load=0)
.model bred_and3 d_and(rise_delay=2e-12 fall_delay=2e-12 input_load=0)
.model bred_or d_or(rise_delay=2e-12 fall_delay=2e-12 input_load=0)
.model bred_xor d_xor(rise_delay=2e-12 fall_delay=2e-12 input_load=0)
.model bred_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model bred_dly d_buffer(rise_delay=15e-12 fall_delay=15e-12 input_load=0)
.model bred_dly2 d_buffer(rise_delay=30e-12 fall_delay=30e-12 input_load=0)
.model bred_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12 input_load=0)
.ends red
