* div8: divide-by-8 of the 800 MHz clock, a 4-flop Johnson counter of static CMOS, self-correcting.
* Ring (s3 s2 s1 s0): 0000 0001 0011 0111 1111 1110 1100 1000; s1 <= s0, s2 <= s1, s3 <= s2, and
*   s0 <= ~s3 & (s0 | ~s1 & ~s2)
* The last factor is 1 in every ring state, so the ring is the plain Johnson ring; in the 8 unused states it
* clears s0 where needed, and every unused state is in the ring within 3 edges (the same table by hand:
* 0101 -> 1011 -> 0110 -> 1100; exhaustive check of the 16 states by the div8 power-up bench). No gate on
* fewer inputs does it: an exhaustive search over every NOR2, AOI21 and OAI21 of the state bits and their
* complements in place of ~s3 found none that keeps the ring and rejoins it from every state in 4 edges.
* Clock: cn = NOR(ck, r) and cp = ~cn, shared by the four Johnson flops and the ck200 flop. While r = 1 the local
* clock stands in its high phase (cp = 1): every master is closed and every slave open.
* Reset: rst (active high, from the reference-clock domain) sets the synchroniser at once (r = 1); r clears
* the five masters (one NMOS each; the masters are closed and their keepers' pull-ups off), and the open
* slaves pass the masters' 0 to s0..s3 at once, with or without a clock (asynchronous assertion). r falls
* just after the first rising ck edge after rst falls (release on the clock, one synchroniser flop: the logic
* launches rst and this flop has a whole cycle to settle). r falls while ck is high, so the local clock makes
* no edge of its own; its first rising edge is the next ck edge, which gives 0001. From the release edge,
* div_p (= ~s3) falls on the 4th edge and first rises on the 8th edge: one reference period.
* Flops: transmission-gate master-slave, static, with clocked keepers: each storage node is held by a clocked
* inverter that is off while its gate writes, so no write fights a keeper and none is ratioed: each write
* completes in its clock phase with the standard PMOS threshold near 0.92 V (ss, -40 C). A flop's output q is its slave's inverter, which drives the next flop, the gates and the s port;
* outside loads sit only on q, and as gates on sn0 and sn1.
* ck200 = s0 XOR s2 from its own flop (see below): a flop output, so its edges all follow the clock edge by
* the same delay (a gate on s0 and s2 alternated its periods, since ck200 rose once through s0 rising and once
* through s0 falling).
* div_p/div_n: from flop 3's output s3 through a phase splitter (two inverters against a gate and an inverter).
* Wire loads: every net between gates carries cw_* = 2 fF (architecture, Blocks, ports and budgets); the
* master and slave nodes inside each flop carry 1 fF. Diffusion: ad = as = 0.29 um x w, pd = ps = 2 w + 0.58 um.
* Keepers: minimum devices in stacks; they hold against leakage only (the fast, hot crossing is in the div8
* bench's grid of own runs, docs/failures.md).

* Positive-edge master-slave flop. m follows d while cp = 0; at cp rising the slave node sn takes mb = ~d,
* and q = ~sn = d. r = 1 pulls m to 0 (the master is closed then: cp = 1, and its keeper's pull-up is off with
* r), so mb = 1, sn = 1 through the open slave, q = 0.
.subckt div8_dff d cp cn r q sn m mb vdd vss
XT1n d  cn m   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, minimum: no keeper fights it
XT1p d  cp m   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master input gate, PMOS half, 2x: passes a 1 as fast as the NMOS half passes a 0
XI1p mb m  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master inverter: the slave gate and two keeper gates (~4 fF), 2x NMOS
XI1n mb m  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter NMOS, minimum
XK1r k1a r  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper pull-up, off while r = 1: the reset NMOS writes m = 0 unopposed
XK1p k1b mb k1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, clocked inverter mb -> m: holds against leakage only, minimum
XK1c m  cn k1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock gate: on while cn = 0 (master closed)
XK1d m  cp k1e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock gate: on while cp = 1 (master closed)
XK1n k1e mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper NMOS, minimum
XR1  m  r  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: m = 0 (master closed while r = 1), minimum
XT2n mb cp sn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, minimum
XT2p mb cn sn  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input gate, PMOS half, 2x
XQp  q  sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output q = ~sn: the next flop's gate, the s0 gate, the s port, the splitter or XNOR (~10 fF), 1.5x NMOS
XQn  q  sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output q NMOS, 2x minimum
XK2p k2a q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, clocked inverter q -> sn, minimum
XK2c sn cp k2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock gate: on while cp = 0 (slave closed)
XK2d sn cn k2e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock gate: on while cn = 1 (slave closed)
XK2n k2e q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper NMOS, minimum
Cw_m  m  vss 1f
Cw_sn sn vss 1f
.ends div8_dff

.subckt div8 ck rst div_p div_n s0 s1 s2 s3 ck200 vdd vss
* reset synchroniser on ck itself (not the gated clock), a master-slave flop with clocked keepers, set by rst.
* Master: ab = 0 at once while rst = 1; ab = 1 while ck = 0 and rst = 0; held by a clocked keeper (from
* a = ~ab) while ck = 1. Slave: x = 0, r = 1 at once while rst = 1; x = ab (a clocked inverter of a) while
* ck = 1; held by a clocked keeper (from r = ~x) while ck = 0. So r falls on the first rising ck edge after
* rst falls. Every keeper's pull-up is off while rst = 1, so rst writes ab = 0 and x = 0 unopposed.
XS0p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ckb = ~ck for the synchroniser's clocked gates (four gates), 2x NMOS
XS0n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ckb inverter NMOS, minimum
XS1 ab ck sk1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master write (ck low and rst low: ab = 1), 2x for the two-high stack; no keeper fights it
XS2 sk1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master write stack, rst
XS3 ab rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst sets the master at once (ab = 0), minimum
XS4 a  ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master inverter a = ~ab: the keeper and the slave's clocked inverter (four gates), 2x NMOS
XS5 a  ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter NMOS, minimum
XS6r sa rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper pull-up, off while rst = 1
XS6 sb a  sa  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, clocked inverter a -> ab, minimum
XS6c ab ckb sb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock gate: on while ck = 1
XS7c ab ck sc  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock gate: on while ck = 1
XS7 sc  a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper NMOS, minimum
XS8p sd a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave write, clocked inverter a -> x while ck = 1 (x = ab): 2x for the two-high stack
XS8c x  ckb sd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave write clock gate: on while ck = 1
XS9c x  ck se  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave write clock gate, NMOS: on while ck = 1
XS9 se  a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave write NMOS (x = 0 while ab = 0), minimum
XS10 x rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst sets the slave at once (x = 0, r = 1), minimum
XS11 r x  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ r = ~x: five reset NMOS, five keeper pull-ups, the NOR and the slave keeper (~12 gates), 1.5x NMOS
XS12 r x  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ r = ~x NMOS: r falls within ck's high phase after the release edge
XS13r sf rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper pull-up, off while rst = 1
XS13 sg r  sf  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, clocked inverter r -> x, minimum
XS13c x ck sg  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock gate: on while ck = 0
XS14c x ckb sh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock gate: on while ck = 0
XS14 sh r  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper NMOS, minimum
* local clock: cn = NOR(ck, r), cp = ~cn, shared by the five flops (about 10 gates each)
XC1 cn ck cc1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR PMOS (ck), 2x for the two-high stack: cn carries 10 gates + XC5 (~15 fF)
XC2 cc1 r vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR PMOS (r), static while the clock runs
XC3 cn ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR NMOS (ck): the active edge (ck rising) pulls cn down
XC4 cn r  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR NMOS (r): holds cn = 0 in reset, minimum
XC5 cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ cp = ~cn: 10 gates (~12 fF), 2x NMOS
XC6 cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cp inverter NMOS
* the Johnson flops; s0..s3 are the flops' outputs
Xf0 d0 cp cn r s0 sn0 m0 mb0 vdd vss div8_dff
Xf1 s0 cp cn r s1 sn1 m1 mb1 vdd vss div8_dff
Xf2 s1 cp cn r s2 sn2 m2 mb2 vdd vss div8_dff
Xf3 s2 cp cn r s3 sn3 m3 mb3 vdd vss div8_dff
* d0 = ~(s3 | sn0 & (s1 | s2)), sn0 = ~s0: one complex gate; sn0 only sees a gate (no drive is taken from it)
XG1 d0 s3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down by s3 (the Johnson inversion), minimum: d0 has a whole cycle
XG2 d0 sn0 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ correction branch: ~s0 in series with (s1 | s2), minimum
XG3 g1 s1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ correction branch
XG4 g1 s2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ correction branch
XG5 g2 s3  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up stack s3, (sn0 | s1 & s2): up to three high, 5x wide, so d0 rises within half a cycle at ss, -40 C
XG6 d0 sn0 g2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up stack, sn0 branch
XG7 g3 s1  g2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up stack, s1 & s2 branch
XG8 d0 s2  g3 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up stack, s1 & s2 branch
* div_p/div_n: a phase splitter on s3 (flop 3's output), so both come from the same node with equal delay:
* div_n = s3 through two inverters, div_p = s3 through an always-on transmission gate and one inverter.
XDap pa s3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ splitter, div_n side first inverter: its delay matches the gate XDt
XDan pa s3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ splitter first inverter NMOS
XDbp div_n pa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ div_n driver: the detector's input (its front inverter, 3/6 um at L 0.29: 17.4 fF at tt, 17.7 ss, 17.4 ff, the charge of a 30 ps full-swing edge into bbpd's inp over vdd, own runs of issue 6, not a bench) + 2 fF wire, 2x
XDbn div_n pa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div_n driver NMOS
XDtn ta vdd s3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always-on gate, NMOS half: stands in for one inverter delay
XDtp ta vss s3  vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ always-on gate, PMOS half, 1.5x: ta rises (div_p falls) as fast as pa falls (div_n rises)
XDcp div_p ta vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ div_p driver, the same as the div_n driver
XDcn div_p ta vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div_p driver NMOS
* ck200 = s0 XOR s2 from its own flop, clocked with the state: its D is the value s0 XOR s2 takes after the
* edge, XNOR(s3, s1) (next s0 = ~s3, next s2 = s1 in the ring), from two transmission gates on the flops'
* outputs, which settle early in the cycle (a latch on the masters' XNOR(mb0, mb2) alternated its periods by
* +-58 ps at ss, 950 MHz: flop 0's master settles last, through the s0 gate). The master m4 is reset like the
* others (r = 1: m4 = 0, ck200 = 0); the slave has a clocked keeper, so cs = 0 and cs = 1 are written alike.
XX0p n3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ n3 = ~s3 for the XNOR alone (on the splitter's node it slowed div_n by 70-90 ps), as a flop output
XX0n n3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ n3 inverter NMOS
XX1n x4 s1  s3  vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ XNOR: passes s3 while s1 = 1, 1.5x: two gates in series write m4
XX1p x4 sn1 s3  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ XNOR, PMOS half (sn1 = ~s1 only sees gates), 3x
XX2n x4 sn1 n3  vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ XNOR: passes n3 = ~s3 while s1 = 0, 1.5x
XX2p x4 s1  n3  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ XNOR, PMOS half, 3x
XA1n x4 cn m4  vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ ck200 master input gate, 1.5x: the second of two gates in series
XA1p x4 cp m4  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ck200 master input gate, PMOS half, 3x
XA2p mb4 m4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ck200 master inverter, as the flops'
XA2n mb4 m4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ck200 master inverter NMOS, as the flops'
XA3r k4a r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ck200 master keeper pull-up, off while r = 1, as the flops'
XA3p k4b mb4 k4a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ck200 master keeper, clocked inverter mb4 -> m4, minimum
XA3c m4 cn k4b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ck200 master keeper clock gate: on while cn = 0 (master closed)
XA3d m4 cp k4e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ck200 master keeper clock gate: on while cp = 1 (master closed)
XA3n k4e mb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ck200 master keeper NMOS, minimum
XA4 m4 r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: m4 = 0 against the weak keeper (master closed while r = 1), minimum
XL1n mb4 cp cs  vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ ck200 slave gate, 1.5x: balances the 3x PMOS half (cs = 0 and cs = 1 written alike)
XL1p mb4 cn cs  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ck200 slave gate, PMOS half, 3x
XL2p ck200 cs vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ck200 driver (the sigma-delta's clock: a few flops + wire), as a flop output
XL2n ck200 cs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ck200 driver NMOS, 0.4x the PMOS: the fall follows the faster cs = 1 write, so ck200 rises and falls alike (duty)
XL3p lk1 ck200 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ck200 slave keeper, clocked (no fight with the write, so cs = 0 and cs = 1 are written alike at every corner), minimum
XL4p cs cp lk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock gate: on while cp = 0 (slave closed)
XL4n cs cn lk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock gate: on while cn = 1 (slave closed)
XL3n lk2 ck200 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ck200 slave keeper NMOS, clocked, minimum
* estimated wire loads, 2 fF on every net between gates and on the ports
Cw_ck ck vss 2f
Cw_rst rst vss 2f
Cw_ab ab vss 2f
Cw_x x vss 2f
Cw_ckb ckb vss 2f
Cw_a a vss 2f
Cw_r r vss 2f
Cw_cn cn vss 2f
Cw_cp cp vss 2f
Cw_d0 d0 vss 2f
Cw_s0 s0 vss 2f
Cw_s1 s1 vss 2f
Cw_s2 s2 vss 2f
Cw_s3 s3 vss 2f
Cw_sn0 sn0 vss 2f
Cw_n3 n3 vss 2f
Cw_x4 x4 vss 2f
Cw_m4 m4 vss 1f
Cw_mb4 mb4 vss 2f
Cw_sn1 sn1 vss 2f
Cw_cs cs vss 2f
Cw_pa pa vss 2f
Cw_ta ta vss 2f
Cw_dp div_p vss 2f
Cw_dn div_n vss 2f
Cw_c2 ck200 vss 2f
.ends div8
