* Behavioural stand-in for div8 (debugging only): the Johnson ring s0 <= ~s3, s1 <= s0, s2 <= s1,
* s3 <= s2 in XSPICE flops, reset asserted asynchronously and released through one flop on ck;
* div_p = ~s3, div_n = s3, ck200 = s0 xor s2. 10 ps delays; 1.8 V supply assumed.
.subckt div8 ck rst div_p div_n s0 s1 s2 s3 ck200 vdd vss
Ain [ck rst] [dck drst] bin
* reset synchroniser: asynchronous assert, release on the clock
Async dzero dck drst dzero dr dnr dff
Af0 dn3 dck dzero dr d0 dn0 dff
Af1 d0 dck dzero dr d1 dn1 dff
Af2 d1 dck dzero dr d2 dn2 dff
Af3 d2 dck dzero dr d3 dn3 dff
Ax [d0 d2] dx xor
.model xor d_xor(rise_delay = 5p fall_delay = 5p)
Aout [dn3 d3 d0 d1 d2 d3 dx] [div_p div_n s0 s1 s2 s3 ck200] bout
Azero dzero zero
.model zero d_pulldown(load = 0)
.model bin adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1p fall_delay = 1p)
.model bout dac_bridge(out_low = 0 out_high = 1.8 t_rise = 20p t_fall = 20p)
.model dff d_dff(clk_delay = 20p set_delay = 20p reset_delay = 20p rise_delay = 1p fall_delay = 1p ic = 0)
.ends div8
