* cml_buf: 3.2 GHz CML output buffer, tank tp/tn -> out_p/out_n (200 fF each, the fabric's load).
* A current-steering pair with poly-resistor loads, its tail mirrored from the bias cell's 50 uA
* (ibias_cml: the bias cell sources it, this cell sinks it in a diode-connected NFET). The pair is
* AC-coupled from the tank (tank near 1 V DC, 0.4-0.8 V peak a side); each gate is biased through a
* 50 kOhm poly resistor from a tap at two thirds down its own load, so the gates sit about one sixth of
* I*R above the output level and the tail keeps >= 0.3 V at ss (with the gate on the output level the
* tail mirror sat at 0.2-0.3 V at ss and lost 5-10 % of its current).
* The swing is set by I and the 200 fF load: at 3.2 GHz a half period of 2.4 mA into ~0.23 pF gives
* ~0.4 V peak a side at best, so the loads (~0.54 kOhm) sit where R*tanh(T/4RC) has nearly flattened.
* cml bench (ideal 50 uA reference, 0.4 and 0.8 V tank, 200 fF a side), smallest peak a side / supply
* current with the reference / differential input capacitance: tt 327 mV, 2.44 mA, 15.2 fF;
* ss 316 mV, 2.39 mA, 14.7 fF; ff 328 mV, 2.49 mA, 15.7 fF. The swing follows the reference: at ss
* 45 uA gives 296 mV and 40 uA 273 mV (same bench, reference changed by hand), so the bias cell's
* ibias_cml must stay within -5 % of 50 uA at ss.
* Note: the kit's `mult` only scales a device's mismatch; the instance multiplier is `m`, so both are set.
.subckt cml_buf inp inn outp outn ibias vdd vss
* tail mirror, L = 0.5 for output resistance; 1:48 of 4/0.5 units gives 2.4 mA, Vdsat ~0.2 V
XMR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 mult=48 m=48 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: LVT 24/0.15 a side, the smallest VGS at 1.2 mA that still switches fully from a 0.33 V
* gate swing; its bulk is the tail (p-well in deep n-well) so that no gate-to-bulk voltage passes
* 1.5 V at 0.8 V tank amplitude at ff (with bulk on vss the gate reached 2.24 V over the bulk)
XM1 outn gp tail tail sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 outp gn tail tail sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads: res_high_po 2.85 um wide (2.4 mA, low parasitic); upper part ~370 Ohm, lower part ~170 Ohm
* (mostly contact head) at tt; the tap between them biases the gates
XRL1a vdd tn vdd sky130_fd_pr__res_high_po w=2.85 l=2.0 mult=1
XRL1b tn outn vdd sky130_fd_pr__res_high_po w=2.85 l=0.25 mult=1
XRL2a vdd tp vdd sky130_fd_pr__res_high_po w=2.85 l=2.0 mult=1
XRL2b tp outp vdd sky130_fd_pr__res_high_po w=2.85 l=0.25 mult=1
* coupling: MIM 12 x 12 um (~0.29 pF), ten times the pair's gate capacitance, so the gate keeps ~0.9
* of the tank swing; in series with the gate it loads the tank with ~15 fF differential (cml bench,
* .ac at the bias point), about 1.2 % of the tank's ~1.24 pF differential at 3.2 GHz
XCC1 inp gp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1 m=1
XCC2 inn gn sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1 m=1
* gate bias: res_xhigh_po ~50 kOhm; with the 0.29 pF coupling the high-pass corner is ~11 MHz
XRB1 tn gp vss sky130_fd_pr__res_xhigh_po w=0.69 l=17 mult=1
XRB2 tp gn vss sky130_fd_pr__res_xhigh_po w=0.69 l=17 mult=1
.ends cml_buf
