* Behavioural stand-in for div2_tspc (debugging only): an XSPICE toggle flop, 10 ps delays,
* bridges at mid-supply with 15 ps edges. Assumes a 1.8 V supply.
.subckt div2_tspc ck q qb vdd vss
Ain [ck] [dck] bin
Aff dqb dck dnone dnone dq dqb tff
Aout [dq dqb] [q qb] bout
.model bin adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1p fall_delay = 1p)
.model bout dac_bridge(out_low = 0 out_high = 1.8 t_rise = 15p t_fall = 15p)
.model tff d_dff(clk_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 1p fall_delay = 1p ic = 0)
Anone dnone zero
.model zero d_pulldown(load = 0)
.ends div2_tspc
