* coil_pi: the DCO coil, a pi model outside the drawn block (specification, Conditions: coil).
* 2.0 nH differential, centre-tapped; Q = 10.0 at 3.2 GHz at tt (27 C) with its substrate network
* included (a hair under: the model reads Q = 9.995 between ta and tb at 3.2 GHz, ct open, sub at
* ground). Each half (ta-ct, ct-tb) is a skin ladder: R0 + L0 in series with R1 || L1, so the series
* resistance rises with frequency, Rs(f) = R0 + R1 (w L1)^2 / (R1^2 + (w L1)^2):
*   R0 = 1.1879 Ohm (dc), R1 = 2 R0, L1 = 77.36 pH  ->  Rs(3.2 GHz) = 1.60 R0 (1.08 R0 at 1 GHz,
*   1.52 R0 at 2.89 GHz, 1.68 R0 at 3.52 GHz); L0 is drawn as LAM + LA0 (half a) and LB0 + LBM
*   (half b), and a half's series inductance at 3.2 GHz, L0 and the ladder's 54.15 pH, plus the mutual
*   inductance M reads 0.9851 nH as seen differentially, so that with the substrate network the
*   differential inductance reads 2.0 nH.
* The halves are coupled (design review, Review of the loop at every corner, T5; architecture, Blocks,
* ports and budgets: coil_pi):
* k = 0.6 between the halves' whole series inductance at 3.2 GHz, the middle of the 0.5-0.7 at which a
* centre-tapped (symmetric, interleaved) spiral's halves couple; a 2 nH differential coil at 3.2 GHz is
* a two- to three-turn spiral of that kind. No field solver is on this machine, so k is not drawn from a
* layout: 0.6 is chosen, not extracted. With L_h the half's inductance and M = k L_h:
*   differential (ta-tb, ct open):        2 (L_h + M) = 2 x 0.9851 nH, as before (M = 0.36942 nH,
*                                          L_h = 0.61569 nH); the differential impedance at every
*                                          frequency, and so the differential Q, are unchanged
*   common mode (ta and tb tied, to ct):  (L_h - M) / 2 = 0.1231 nH, against 0.4926 nH with the halves
*                                          uncoupled (k = 0, the model before): four times lower
*                                          (an .ac of the model with its substrate network at tt, sub at
*                                          ground, reads 0.1235 against 0.5000 nH at 3.2 GHz and 0.1113
*                                          against 0.5065 nH at 6.4 GHz; the differential 2.000 nH and
*                                          Q 9.995 at 3.2 GHz the same to seven digits).
* The centre tap is fed by the DAC's current, so little of the pair's current at twice the carrier flows
* through the coil: ct follows the tank's own common mode (the even harmonics of each side's clipped
* swing) and the coil adds its drop to it. Own transients of the DCO bench's deck at tt (the drawn
* block's extraction, band 32, fine 128, current code 7; 200 ns, trap, 5 ps) read that drop, ct minus
* (tp + tn) / 2, at 1.11 mV at 2 f0 with k = 0 and 0.25 mV with k = 0.6; ct's peak-to-peak 51.7 and
* 45.2 mV; the trough of tp 16.1 and 16.0 mV (at ff: 2.24 and 0.51 mV, 127.8 and 81.4 mV, -18.4 and
* -18.9 mV). The trough is the pair's (its VGS sets the common mode, the amplitude the rest: review T1),
* not this inductance's.
* Which part of a half carries the coupling is a modelling choice: LAM and LBM (0.49256 nH each, fixed)
* couple at 0.75 (M = 0.75 x 0.49256 = 0.36942 nH); the ladder's internal inductance and LA0/LB0 stay
* uncoupled, so that the corner terms below (which move LA0/LB0 and L1) leave M fixed at every corner.
* Substrate: 40 fF + 200 Ohm from each end to sub (its loss is in the Q above: the series part alone
* gives Q = 10.26 at 3.2 GHz, the substrate takes it to 9.995).
* Metal: the whole series resistance Rs(f) is scaled by s = coil_r * (1 + 3.3e-3 (T - 27)), coil_r being
* the corner parameter (1.0 tt, 1.1 ss, 0.9 ff) that the corner header defines, 27 C the simulator's
* tnom. So that Rs(f) scales at every frequency and not only at dc, the ladder's R1 and L1 both carry
* the factor (R1 || jwL1 scales by s as a whole); L1's share of the inductance (54.15 pH a half at
* 3.2 GHz) then moves with s, and L0 takes it back (LA0's and LB0's coil_r term and tc1; they stay
* 44-85 pH from ss at 125 C to ff at -40 C), so the differential inductance stays 2.0 nH at 3.2 GHz at every corner.
* At ss (125 C, coil_r 1.1) s = 1.46, Q about 6.9; at ff (-40 C, coil_r 0.9) s = 0.70, Q about 14.
* Values solved from the three conditions above (L, Q incl. substrate, Rs ratio at 3.2 GHz) and k.
.subckt coil_pi ta tb ct sub
* half a: ta -> ct
RA0 ta a1 r={1.18793*coil_r} tc1=3.3e-3
* the coupled part (KAB): 0.36942 nH / 0.75
LAM a1 a3 0.492555n
* the rest of the half's series inductance (0.93096 - 0.49256 - 0.36942 nH) with the corner terms
LA0 a3 a2 l={0.0689888n+54.15p*(1-coil_r)} tc1={-54.15p*coil_r*3.3e-3/(0.0689888n+54.15p*(1-coil_r))}
RA1 a2 ct r={2.37587*coil_r} tc1=3.3e-3
LA1 a2 ct l={77.3577p*coil_r} tc1=3.3e-3
* half b: ct -> tb
RB1 ct b2 r={2.37587*coil_r} tc1=3.3e-3
LB1 ct b2 l={77.3577p*coil_r} tc1=3.3e-3
LB0 b2 b3 l={0.0689888n+54.15p*(1-coil_r)} tc1={-54.15p*coil_r*3.3e-3/(0.0689888n+54.15p*(1-coil_r))}
* the coupled part, its first node towards ct: a differential current (ta -> ct -> tb) enters both
* dotted ends, so M adds to the differential inductance and subtracts from the common mode's
LBM b3 b1 0.492555n
RB0 b1 tb r={1.18793*coil_r} tc1=3.3e-3
* the halves' coupling: k = 0.6 of the whole half at 3.2 GHz (the header), 0.75 of LAM and LBM
KAB LAM LBM 0.75
* substrate network at each end: oxide capacitance and substrate spreading resistance
CSA ta sa 40f
RSA sa sub 200
CSB tb sb 40f
RSB sb sub 200
.ends coil_pi
