* Behavioural stand-in for cml_buf (debugging only): an ideal limiting differential stage,
* 0.4 V peak a side around vdd - 0.4 V, from a 100 Ohm source.
.subckt cml_buf inp inn outp outn ibias vdd vss
Bp xp vss V = v(vdd, vss) - 0.4 + 0.4 * tanh(5 * v(inp, inn))
Bn xn vss V = v(vdd, vss) - 0.4 - 0.4 * tanh(5 * v(inp, inn))
Rp xp outp 100
Rn xn outn 100
Ribias ibias vss 10k
.ends cml_buf
