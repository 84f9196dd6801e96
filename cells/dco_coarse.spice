* dco_coarse: the DCO's 6-bit binary coarse bank (architecture, Blocks: dco_coarse; design review R5, R7).
* Bit k is 2^k copies (m) of one unit across the tank: cap_mim_m3_1 - nfet switch - cap_mim_m3_1.
* Switch on (c_k = vdd): the two MIMs in series load the tank, Cm/2 differential. Off: the floating
* plates hang on the switch's junction and overlap capacitance, which the MIMs see in series, and are
* pulled to vss through poly resistors so they keep a dc level (switch on: both plates at vss, the
* switch at full VGS = vdd).
* The switch is wide for two reasons: the on-state Q (Ron against Cm/2) and, off, a plate capacitance
* comparable to Cm so that a plate swings ~0.6 of the tank amplitude about vss, not nearly all of it:
* a wider plate swing forward-biases the switch's junctions and turns its channel on at the negative
* peaks (an 8 um unit lost 4x the conductance of a 32 um one, 8.8 against 2.1 uS, in a 0.6 V-amplitude
* test at tt).
* On-state Q of the whole bank (all on, .ac at 3.2 GHz): 165 tt, 95 ss, 347 ff (budget >= 40).
* Code line at 1 adds capacitance: band 0 (all lines 0) is the highest frequency. Bands ~10 MHz apart
* (7-13 MHz from the bottom to the top), 64 of them over ~2.87-3.52 GHz at tt (the DCO bench on the
* schematic, with the fixed capacitor that has since been taken out, see the end of this file).
.subckt dco_coarse tp tn c0 c1 c2 c3 c4 c5 vss
* bit 0 (1 unit): MIM 3.4 x 3.4 um (~26 fF), switch 28/0.15 in 7 fingers, plates to vss by
* res_high_po_0p35 l = 44 um (~50 kOhm) a plate a unit, so every bit is 2^k copies of one unit and the
* bank keeps its binary weights (a linear model: the kit's res_xhigh_po model is a voltage-dependent
* expression that doubled the DCO bench's run time). A plate settles in ~2.5 ns after a code change:
* at turn-off the switch's channel charge kicks its plates ~0.5 V below vss, forward-biasing the
* junctions and half-opening the channel, and while that lasts the bit still adds capacitance (with
* 100 kOhm shared by up to 4 units, 24 ns, the MSB band read 2-3 coarse steps low at ss). Off, the
* resistors cost the tank ~0.2 mS differential at band 0 (k^2/R a plate, k ~ 0.6 the plate's share of
* the swing); on, the plates sit at the differential virtual ground and cost nothing.
* The resistors are the kit's drawn 0.35 um device, res_high_po_0p35, at l = 44 um (it was res_high_po
* w = 0.35 l = 50): the same resistance, 49.55 against 49.54 kOhm (an ngspice op run of both models at tt,
* 27 C, issue 7's second coarse layout run), on a body 6 um shorter, so the drawn bank needs fewer
* resistor columns and its plates' node lines to them are shorter.
* The unit MIM is 3.4 um (it was 3.65): the drawn block's tank carries more fixed capacitance than the
* schematic did (the pair's wiring, the trunks), which lowered the inner bands' top to 3.267 GHz at ss
* (the tank bench on the extraction, drawn_range -13.0 MHz; 3.352 GHz at tt), while the bottom kept
* 290-440 MHz of margin (2.833 GHz at tt, 2.683 at ss, 2.916 at ff). A smaller unit lowers the bank's
* off-state capacitance (the MIM in series with the plate's ~45 fF to ground) and its range together,
* moving both ends up: about -45 fF all off and -117 fF all on, differential, by that estimate.
* Both MIMs of a unit have their top plate (capm, the first terminal) on the tank: the bottom plate's
* substrate capacitance then sits on the switch side on both halves, as the drawing mirrors them.
XCA0 tp a0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=1 m=1
XSW0 a0 c0 b0 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=7 mult=1 m=1 ad=4.64 as=4.64 pd=34.32 ps=34.32
XCB0 tn b0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=1 m=1
XRA0 a0 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=1 m=1
XRB0 b0 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=1 m=1
* bit 1 (2 units)
XCA1 tp a1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=2 m=2
XSW1 a1 c1 b1 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=7 mult=2 m=2 ad=4.64 as=4.64 pd=34.32 ps=34.32
XCB1 tn b1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=2 m=2
XRA1 a1 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=2 m=2
XRB1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=2 m=2
* bit 2 (4 units)
XCA2 tp a2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=4 m=4
XSW2 a2 c2 b2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=7 mult=4 m=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XCB2 tn b2 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=4 m=4
XRA2 a2 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=4 m=4
XRB2 b2 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=4 m=4
* bit 3 (8 units)
XCA3 tp a3 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=8 m=8
XSW3 a3 c3 b3 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=7 mult=8 m=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XCB3 tn b3 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=8 m=8
XRA3 a3 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=8 m=8
XRB3 b3 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=8 m=8
* bit 4 (16 units)
XCA4 tp a4 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=16 m=16
XSW4 a4 c4 b4 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=7 mult=16 m=16 ad=4.64 as=4.64 pd=34.32 ps=34.32
XCB4 tn b4 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=16 m=16
XRA4 a4 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=16 m=16
XRB4 b4 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=16 m=16
* bit 5 (32 units)
XCA5 tp a5 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=32 m=32
XSW5 a5 c5 b5 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=7 mult=32 m=32 ad=4.64 as=4.64 pd=34.32 ps=34.32
XCB5 tn b5 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=32 m=32
XRA5 a5 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=32 m=32
XRB5 b5 vss vss sky130_fd_pr__res_high_po_0p35 l=44 mult=32 m=32
* No fixed tank capacitor: the pair XCF1/XCF2 (105 fF differential) was here to bring band 0 down to
* ~3.52 GHz at tt on the schematic; the drawn block's wiring adds more than that, and band 0 sits near
* 3.2 GHz at tt on the block's extraction (the tank bench, issue 7), so it is taken out.
.ends dco_coarse
