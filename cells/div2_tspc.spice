* div2_tspc: true-single-phase-clock divide-by-2 (Yuan-Svensson 9-transistor flop with D tied to its own
* output o3), then two inverters: qb = ~o3 and q = ~qb. Used twice in the chain (3.2 -> 1.6 GHz fed by
* dco_buf, 1.6 GHz -> 800 MHz). o3 toggles on every rising ck edge: ck low, stage 1 writes a = ~o3 and stage 2
* precharges b; ck high, stage 2 evaluates b = ~a and stage 3 drives o3 = ~b = ~o3(old).
* Speed is set by the ss corner (1.71 V, 125 C) at 3.8 GHz: 131 ps half-periods; each stage must finish its
* edge inside one half-period. o3 sees only stage 1 and a small inverter, so its dynamic node moves fast; the
* second inverter gives q the drive for the next divider's clock (about 10 fF with its wire).
* Wire loads: every divider net carries cw_* = 2 fF (ck, a, b, o3, q, qb) until the cell is drawn.
* Diffusion: ad = as = 0.29 um x w, pd = ps = 2 w + 0.58 um on every device (unshared, so conservative).
.subckt div2_tspc ck q qb vdd vss
* stage 1: a = ~o3 while ck is low
XP1 x  o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-up on D = o3: the two-high PMOS stack charges a within a 131 ps ck-low half-period at ss
XP2 a  ck x   vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock gate of stage 1, same size as XP1
XN1 a  o3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pull-down of a; small, so it loads o3 little (a falls with the whole half-period to spare)
* stage 2: precharge b while ck low, b = ~a while ck high
XP3 b  ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of b (2 fF wire + XP4/XN4 gates, ~8 fF) in a ck-low half-period
XN2 b  a  y   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate stack: b must fall early in the ck-high half-period so that o3 can rise in the rest of it
XN3 y  ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocked foot of the evaluate stack, same as XN2
* stage 3: o3 = ~b while ck high, held while ck low (b precharged high, XN5 off)
XP4 o3 b  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls o3 up after b falls, in what is left of the 131 ps half-period at ss: the widest device
XN4 o3 b  z   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down of o3 while b stays high
XN5 z  ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocked foot, same as XN4
* outputs: qb = ~o3 (small, to keep o3 light), q = ~qb (drives the next clock)
XP6 qb o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ qb, a real complement of q: minimum-class so o3 carries little load; 2x the NMOS
XN6 qb o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ qb pull-down, minimum
XP7 q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ q drives the next divider's clock (~10 fF with wire) or div8 and the spine: 2x the NMOS
XN7 q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ q pull-down
* estimated wire loads (architecture, Blocks, ports and budgets: divider nodes 2 fF)
Cw_ck ck vss 2f
Cw_a  a  vss 2f
Cw_b  b  vss 2f
Cw_o3 o3 vss 2f
Cw_q  q  vss 2f
Cw_qb qb vss 2f
.ends div2_tspc
