* dco_buf: tank to CMOS. Each tank side is AC-coupled by a MIM capacitor into an inverter held at its own
* trip point by a poly feedback resistor; a second inverter squares the edges into ck. tn sees an identical
* copy (the matched dummy) whose output drives only its own wire, so both tank sides carry the same load.
* Devices: low-threshold (nfet_01v8_lvt at L 0.15 um, pfet_01v8_lvt at its shortest L, 0.35 um) in both
* stages. At ss, 1.71 V, -40 C the standard devices' thresholds add up to 1.74 V (nfet 0.82 V, pfet 0.92 V;
* own .op at |Vds| 0.8 V), more than the supply, so a standard self-biased inverter rests below threshold
* and has no gain at 3 GHz there; the low-threshold pair adds up to 1.26 V (0.69 V, 0.57 V).
* Sized for the tank's own swing at the product's current code 0 at the slow corner: 0.259 V peak a side
* (518 mV differential, the divchain_dco bench's smallest over its bands at ss, 1.71 V, at -40 C and at
* 125 C), through 50 Ohm, into the first divider's clock input (about 8 fF of gates with its 2 fF wire),
* both div2_tspc stages and div8 behind it. From that swing ck reads 0.02-1.40 V at 45 % duty at 3.8 GHz
* at ss, 1.71 V, -40 C and 0.15-1.38 V at 48 % at ss, 1.71 V, 125 C (0.06-1.56 V from 0.4 V): not rail
* to rail at 3.8 GHz, but enough for div2_tspc, whose evaluate devices are low-threshold. From each
* crossing's smallest tank swing the chain divides right at 2.8, 3.2, 3.6 and 3.8 GHz at all 27 crossings
* of tt/ss/ff x 1.71/1.8/1.89 V x -40/27/125 C (ck duty 45.1-52.7 %), and with 10 mismatch samples at
* 3.45 GHz at ss, 1.71 V at -40, 27 and 125 C and tt, 1.71 V, -40 C (own transients, not a bench).
* Load on each tank side (small signal, .ac at the bias point with div2_tspc on ck, own run): 7.38 fF in
* parallel with 26.5 kOhm at tt, 3.3 GHz (7.66 fF / 37.0 kOhm at ss, 7.09 fF / 19.0 kOhm at ff); the
* dummy side 7.57, 7.79 and 7.20 fF.
* With the tank standing still, stage 1 rests at its trip point (0.84 V at tt) and ck at about 1.02 V: no
* edges in simulation, but no margin against noise either (the divider may count noise while the DCO is off).
* Diffusion: ad = as = 0.29 um x w, pd = ps = 2 w + 0.58 um on every device (unshared, so conservative).
.subckt dco_buf tp tn ck vdd vss
* --- live path on tp ---
XCp  tp  gp   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 $ 98 fF coupling: over 10x the stage-1 input (about 8 fF with Miller, from the .ac load), so about 0.92 of the tank swing reaches gp
XRp  gp  op vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 mult=1 $ ~75 kOhm self-bias (2 kOhm/sq, 10 um / 0.27 um effective): with the coupling cap a high-pass far below 2.8 GHz
XP1p op  gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ stage 1 PMOS, low-threshold at its shortest length: with the 1.4 um NMOS it holds the tank-side load at 7.1-7.7 fF (its gate is most of the input) and the rest point near 0.84 V
XN1p op  gp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ stage 1 NMOS, low-threshold: gain at 3.8 GHz at ss, -40 C into the stage-2 gates (1.2 um: ck 0.01-1.29 V at 40 %, and mismatch samples 1 and 5, of the two tried, missed edges; 1.6 um, with a 1.6 um stage-2 NMOS, raised the load to 7.86 fF at ss); its class-A bias is most of the cell's current
XP2p ck  op vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage 2 PMOS, low-threshold like stage 1, so that the two trip points track (behind a 1.2 um stage-1 NMOS a standard 3.6/1.2 um stage 2 read 0.06-0.96 V at ss, -40 C and 0.64-1.66 V at ss, 125 C, at 3.8 GHz); 2.0x the NMOS against stage 1's 1.7x puts ck's duty at 45-53 % over the crossings (3.3 um with a 1.3 um NMOS: ck's low at 0.14-0.37 V at 3.8 GHz at ss, and the divider missed edges)
XN2p ck  op vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stage 2 NMOS, low-threshold: pulls ck, the first divider's clock input, to 0 within the half-period at 3.8 GHz
* --- matched dummy on tn (same devices; its output carries only the wire load) ---
XCn  tn  gn   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 $ matched to XCp
XRn  gn  on vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 mult=1 $ matched to XRp
XP1n on  gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matched to XP1p
XN1n on  gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ matched to XN1p
XP2n ckd on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XP2p, so the dummy's stage 1 sees the same Miller load
XN2n ckd on vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XN2p
* estimated wire loads (divider-side nets, 2 fF each)
Cw_gp  gp  vss 2f
Cw_op  op  vss 2f
Cw_ck  ck  vss 2f
Cw_gn  gn  vss 2f
Cw_on  on  vss 2f
Cw_ckd ckd vss 2f
.ends dco_buf
