* dco_buf: tank to CMOS. Each tank side is AC-coupled by a MIM capacitor into an inverter held at its own
* trip point by a poly feedback resistor; a second inverter squares the edges into ck. tn sees an identical
* copy (the matched dummy) whose output drives only its own wire, so both tank sides carry the same load.
* Sized so that ck is rail to rail at 3.8 GHz at ss (1.71 V, 125 C) from 0.4 V peak a side through 50 Ohm,
* into the first divider's clock input (about 8 fF of gates with its 2 fF wire).
* Load on each tank side (small signal, .ac at the bias point, own run): about 7 fF in parallel with 18 kOhm
* at tt, 3.3 GHz (7.3 fF / 22 kOhm at ss, 7.1 fF / 15 kOhm at ff).
* With the tank standing still, stage 1 rests at its trip point and ck at about 0.88 V (tt): no edges in
* simulation, but no margin against noise either (the divider may count noise while the DCO is off).
* Diffusion: ad = as = 0.29 um x w, pd = ps = 2 w + 0.58 um on every device (unshared, so conservative).
.subckt dco_buf tp tn ck vdd vss
* --- live path on tp ---
XCp  tp  gp   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 $ 98 fF coupling: over 10x the stage-1 input (~7 fF with Miller), so 0.38 of a 0.4 V peak reaches gp at ss, 3.8 GHz
XRp  gp  op vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 mult=1 $ ~75 kOhm self-bias (2 kOhm/sq, 10 um / 0.27 um effective): with the coupling cap a high-pass far below 2.8 GHz
XP1p op  gp vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 1 PMOS, 2x the NMOS so the trip point sits near mid-rail
XN1p op  gp vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage 1 NMOS: gain at 3.8 GHz at ss into the stage-2 gate; its class-A bias is most of the cell's current
XP2p ck  op vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ stage 2 PMOS: ck reaches the rails at 3.8 GHz at ss (1.2 um NMOS left ck 80 mV short)
XN2p ck  op vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 mult=1 ad=0.522 as=0.522 pd=4.76 ps=4.76 $ stage 2 NMOS
* --- matched dummy on tn (same devices; its output carries only the wire load) ---
XCn  tn  gn   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 $ matched to XCp
XRn  gn  on vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 mult=1 $ matched to XRp
XP1n on  gn vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XP1p
XN1n on  gn vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XN1p
XP2n ckd on vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ matched to XP2p, so the dummy's stage 1 sees the same Miller load
XN2n ckd on vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 mult=1 ad=0.522 as=0.522 pd=4.76 ps=4.76 $ matched to XN2p
* estimated wire loads (divider-side nets, 2 fF each)
Cw_gp  gp  vss 2f
Cw_op  op  vss 2f
Cw_ck  ck  vss 2f
Cw_gn  gn  vss 2f
Cw_on  on  vss 2f
Cw_ckd ckd vss 2f
.ends dco_buf
