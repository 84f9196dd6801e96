* Behavioural stand-in for dco_coarse (debugging only): six ideal switched differential capacitors,
* binary from 15.5 fF differential (about 10 MHz a code at 3.2 GHz with the behavioural coil).
* Each bit: 2C from tp, an ideal switch, 2C to tn, the floating plates held at vss by 1 MOhm.
.subckt dco_coarse tp tn c0 c1 c2 c3 c4 c5 vss
.param cu = 15.5f
X0 tp tn c0 vss cbit c = {cu}
X1 tp tn c1 vss cbit c = {2 * cu}
X2 tp tn c2 vss cbit c = {4 * cu}
X3 tp tn c3 vss cbit c = {8 * cu}
X4 tp tn c4 vss cbit c = {16 * cu}
X5 tp tn c5 vss cbit c = {32 * cu}
.ends dco_coarse

.subckt cbit tp tn ctl vss c = 1f
Ca tp a {2 * c}
Cb tn b {2 * c}
S1 a b ctl vss swbit
Ra a vss 1meg
Rb b vss 1meg
.model swbit sw(vt = 0.9 vh = 0 ron = 1 roff = 1e12)
.ends cbit
