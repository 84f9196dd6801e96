* div8: divide-by-8 of the 800 MHz clock, a 4-flop Johnson counter of static CMOS, self-correcting.
* Ring (s3 s2 s1 s0): 0000 0001 0011 0111 1111 1110 1100 1000; s1 <= s0, s2 <= s1, s3 <= s2, and
*   s0 <= ~s3 & ~r & (s0 | ~s1 & ~s2)
* The last factor is 1 in every ring state, so the ring is the plain Johnson ring; in the 8 unused states it
* clears s0 where needed, and every unused state is in the ring within 3 edges (exhaustive check of the 16
* states by the div8 power-up bench; the same table by hand: 0101 -> 1011 -> 0110 -> 1100).
* Reset: rst (active high, from the reference-clock domain) sets the synchroniser flop at once, whose output r
* forces every flop's q to 0 and qn to 1 (asynchronous assertion) and holds s0's D at 0; r falls on the
* first rising ck edge after rst falls (release on the clock). One synchroniser flop: rst is launched by the
* logic and this flop has a full 1.25 ns cycle to settle before any Johnson flop sees r; a second flop would add
* one edge. From that release edge, div_p (= ~s3) falls on the 4th edge and first rises on the 8th edge: one
* reference period.
* Outputs: s0..s3 are inverters from the flops' complement outputs; div_p and div_n come from flop 3's
* complement output n3 through a phase splitter (no logic between the flop and the detector).
* Clock to div_p/div_n is about 0.48 ns at tt (0.64 ss, 0.36 ff); div_p and div_n cross within 21 ps of each
* other at every corner (own runs of a single div8 on an ideal 800 MHz clock, not a bench of the project).
* ck200 = s0 XOR s2 (200 MHz) from its own flop (glitch-free: a flop output), see below.
* Wire loads: every net between gates carries cw_* = 2 fF (architecture, Blocks, ports and budgets); the two
* slave nodes inside each flop carry 1 fF. Diffusion: ad = as = 0.29 um x w, pd = ps = 2 w + 0.58 um.

* Positive-edge master-slave flop: transmission gates, clocked-inverter keepers, mb = NAND(m, rb) in the
* master, si = NOR(sn, r) in the slave, and two output inverters q = ~sn, qn = ~si, so that no outside load
* sits on the storage loops (a loaded slave node failed to flip within the clock-high half at ss, 950 MHz).
* m follows d while cp is low; at cp rising the slave node sn takes mb = ~d, and q = d, qn = ~d.
* r = 1 (rb = 0) forces si = 0 and mb = 1, so sn = 1 whether the slave is open (through the gate from mb) or
* closed (its keeper): q = 0 and qn = 1 at once, with or without a clock.
.subckt div8_dff d cp cn r rb q qn vdd vss
XT1n d  cn m   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, minimum: 800 MHz leaves ample time
XT1p d  cp m   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, PMOS half, minimum
XI1a mb m  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master NAND(m, rb) PMOS, same drive as an inverter
XI1b mb rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset pull-up of mb (asynchronous), minimum
XI1c mb m  i1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND series NMOS, 2x for the stack
XI1d i1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND series NMOS
XK1a k1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (on while cp high), minimum: only holds m
XK1b m  cn k1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock gate
XK1c m  cp k2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock gate
XK1d k2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, minimum
XT2n mb cp sn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, minimum (sn carries only the NOR and one inverter)
XT2p mb cn sn  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, PMOS half
XN1a si sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave NOR(sn, r), minimum NMOS
XN1b si r  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset pull-down of si (asynchronous), minimum
XN1c n1 r  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR series PMOS, 2x for the two-high stack
XN1d si sn n1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR series PMOS, 2x for the two-high stack
XK2a k3 si vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (on while cp low), minimum
XK2b sn cp k3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock gate
XK2c sn cn k4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock gate
XK2d k4 si vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, minimum
XQp q  sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output q = ~sn: drives the next flop, the gates and the port buffers (~8 fF), 2x NMOS
XQn q  sn vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ output q NMOS, 1.5x minimum
XBp qn si vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output qn = ~si, same as q's inverter
XBn qn si vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ output qn NMOS
Cw_sn sn vss 1f
Cw_si si vss 1f
.ends div8_dff

* Reset synchroniser: r = 1 at once when rst = 1; r = 0 from the first rising cp after rst falls. D is tied
* to 0 (an NMOS pass), mb = NOR(m, rst) and r = NAND(sn, rstb), rstb = ~rst, so rst also forces the master (through its
* keeper while cp is high) and the slave keeps r = 1 until the next rising edge whenever rst falls.
.subckt div8_sync rst cp cn r vdd vss
XRi1 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rst inverter for the NAND, minimum-class
XRi2 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst inverter NMOS
XT1n m  cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ D = 0 while cp low: one NMOS passes a clean 0
XM1a n1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master NOR(m, rst), 2x PMOS for the stack
XM1b mb m  n1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master NOR series PMOS
XM1c mb m  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master NOR NMOS
XM1d mb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst forces mb = 0 asynchronously
XK1a k1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (cp high): writes m = 1 under rst
XK1b m  cn k1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock gate
XK1c m  cp k2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock gate
XK1d k2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
XT2n mb cp sn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, minimum
XT2p mb cn sn  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, PMOS half
XS1a r  sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND(sn, rstb) PMOS: drives r (5 gates + wire) high
XS1b r  rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND PMOS: rst pulls r high asynchronously
XS1c r  sn n2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND series NMOS, 2x for the stack
XS1d n2 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND series NMOS
XK2a k3 r  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (cp low), minimum
XK2b sn cp k3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock gate
XK2c sn cn k4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock gate
XK2d k4 r  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
Cw_rb rstb vss 2f
.ends div8_sync

