* coil_pi: the DCO coil, a pi model outside the drawn block (specification, Conditions: coil).
* 2.0 nH differential, centre-tapped; Q = 10.0 at 3.2 GHz at tt (27 C) with its substrate network
* included (a hair under: the model reads Q = 9.995 between ta and tb at 3.2 GHz, ct open, sub at
* ground). Each half (ta-ct, ct-tb) is a skin ladder: R0 + L0 in series with R1 || L1, so the series
* resistance rises with frequency, Rs(f) = R0 + R1 (w L1)^2 / (R1^2 + (w L1)^2):
*   R0 = 1.1879 Ohm (dc), R1 = 2 R0, L1 = 77.36 pH  ->  Rs(3.2 GHz) = 1.60 R0 (1.08 R0 at 1 GHz,
*   1.52 R0 at 2.89 GHz, 1.68 R0 at 3.52 GHz); L0 = 0.9310 nH so the half reads 1.0 nH at 3.2 GHz.
* The halves are drawn uncoupled (k = 0): the differential inductance is their sum, 2.0 nH; the
* centre tap is fed by a current source, so its common-mode inductance sets nothing here.
* Substrate: 40 fF + 200 Ohm from each end to sub (its loss is in the Q above: the series part alone
* gives Q = 10.26 at 3.2 GHz, the substrate takes it to 9.995).
* Metal: the whole series resistance Rs(f) is scaled by s = coil_r * (1 + 3.3e-3 (T - 27)), coil_r being
* the corner parameter (1.0 tt, 1.1 ss, 0.9 ff) that the corner header defines, 27 C the simulator's
* tnom. So that Rs(f) scales at every frequency and not only at dc, the ladder's R1 and L1 both carry
* the factor (R1 || jwL1 scales by s as a whole); L1's share of the inductance (54.15 pH a half at
* 3.2 GHz) then moves with s, and L0 takes it back (its coil_r term and its tc1), so the differential
* inductance stays 2.0 nH at 3.2 GHz at every corner. At ss (125 C, coil_r 1.1) s = 1.46, Q about 6.9;
* at ff (-40 C, coil_r 0.9) s = 0.70, Q about 14.
* Values solved from the three conditions above (L, Q incl. substrate, Rs ratio at 3.2 GHz).
.subckt coil_pi ta tb ct sub
* half a: ta -> ct
RA0 ta a1 r={1.18793*coil_r} tc1=3.3e-3
LA0 a1 a2 l={0.930960n+54.15p*(1-coil_r)} tc1={-54.15p*coil_r*3.3e-3/(0.930960n+54.15p*(1-coil_r))}
RA1 a2 ct r={2.37587*coil_r} tc1=3.3e-3
LA1 a2 ct l={77.3577p*coil_r} tc1=3.3e-3
* half b: ct -> tb
RB1 ct b2 r={2.37587*coil_r} tc1=3.3e-3
LB1 ct b2 l={77.3577p*coil_r} tc1=3.3e-3
LB0 b2 b1 l={0.930960n+54.15p*(1-coil_r)} tc1={-54.15p*coil_r*3.3e-3/(0.930960n+54.15p*(1-coil_r))}
RB0 b1 tb r={1.18793*coil_r} tc1=3.3e-3
* substrate network at each end: oxide capacitance and substrate spreading resistance
CSA ta sa 40f
RSA sa sub 200
CSB tb sb 40f
RSB sb sub 200
.ends coil_pi
