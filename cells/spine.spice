* spine: the 800 MHz clock spine, from the divider node `in` to the four endpoints ep0..ep3.
* A two-stage tap driver, then an H-tree on met4 with an inverter repeater at the start of every
* 0.5 mm: trunk 1.0 mm (two 0.5 mm pieces), two arms of 1.0 mm (two pieces each), four legs of
* 0.5 mm; 2.5 mm of wire and six inversions from `in` to each endpoint (an even count, so each
* endpoint is in phase with `in`, and each stage's rise/fall error is undone by the next one's).
* Every path from `in` to an endpoint sees the same devices, wires and loads: the systematic skew is
* 0 by construction. The endpoint loads (100 fF each) are the bench's, not the cell's.
*
* Wire: met4, 1.0 um wide, as distributed RC, 10 segments a mm (five 0.1 mm pi sections a 0.5 mm
* piece). Values from the kit's magic technology file (sky130A.tech, extraction style (), the
* same as the technology LEF sky130_fd_sc_hd__nom.tlef): sheet 0.047 Ohm/sq, area 8.42 aF/um^2,
* fringe (perimeter) 36.68 aF/um per edge; a wire over the substrate, neighbours kept away.
* Per 0.1 mm at 1.0 um: R = 4.7 Ohm, C = (8.42 + 2 x 36.68) aF/um x 100 um = 8.18 fF.
* The cell's parameters rsq, carea, cperim carry those nominal values; a bench may pass the kit's
* corner values (styles (hrhc): 0.056, 10.7, 42.40; (lrlc): 0.038, 7.28, 32.39).
* Width: the wire's capacitance is mostly fringe, so 1.0 um costs only 8 % more C than the 0.3 um
* minimum while cutting R 3.3x (47 Ohm/mm); the wire's own RC (<1 ps a piece) is then negligible
* against the repeater's, and width spread and current density (~0.2 mA mean) are no concern.
*
* Devices: single-finger units (nf = 1) repeated with m; the kit's `mult` only scales mismatch, so
* both are set. Split fingers (nf > 1) of some widths fail the kit's BSIM4 parameter check at ff.
.subckt spine in ep0 ep1 ep2 ep3 vdd vss rsq=0.047 carea=8.42e-18 cperim=36.68e-18

* one inverter: m units of nfet wn/0.15 and pfet wp/0.15; minimum length for speed; the callers
* set wp = 2.2-2.25 x wn for near-equal rise and fall: the spine's own duty error (endpoint duty
* less input duty) is +0.2 to +0.5 % at tt, ss, ff with an ideal 50 % input (an earlier form of the spine bench), no mismatch
.subckt spine_inv a y vdd vss wn=1 wp=2 m=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 mult={m} m={m} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ pull-up, size from the caller
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 mult={m} m={m} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ pull-down, size from the caller
.ends spine_inv

* 0.5 mm of met4: five pi sections of 0.1 mm (rs, cs for 0.1 mm), 10 segments a mm
.subckt spine_w05 a b vss rs=4.7 cs=8.18e-15
R1 a n1 {rs}
R2 n1 n2 {rs}
R3 n2 n3 {rs}
R4 n3 n4 {rs}
R5 n4 b {rs}
C0 a vss {cs/2}
C1 n1 vss {cs}
C2 n2 vss {cs}
C3 n3 vss {cs}
C4 n4 vss {cs}
C5 b vss {cs/2}
.ends spine_w05

.param wm4=1.0 rseg={rsq*100/wm4} cseg={(carea*wm4+2*cperim)*100}

* tap: S0 loads the divider node with ~5 fF only (1/2.2 um, one unit); pfet 2.2x the nfet for
* equal rise and fall
XS0 in t0 vdd vss spine_inv wn=1 wp=2.2 m=1
* tap driver: drives the first trunk piece (41 fF) and S2 (~20 fF); fanout ~4 from S0
XS1 t0 t1 vdd vss spine_inv wn=2 wp=4.5 m=2
XW1 t1 t1e vss spine_w05 rs={rseg} cs={cseg}
* trunk repeater at 0.5 mm: drives the second trunk piece (41 fF) and both arm repeaters (~45 fF);
* 2 units of 2/4.5 um give ~45 ps a stage at tt
XS2 t1e t2 vdd vss spine_inv wn=2 wp=4.5 m=2
XW2 t2 tr vss spine_w05 rs={rseg} cs={cseg}
* arm repeaters at the trunk end, one an arm: same load as S2 less one gate (41 fF + S4's 33 fF)
XS3a tr a0 vdd vss spine_inv wn=2 wp=4.5 m=2
XS3b tr b0 vdd vss spine_inv wn=2 wp=4.5 m=2
XW3a a0 a0e vss spine_w05 rs={rseg} cs={cseg}
XW3b b0 b0e vss spine_w05 rs={rseg} cs={cseg}
* arm repeaters at 0.5 mm: each drives the second arm piece (41 fF) and two leg repeaters (~90 fF),
* so 3 units; these and S3, S5 are the stages that differ between endpoints, and their width also
* keeps the mismatch skew small (spine bench from the divider chain, ss, kit mismatch, seeds 1-30: 0.2 to 5.2 ps)
XS4a a0e a1 vdd vss spine_inv wn=2 wp=4.5 m=3
XS4b b0e b1 vdd vss spine_inv wn=2 wp=4.5 m=3
XW4a a1 ar vss spine_w05 rs={rseg} cs={cseg}
XW4b b1 br vss spine_w05 rs={rseg} cs={cseg}
* leg repeaters at the arm ends: each drives a 0.5 mm leg (41 fF) and its endpoint's 100 fF, so
* 4 units (endpoint edges ~70 ps 20-80 % at tt)
XS5a ar l0 vdd vss spine_inv wn=2 wp=4.5 m=4
XS5b ar l1 vdd vss spine_inv wn=2 wp=4.5 m=4
XS5c br l2 vdd vss spine_inv wn=2 wp=4.5 m=4
XS5d br l3 vdd vss spine_inv wn=2 wp=4.5 m=4
XW5a l0 ep0 vss spine_w05 rs={rseg} cs={cseg}
XW5b l1 ep1 vss spine_w05 rs={rseg} cs={cseg}
XW5c l2 ep2 vss spine_w05 rs={rseg} cs={cseg}
XW5d l3 ep3 vss spine_w05 rs={rseg} cs={cseg}
.ends spine