.subckt div8 ck rst div_p div_n s0 s1 s2 s3 ck200 vdd vss
* local clock: cn = ~ck, cp = ~cn, shared by the six flops (24 minimum gates on each of cn and cp)
XC1p cn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ first clock inverter: drives cn (24 minimum gates + XC2, ~20 fF); ck sees ~4 fF of gate
XC1n cn ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first clock inverter NMOS
XC2p cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ second clock inverter: drives cp (23 minimum gates, ~17 fF)
XC2n cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second clock inverter NMOS
* reset synchroniser
Xsync rst cp cn r vdd vss div8_sync
XRbp rb r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rb = ~r for the five masters' NANDs, 2x NMOS
XRbn rb r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rb inverter NMOS, minimum
* the Johnson flops
Xf0 d0 cp cn r rb q0 n0 vdd vss div8_dff
Xf1 q0 cp cn r rb q1 n1 vdd vss div8_dff
Xf2 q1 cp cn r rb q2 n2 vdd vss div8_dff
Xf3 q2 cp cn r rb q3 n3 vdd vss div8_dff
* d0 = ~(q3 | r | n0 & (q1 | q2)) : one complex gate (n0 = ~q0)
XG1 d0 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down by q3 (the Johnson inversion), minimum
XG2 d0 r  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down by r: d0 = 0 in reset
XG3 d0 n0 g1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ correction branch: n0 in series with (q1 | q2), minimum (800 MHz)
XG4 g1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ correction branch
XG5 g1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ correction branch
XG6 g2 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack q3, r, (n0 | q1 & q2): up to four high, 2x wide
XG7 g3 r  g2  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack
XG8 d0 n0 g3  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack, n0 branch
XG9 g4 q1 g3  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack, q1 & q2 branch
XGa d0 q2 g4  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack, q1 & q2 branch
* outputs
XO0p s0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ s0 port buffer: keeps the logic's wiring off the flop
XO0n s0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ s0 buffer
XO1p s1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ s1 buffer
XO1n s1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ s1 buffer
XO2p s2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ s2 buffer
XO2n s2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ s2 buffer
XO3p s3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ s3 buffer
XO3n s3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ s3 buffer
* div_p/div_n: a phase splitter on n3 (= ~s3), so both come from the same node with equal delay:
* div_p = n3 through two inverters, div_n = n3 through an always-on transmission gate and one inverter.
XDap pa n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ splitter, div_p side first inverter: its delay matches the gate XDt
XDan pa n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ splitter first inverter NMOS
XDbp div_p pa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ div_p driver: the detector's input (StrongARM gate + wire), 2x
XDbn div_p pa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div_p driver NMOS
XDtn ta vdd n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always-on gate, NMOS half: stands in for one inverter delay
XDtp ta vss n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always-on gate, PMOS half
XDcp div_n ta vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ div_n driver, the same as the div_p driver
XDcn div_n ta vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div_n driver NMOS
* ck200 = s0 XOR s2 from its own flop Xf4, clocked with the state: its D is the value s0 XOR s2 takes after
* the edge, XNOR(s3, s1) (next s0 = ~s3, next s2 = s1 in the ring), held at 0 by r like d0. A gate on s0, s2
* would alternate its edges between the flop's q and qn paths; the flop gives equal periods.
* d4 = ~(q3 & n1 | n3 & q1 | r)
XX1 d4 q3 x1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ AOI NMOS (q3 & n1), minimum (800 MHz)
XX2 x1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ AOI NMOS
XX3 d4 n3 x2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ AOI NMOS (n3 & q1)
XX4 x2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ AOI NMOS
XX5 d4 r  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ r holds d4 at 0 in reset
XX6 x3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI PMOS (q3 | n1), 2x for the three-high stack
XX7 x3 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI PMOS
XX8 x4 n3 x3  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI PMOS (n3 | q1)
XX9 x4 q1 x3  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI PMOS
XXa d4 r  x4  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI PMOS (r)
Xf4 d4 cp cn r rb q4 n4 vdd vss div8_dff
XXbp ck200 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ck200 driver (the sigma-delta's clock: a few flops + wire)
XXbn ck200 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ck200 driver NMOS
* estimated wire loads, 2 fF on every net between gates and on the ports
Cw_ck ck vss 2f
Cw_cn cn vss 2f
Cw_cp cp vss 2f
Cw_rst rst vss 2f
Cw_r r vss 2f
Cw_rb rb vss 2f
Cw_d0 d0 vss 2f
Cw_q0 q0 vss 2f
Cw_q1 q1 vss 2f
Cw_q2 q2 vss 2f
Cw_q3 q3 vss 2f
Cw_n0 n0 vss 2f
Cw_n1 n1 vss 2f
Cw_n2 n2 vss 2f
Cw_n3 n3 vss 2f
Cw_d4 d4 vss 2f
Cw_q4 q4 vss 2f
Cw_n4 n4 vss 2f
Cw_s0 s0 vss 2f
Cw_s1 s1 vss 2f
Cw_s2 s2 vss 2f
Cw_s3 s3 vss 2f
Cw_pa pa vss 2f
Cw_ta ta vss 2f
Cw_dp div_p vss 2f
Cw_dn div_n vss 2f
Cw_c2 ck200 vss 2f
.ends div8
