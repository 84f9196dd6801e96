* Behavioural stand-in for dco_buf (debugging only): an ideal slicer of the tank's difference,
* a smooth tanh edge (about 10 ps at 3.2 GHz) so the time step is not cut at a hard step.
.subckt dco_buf tp tn ck vdd vss
Bck ck vss V = v(vdd, vss) * 0.5 * (1 + tanh(30 * v(tp, tn)))
.ends dco_buf
