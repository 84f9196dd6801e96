* Behavioural stand-in for bbpd (debugging only): an ideal sampler of div_p on the reference's rising
* edge, retimed on its falling edge; bb = 1 when div_p was already high (divider early).
.subckt bbpd ck inp inn bb vdd vss
Ain [ck inp] [dck dinp] bin
Ainv dck dckb inv
.model inv d_inverter(rise_delay = 1p fall_delay = 1p)
Asamp dinp dck dzero dzero dq dqb dff
Aret dq dckb dzero dzero dbb dbbb dff
Aout [dbb] [bb] bout
Azero dzero zero
.model zero d_pulldown(load = 0)
.model bin adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1p fall_delay = 1p)
.model bout dac_bridge(out_low = 0 out_high = 1.8 t_rise = 20p t_fall = 20p)
.model dff d_dff(clk_delay = 20p set_delay = 20p reset_delay = 20p rise_delay = 1p fall_delay = 1p ic = 0)
.ends bbpd
