* Behavioural stand-in for bbpd (debugging only): a continuous track-and-hold of div_p that closes on
* the reference's rising edge (a conductance of 1 mS into 10 fF while ck is low, shut smoothly as ck
* crosses mid-supply), so the decision has no time-step quantisation; the held level against
* mid-supply is the decision, retimed on the reference's falling edge. bb = 1 when div_p was already
* high (divider early). 1.8 V supply assumed.
.subckt bbpd ck inp inn bb vdd vss
Btrk vss h I = (v(inp, vss) - v(h, vss)) * 1m * 0.5 * (1 - tanh(50 * (v(ck, vss) - 0.9)))
Ch h vss 10f
Bdec dec vss V = v(h, vss) > 0.9 ? 1.8 : 0
Ain [ck dec] [dck ddec] bin
Ainv dck dckb inv
.model inv d_inverter(rise_delay = 1p fall_delay = 1p)
Aret ddec dckb dzero dzero dbb dbbb dff
Aout [dbb] [bb] bout
Azero dzero zero
.model zero d_pulldown(load = 0)
.model bin adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1p fall_delay = 1p)
.model bout dac_bridge(out_low = 0 out_high = 1.8 t_rise = 20p t_fall = 20p)
.model dff d_dff(clk_delay = 20p set_delay = 20p reset_delay = 20p rise_delay = 1p fall_delay = 1p ic = 0)
.ends bbpd
