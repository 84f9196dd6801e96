* bias: constant-gm beta multiplier with start-up, two 50 uA outputs and the fine-bank bias vbf
* Ports: en ibias_dco ibias_cml vbf vdd vss
*   ibias_dco: the cell sinks 50 uA from this node (NMOS mirror output; the DCO puts a PFET diode from vdd on it)
*   ibias_cml: the cell sources 50 uA into this node (PMOS mirror output; the CML buffer puts an NFET diode on it)
*   vbf: ~vdd/2 from a high-value poly divider with a MIM bypass (a high-impedance load only)
*   en = 0: core gates forced off, divider open, start-up off; every current ~0
.subckt bias en ibias_dco ibias_cml vbf vdd vss
* enable inverter
Xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1   $ minimum: drives only gate loads
Xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1   $ minimum: drives only gate loads
* core: MN1 diode, MN2 four times wider with Rs in its source (K = 4), PMOS 1:1 mirror on top; ~25 uA a branch
Xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 mult=1          $ L = 2 um: low lambda so the mirrors copy at unequal Vds; W/L = 2 with Rs ~5.2 kOhm sets 25 uA
Xmn2 vp vn rs vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=4 mult=4           $ K = 4 units of MN1 (m for the current, mult for the mismatch)
Xrs rs vss vss sky130_fd_pr__res_high_po w=1.41 l=21.5                  $ Rs: sets gm(MN1) = 2(1 - 1/sqrt K)/Rs; high_po for its corner spread against mobility
Xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 m=2 mult=2         $ L = 2 um like the NMOS; 2 x 16 um: Vsg ~ 1.2 V at 25 uA leaves MN2 ~0.4 V of Vds
Xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 m=2 mult=2         $ diode side, same as MP1
* outputs: x2 copies of the core branch
Xmno ibias_dco vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=2 mult=2   $ 2 x MN1 (2 units): sinks 50 uA from ibias_dco
Xmpo ibias_cml vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 m=4 mult=4   $ 2 x MP1 (4 units): sources 50 uA into ibias_cml
* start-up: st high while the core carries less than MS1's pull-up (MS2 copies MN1's current 1:1); MS3 then
* pulls the PMOS diode's gate vp down and MP1 copies that current into MN1. The kick only adds current to the
* loop, never shunts it. MS2 releases it once MN1 carries MS1's 1.0-2.0 uA, a thousand times the 1 nA above
* which the core alone drives itself to its running state (the loop's gain above one from there up: dc runs
* of the core with vn forced, 1.71-1.89 V, -40 to 125 C, tt, ss, ff); if the core falls, the kick returns.
Xms1 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 mult=1       $ long and weak: ~1.4 uA pull-up (tt), loses to MS2 once running
Xms2 st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1          $ strong against MS1: holds st low (MS3 off) when vn is up
* MS3, the kick, from vp to vss: 0.42/4 sinks 6-18 uA with st at vdd over 1.71-1.89 V, -40 to 125 C and tt, ss,
* ff, at least five times MS1's 1.0-2.0 uA: with the kick on, MN1 carries at least that much, so MS2 always
* releases it; and less than a core branch, so the start's overshoot stays near the running currents. L = 4
* so that it leaks nothing with st near 10 mV at 125 C (the running currents moved by 0.5 ppm at ss). A kick
* from vp to vn shunts the loop instead: it ties the two PMOS and the two NMOS into a stack of diodes, which at
* 1.71 V and -40 C settles near 1 uA with vn below MS2's threshold and never releases
Xms3 vp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 mult=1
* disable switches
Xof1 vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1   $ en = 0: NMOS gates to vss
Xof2 vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1    $ en = 0: PMOS gates to vdd
Xof3 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1   $ en = 0: start-up node low, MS3 off
* vbf: two equal xhigh_po resistors from a switched top, bypassed
Xvs vt enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=1       $ divider switch: ~0.8 kOhm on, 0.6 % of vbf against 2 x 70 kOhm
Xr1 vt vbf vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.5                 $ ~70 kOhm: ~13 uA in the divider; with CB and the fine bank on vbf, within 1 % of its level 1.0 us after en at tt, 1.4 us at ss
Xr2 vbf vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.5                $ equal to R1: vbf = vdd/2
Xcb vbf vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45                       $ ~4 pF: noise corner ~1.1 MHz, ~27 nV/sqrt(Hz) at 1 MHz; holds vbf against bank kicks
.ends bias
