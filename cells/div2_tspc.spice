* div2_tspc: true-single-phase-clock divide-by-2 (Yuan-Svensson 9-transistor flop with D tied to its own
* output o3), then a duty-balancing output stage: qb = NOR(o3, o3d), q = ~qb, where o3d is o3 delayed by
* two inverters. Used twice in the chain (3.2 -> 1.6 GHz fed by dco_buf, 1.6 GHz -> 800 MHz, which drives
* div8's clock and the spine). o3 toggles on every rising ck edge: ck low, stage 1 writes a = ~o3 and stage 2
* precharges b; ck high, stage 2 evaluates b = ~a and stage 3 drives o3 = ~b = ~o3(old).
* Speed is set at ss, 1.71 V, -40 C, where the standard PMOS threshold is highest (0.92 V), at 3.8 GHz: 131 ps
* half-periods, each stage to finish its edge inside one, on the clock dco_buf gives there from the tank's
* own swing (0.02-1.40 V at 45 % duty). So the evaluate and pull-down NMOS (XN2-XN5) are low-threshold
* (nfet_01v8_lvt): b and o3 fall early in a clock-high phase that reaches only about 1.4 V; and the PMOS
* that charge a, b and o3 in time at -40 C are wider (XP1, XP3, XP4), the clocked ones (XP2, XP3) no wider
* than that needs, since they load ck. On an ideal clock (rail to rail, 50 %, 60 ps 10-90 % edges) the cell
* divides at ss, 1.71 V up to 4.0 GHz at -40 C (4.4 GHz missed edges) and to 4.4 GHz at 27 C and 125 C; from
* dco_buf at the tank's smallest swing it divides at 3.8 GHz at ss, 1.71 V, -40 C in the nominal run and 9 of
* 10 mismatch samples (sample 2 missed edges: this cell's own limit, on a 0.06-1.47 V, 49 % clock), and at
* 3.45 and 3.6 GHz in all 10 (own transients, not a bench; the DCO reaches 3.43 GHz there).
* Duty: o3 falls one stage after ck rises (through XN4/XN5, b already high) but rises two stages after it
* (b must fall first, then XP4 pulls o3 up against XN4/XN5): o3 rises 39 ps later than it falls at tt
* (45 ss, 32 ff; ck and o3 at vdd/2, through dco_buf from 0.4 V at 3.2 GHz, own transients), so a q that
* simply followed o3 would be high for less than half the 800 MHz period (the specification's spine duty
* rows allow 46-54 % at the endpoints, mismatch included).
* The output stage puts the same kind of delay back into q's falling edge only: q = o3 OR o3d rises with
* o3 (qb falls through XNA) but falls only after o3d has fallen and qb has risen through the PMOS stack.
* Sized so that the 800 MHz q is 49.68 / 50.04 / 49.41 % at tt / ss / ff from the 3.2 GHz tank-like drive
* through dco_buf (the spine bench without mismatch, its 'spine input duty' line). The added delay is
* static gates against the TSPC's dynamic stage, so it tracks the error only roughly over corners (ss-ff
* spread 0.63 %). qb = ~q is a real complement, one inverter ahead of q.
* Wire loads: every divider net carries cw_* = 2 fF (ck, a, b, o3, i1, o3d, qb, q) until the cell is drawn.
* Diffusion: ad = as = 0.29 um x w, pd = ps = 2 w + 0.58 um on every device (unshared, so conservative).
.subckt div2_tspc ck q qb vdd vss
* stage 1: a = ~o3 while ck is low
XP1 x  o3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pull-up on D = o3: the two-high PMOS stack charges a within a 131 ps ck-low half-period at ss, -40 C (with 1.5 um a reached only 0.9-1.0 V when o3 sat part-way, own transient at 3.8 GHz); the stack's width is here, not in the clocked XP2
XP2 a  ck x   vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock gate of stage 1: 1.5 um, since it loads ck (dco_buf's output)
XN1 a  o3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pull-down of a; small, so it loads o3 little (a falls with the whole half-period to spare)
* stage 2: precharge b while ck low, b = ~a while ck high
XP3 b  ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge of b (2 fF wire + XP4/XN4 gates, ~9 fF) in a ck-low half-period: at ss, -40 C, 3.8 GHz a 1.0 um device raised b only to about 1.3 V; 1.5 um, since it loads ck
XN2 b  a  y   vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate stack, low-threshold: b must fall early in a ck-high phase that reaches only about 1.4 V at ss, -40 C, so that o3 can rise in the rest of it
XN3 y  ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocked foot of the evaluate stack, low-threshold, same as XN2
* stage 3: o3 = ~b while ck high, held while ck low (b precharged high, XN5 off)
XP4 o3 b  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls o3 up after b falls, in what is left of the 131 ps half-period: 3.0 um, the widest device (with 2.0 um o3 stalled part-way at ss, -40 C, 3.8 GHz once b was precharged again)
XN4 o3 b  z   vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down of o3 while b stays high, low-threshold like the evaluate stack
XN5 z  ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocked foot, low-threshold, same as XN4
* output stage: o3d = o3 through two inverters; qb = NOR(o3, o3d); q = ~qb
XD1P i1  o3  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ delay inverter 1: 2x the NMOS for equal edges; its two-inverter delay, with the NOR's PMOS stack, is the extra fall delay of q (sized with XPA/XPB for 50 % at tt, ss, ff)
XD1N i1  o3  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay inverter 1 NMOS: 2x minimum (0.42 gave 56 % at tt with a 1.68 um NOR stack: too much delay)
XD2P o3d i1  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ delay inverter 2, same as inverter 1
XD2N o3d i1  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay inverter 2 NMOS
XNA  qb  o3  vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ NOR pull-down on o3: q's rising edge, the fast one, goes through this device alone; 0.6 um slows it enough to centre q's duty on this core (49.7/50.1/49.4 % at tt/ss/ff through dco_buf from 0.4 V at 3.2 GHz, own transients; 0.84 um gave 51.3/52.3/50.5 %)
XNB  qb  o3d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down on o3d: o3 has already pulled qb down when o3d rises, so minimum
XPA  m   o3  vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ NOR PMOS stack, outer: 3.5 um sets how much of the extra delay the stack adds; the stack slows most at ss, so it is kept wide (a wider stack also centres the duty, 5.5 um with a 0.84 um XNA read 49.6/50.1/49.1 %, but spreads it more over corners than the narrower XNA)
XPB  qb  o3d m   vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ NOR PMOS stack, inner (on the late input o3d): same as XPA
XP7  q   qb  vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ q drives the next divider's clock (~10 fF with wire) or div8 and the spine: 2x the NMOS for equal edges
XN7  q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ q pull-down
* estimated wire loads (architecture, Blocks, ports and budgets: divider nodes 2 fF)
Cw_ck ck vss 2f
Cw_a  a  vss 2f
Cw_b  b  vss 2f
Cw_o3 o3 vss 2f
Cw_q  q  vss 2f
Cw_qb qb vss 2f
Cw_i1 i1 vss 2f
Cw_o3d o3d vss 2f
.ends div2_tspc
