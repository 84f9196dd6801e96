* Behavioural stand-in for dco_core (debugging only): a limiting negative conductance across the
* tank, -g * vl * tanh(v/vl), with g = 5 mS (twice the behavioural coil's 2.5 mS loss), and an ideal
* 1.0 V feed into the centre tap. The code inputs are read but do nothing; fast (the mirror-gate
* filter's bypass) is a port only.
.subckt dco_core tp tn ct en ib0 ib1 ib2 ibias fast vdd vss
Vct ct vss 1.0
Bneg tp tn I = -5m * 0.4 * tanh(v(tp, tn) / 0.4) * (v(en, vss) > 0.9 ? 1 : 0)
Rib ibias vdd 18k
* The fixed tank capacitance that puts band 31, fine 128 at 3.2 GHz with the behavioural banks.
Cfix tp tn 0.743p
.ends dco_core
