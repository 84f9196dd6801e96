* dco_core: NMOS cross-coupled pair, sources on vss, fed from the top (architecture, Blocks: dco_core;
* design review R5, R6). A PMOS 3-bit current DAC from vdd drives the coil's centre tap ct; the coil
* (coil_pi, outside this cell) carries the dc current to the drains tp/tn.
* DAC: 25 uA units of pfet 4/0.5 mirrored from the diode on ibias (the bias cell sinks 50 uA there,
* two units): base 124 units (3.1 mA) always on with en, steps of 2, 4, 8 units (0.05, 0.1, 0.2 mA)
* on ib0..ib2: 3.1 mA at code 0 .. 3.45 mA at code 7 with an exact 50 uA reference (budget 3.5 mA).
* The base alone gives the pair its start-up transconductance: gm/2 >= 2 x (the loaded tank's loss
* + the pair's own gds/2) at ss (review R6; first loop's review D); the steps buy a little amplitude.
* en = 0 opens every branch (base included): no current, no oscillation. With the bias on, the diode and
* the mirror-gate filter stay biased whatever en is, so the filter charges during the sequencer's BIAS state.
* Mirror-gate filter (design review, Review of the loop at every corner, T2; review E): the diode's gate
* drives the units' gates gf through RF with CF (and the units' own gates) to vdd, a pole near 100 kHz.
* Below the pole RF's own noise (4kTR) passes, more than the diode's it removes; the integrated noise on
* gf is kT/C (about 15 uV rms), so C is what buys the quiet. Above the pole it stops the bias cell's
* noise, which the DAC's x62 mirror carried into the tail (review E: the beta multiplier's core, df/dI
* -30 kHz/uA at tt and -87 at ff). Bypass: fast = 1 closes the nfet XSB across RF, so gf follows the
* diode with its 1/gm (about 3 kOhm) and CF, a pole near 5 MHz; the sequencer holds it closed through BIAS
* and DCO_START and opens it when band search starts (architecture, Logic: seq). The sizes are those of
* the design study of issue 13 (the amplitude calibration and the mirror-gate filter), drawn in the
* floor plan's filt_cap.
* Voltages: at dc the tank sits at the pair's VGS (~0.62 V); oscillating, the drains swing from ~0 V
* to ~1 V (about 0.5 V a side at code 7, tt), so the pair's drain-gate peaks near 1 V and no device
* here nears 1.98 V; the DAC's source-drain is vdd - ct.
.subckt dco_core tp tn ct en ib0 ib1 ib2 ibias fast vdd vss
* -- cross-coupled pair: LVT 340/0.15 a side (34 x 10 um, 2 fingers): at ~1.5 mA a device (base
*    current) it sits near weak inversion (gm/id ~ 15 /V at ss, 125 C), so width buys little gm: at ss
*    400 um gave +0.4 mS (margin +0.03) for ~70 fF more differential tank capacitance (6 % of band 0's),
*    and the base current was raised instead; gm ~ 22.7 mS, gds ~ 1.2 mS at ss, where the loaded
*    tank's loss is ~4.7 mS at the lowest band; its capacitance is part of the tank's fixed capacitance
XM1 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 mult=34 m=34 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 mult=34 m=34 ad=1.45 as=2.9 pd=10.58 ps=21.16
* -- DAC reference: diode-connected pfet, two 4/0.5 units (50 uA at ~0.3 V overdrive; L = 0.5 for
*    output resistance and matching)
XMD ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* -- mirror-gate filter: xhigh_po 0.35 x 12 um: 88.3 kOhm at tt, 101.5 at ss, 75.0 at ff (the design
*    study's op runs); with CF and the units' gates (about 18 pF on gf) a pole near 100 kHz at tt; poly's
*    corner spread moves the pole, not the current (no dc flows in RF)
XRF ibias gf vss sky130_fd_pr__res_xhigh_po_0p35 l=12
* CF: pfet gate to vdd, 24 x 10/10 (2400 um2): about 16 pF at the gate's bias (the design study's ac runs),
*    inverted at every corner (the diode's VSG, about 1.25 V at tt); kT/C on gf about 15 uV rms at 27 C
XCF vdd gf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 mult=24 m=24
* -- bypass: nfet 1/0.15 across RF, on when fast = 1: about 0.8 kOhm at VGS 1.25 V, 1/100 of RF (the
*    mirror gate sits about 0.5 V above vss, where a pfet switch has no gate drive); small, so that its
*    channel charge (about 1 fC, half of it onto CF) moves gf by tens of uV when it opens
XSB ibias fast gf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
* -- current sources (same 4/0.5 unit as the diode), gates on gf
*    base: 124 units, the start-up margin at the lowest code (112 read 1.98 at ss with gds counted)
XMS0 s0 gf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 mult=124 m=124 ad=1.16 as=1.16 pd=8.58 ps=8.58
*    steps: 2, 4, 8 units, so that code 7 (138 units) stays within the 3.5 mA budget
XMS1 s1 gf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 s2 gf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 s3 gf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* -- branch switches into ct, pfet, on when their gate is low; sized for <= ~0.1 V drop at
*    their current (base 3.1 mA: 80 um, as for 2.8 mA; the steps, 0.2 mA at most, take the 4 um minimum;
*    at rest at ss the base source keeps 0.49 V of source-drain, v(ct) 0.62 V)
XMW0 ct g0 s0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 mult=8 m=8 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMW1 ct g1 s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 ct g2 s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW3 ct g3 s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* -- switch drivers (minimum static CMOS): g0 = not en; gk = not (en and ib(k-1))
XIP0 g0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XIN0 g0 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 mult=1 m=1
XAP1 g1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XBP1 g1 ib0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XAN1 g1 en x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XBN1 x1 ib0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XAP2 g2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XBP2 g2 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XAN2 g2 en x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XBN2 x2 ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XAP3 g3 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XBP3 g3 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XAN3 g3 en x3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
XBN3 x3 ib2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
* -- no wire loads: the block is drawn (layout/dco_core.tcl), and its extraction now gives the tank's
*    wiring capacitance
.ends dco_core
