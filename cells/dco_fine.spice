* dco_fine: the DCO's 8-bit fine bank (architecture, Blocks: dco_fine; design review R5, R8).
* Each tank side couples through one MIM (Cc) to an inner node (fp, fn) held at vbf (~0.9 V) by a
* >= 50 kOhm poly resistor. On the inner node hang unit switched MOS capacitors: LVT nfets with
* source and drain on the inner node, gate on the code line, bulk on vss. Line at vdd: VGS ~ +0.9 V,
* the channel inverts, the unit adds its gate capacitance; line at 0: VGS ~ -0.9 V, the unit keeps
* only overlap and junction. A line at 1 adds capacitance.
* Step: a unit changes ~0.38 fF on the inner node; seen through Cc it is scaled by (Cc/(Cc+Cp))^2,
* Cp the inner node's own capacitance, and halved differentially: ~0.11 fF differential, ~140 kHz at
* 3.2 GHz (review R8). The coupling also keeps the units' terminals within vbf +- a fraction of the
* tank swing (review R5: no device over 1.98 V). The step falls ~15-25 % from code 0 to 255 as the
* switched-on units add to Cp; the thermometer groups keep it monotonic.
* The inner nodes settle with ~55 ns (R x (Cc + Cp)): after start-up or an amplitude change their dc,
* and with it the frequency, drifts for a few hundred ns (the units' C-V rectifies the swing).
* Memory (first loop's review B): a code line's edge pushes its units' gate charge onto fp and fn (about
* 5 mV for a 16-unit group), which relaxes through the bias resistors and then through vbf (4 pF behind
* 35 kOhm in the bias cell, ~0.3 us at ss); the frequency follows the inner nodes' level (about 30 kHz/mV),
* so a part of each fine step arrives late: the dco_step bench reads the share after 50 ns (review B
* allows a tenth).
* Units: 15 thermometer groups of 16 (ft0..ft14), binary 1, 2, 4, 8 (fb0..fb3) and one Sigma-Delta
* unit (fd); each group is one device line with m = its unit count.
.subckt dco_fine tp tn ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 fd vbf vss
* coupling MIMs 19.85 x 19.85 um (~800 fF): Cc/(Cc+Cp) ~ 0.84 at code 0 .. 0.76 at code 255, the
* inner node swinging ~0.8 of the tank amplitude about vbf
XCCP tp fp sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 mult=1 m=1
XCCN tn fn sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 mult=1 m=1
* inner-node bias: res_high_po 0.35 wide (a linear model, where res_xhigh_po's voltage-dependent one
* doubled the bench's run time); costs the tank ~5.5 uS differential. As low as allowed so that a code
* step's charge leaves the inner nodes soon: from fine 224 at ss, 10.2 % of a 16-code step arrived after
* 50 ns with 70 um, 9.7 % with 60 um (scratch copies of the dco_step bench, with the generic model).
* Drawn (issue 7): a 0.35 um res_high_po is the kit's fixed-width device res_high_po_0p35, which Magic
* extracts under that name with its own model, 13.7 % above the generic res_high_po w=0.35 at the same
* length (67.4 against 59.3 kOhm at 60 um, tt, 27 C; a scratch ngspice comparison of the two kit
* models). So the schematic names the drawn device, at the length that keeps the architecture's least of
* 50 kOhm at the low-resistance corner as the 60 um did: 54.4 um gives 50.2 kOhm at ff (res low, -40 C;
* generic 60 um: 50.4), 61.2 at tt (59.3) and 74.9 at ss (res high, 125 C; 70.8), the same comparison.
XRBP fp vbf vss sky130_fd_pr__res_high_po_0p35 l=54.4 mult=1 m=1
XRBN fn vbf vss sky130_fd_pr__res_high_po_0p35 l=54.4 mult=1 m=1
* unit: nfet_01v8_lvt 0.47/0.15 (~0.38 fF on-off at tt); LVT because the unit's channel sits at vbf over
* a grounded bulk, so VGS = 0.9 V meets a body-raised threshold: the regular nfet lost a quarter of
* its step at ss (0.25 against 0.35 fF at tt) and 12 % more at 0.4 V of swing, the LVT 13 % and 4 %;
* junctions drawn as a minimum diffusion (drawn, issue 7: each group is one multi-finger device of 0.47 um
* fingers whose neighbours share their diffusion: 63.6 um2 and 660 um of junction a side in the signoff
* extract of the drawn cell, against 69.6 and 778 here)
* units on fp
XTP0 fp ft0 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP1 fp ft1 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP2 fp ft2 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP3 fp ft3 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP4 fp ft4 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP5 fp ft5 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP6 fp ft6 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP7 fp ft7 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP8 fp ft8 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP9 fp ft9 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP10 fp ft10 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP11 fp ft11 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP12 fp ft12 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP13 fp ft13 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTP14 fp ft14 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XBP0 fp fb0 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=1 m=1
XBP1 fp fb1 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=2 m=2
XBP2 fp fb2 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=4 m=4
XBP3 fp fb3 fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=8 m=8
XDP fp fd fp vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=1 m=1
* units on fn
XTN0 fn ft0 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN1 fn ft1 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN2 fn ft2 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN3 fn ft3 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN4 fn ft4 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN5 fn ft5 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN6 fn ft6 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN7 fn ft7 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN8 fn ft8 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN9 fn ft9 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN10 fn ft10 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN11 fn ft11 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN12 fn ft12 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN13 fn ft13 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XTN14 fn ft14 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=16 m=16
XBN0 fn fb0 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=1 m=1
XBN1 fn fb1 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=2 m=2
XBN2 fn fb2 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=4 m=4
XBN3 fn fb3 fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=8 m=8
XDN fn fd fn vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 nf=1 ad=0.136 as=0.136 pd=1.52 ps=1.52 mult=1 m=1
.ends dco_fine
