* Behavioural stand-in for ref_rx (debugging only): AC coupling (1 pF, 100 kOhm to 0.9 V) and an
* ideal slicer with a smooth 20 ps edge.
.subckt ref_rx in ck vdd vss
Cc in x 1p
Rb x mid 100k
Vmid mid vss 0.9
Bck ck vss V = v(vdd, vss) * 0.5 * (1 + tanh(40 * (v(x, vss) - 0.9)))
.ends ref_rx
