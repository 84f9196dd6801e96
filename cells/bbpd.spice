* bbpd: bang-bang phase detector. Front inverters, StrongARM latch clocked on ck rising, NAND SR latch,
* master-slave flop capturing on ck falling, output bb.
* With rail-to-rail divider edges a StrongARM keeps following its inputs until it has regenerated: its
* decision lands some tens of ps after the ck edge, and near that point the input's final level fights the
* early decision. The front inverters' delay re-centres the decision on the ck edge (L sets it); the
* shorting device between x1 and x2 lets the side that has started to fall finish after its input turns off.
* bb = 1: inp (div_p) was already high at the rising ck edge, i.e. the divider edge came before the reference.
* Ports: ck inp inn bb vdd vss
.subckt bbpd ck inp inn bb vdd vss
* input front end: one inverter a side, crossed (ib = not inn drives the inp-side device, ia = not inp the inn side);
* it isolates div_p/div_n from the latch's kickback, sets the static offset and delays the inputs by about the
* latch's own aperture delay, so the decision flips where the divider edge meets the ck edge
Xa1n ia inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=1 mult=1          $ W L = 0.7 um2: trip-point sigma ~3.5 mV; L = 0.35 sets the delay that centres the decision (0.42: -4.7 to +4.1 ps over corners before the short)
Xa1p ia inp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 mult=1          $ 2x the NMOS: trip near vdd/2
Xb1n ib inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=1 mult=1          $ matched to Xa1n
Xb1p ib inn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 mult=1          $ matched to Xa1p
* StrongARM latch: ck low resets (outp, outn, x1, x2 at vdd); ck high evaluates
Xmt tail ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1             $ tail switch: wide enough to start the integration within a few ps of the ck edge
Xm1 x1 ib tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1              $ input pair: small and fast; its offset is divided by the front inverter gain
Xm2 x2 ia tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1              $ matched to Xm1
Xm3 outn outp x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1            $ latch NMOS: minimum L; W = 2 gave the shortest tau of W = 1, 2, 3 (gm against self-load)
Xm4 outp outn x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1            $ matched to Xm3
Xm5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 mult=1           $ latch PMOS: as the NMOS (W = 1 here gave a longer tau)
Xm6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 mult=1           $ matched to Xm5
Xm7 outn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 mult=1           $ reset of outn: small, resets in < 1 ns
Xm8 outp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 mult=1           $ reset of outp
Xm9 x1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 mult=1             $ reset of x1: removes memory of the last decision
Xm10 x2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 mult=1            $ reset of x2
Xsh x1 vdd x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1              $ shorting device: the side that has started to fall keeps a path to the tail after its input turns off (0.7 and 1.5 um gave longer tau)
Ccw_outp outp vss 2f                                                            $ estimated wire load
Ccw_outn outn vss 2f                                                            $ estimated wire load
* SR latch of two NAND2: outn falls (inp > inn) sets q = 1; both high (reset phase) holds
Xsa1 q outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1          $ minimum: 100 MHz, small load on the latch outputs
Xsa2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1            $ minimum
Xsa3 q outn sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1           $ minimum (two in series)
Xsa4 sa qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1           $ minimum
Xsb1 qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1         $ mirror of the q side (equal loads on outp and outn)
Xsb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1            $ minimum
Xsb3 qb outp sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1          $ minimum
Xsb4 sb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1            $ minimum
* clock inverter for the flop
Xci1 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1          $ minimum: drives four TG gates
Xci2 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1          $ 2x for equal edges
* master (transparent while ck high, holds on ck falling), input q
Xtm1n q ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1             $ TG, minimum
Xtm1p q ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1            $ TG, minimum
Xim1n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1           $ minimum
Xim1p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1           $ 2x for equal edges
Xim2n mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1          $ feedback inverter, minimum
Xim2p mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1          $ feedback inverter, minimum
Xtm2n mf ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1           $ feedback TG (on while ck low), minimum
Xtm2p mf ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1            $ feedback TG, minimum
* slave (transparent while ck low), input mb, output bb = q captured at ck falling
Xts1n mb ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1           $ TG, minimum
Xts1p mb ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1            $ TG, minimum
Xis1n bb s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1           $ output inverter: drives bb to the logic (a few fF)
Xis1p bb s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1           $ 2x for equal edges
Xis2n sf bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1          $ feedback inverter, minimum
Xis2p sf bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1          $ feedback inverter, minimum
Xts2n sf ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1            $ feedback TG (on while ck high), minimum
Xts2p sf ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1           $ feedback TG, minimum
.ends bbpd
