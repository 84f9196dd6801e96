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
* start-up: st high while vn is low, MS3 then pulls current from the PMOS diode into vn
Xms1 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 mult=1       $ long and weak: ~1.4 uA pull-up (tt), loses to MS2 once running
Xms2 st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1          $ strong against MS1: holds st low (MS3 off) when vn is up
Xms3 vp st vn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 mult=1        $ kick device: small, off in normal operation (Vgs < 0)
* disable switches
Xof1 vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1   $ en = 0: NMOS gates to vss
Xof2 vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1    $ en = 0: PMOS gates to vdd
Xof3 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1   $ en = 0: start-up node low, MS3 off
* vbf: two equal xhigh_po resistors from a switched top, bypassed
Xvs vt enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=1       $ divider switch: ~0.8 kOhm on, 0.6 % of vbf against 2 x 70 kOhm
Xr1 vt vbf vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.5                 $ ~70 kOhm: ~13 uA in the divider; tau with CB ~ 0.14 us, settled to 1 % within the BIAS state (64 cycles)
Xr2 vbf vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.5                $ equal to R1: vbf = vdd/2
Xcb vbf vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45                       $ ~4 pF: noise corner ~1.1 MHz, ~27 nV/sqrt(Hz) at 1 MHz; holds vbf against bank kicks
.ends bias
