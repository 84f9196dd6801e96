* dco_coarse_q: the coarse bank's on-state Q as the tank sees it, the drawn trunks included (architecture,
* dco_coarse: on-state Q >= 40 as seen from the tank; design review, Review of the drawn DCO, V2).
* The drawn block's extraction cut down to the bank: coarse_bank.inc (written by benches/tank.py) holds
* one subcircuit a bit, coarse_bit0 ... coarse_bit5, and coarse_all: every line of the extracted block dco
* (merged) that touches that bit's plate nodes (xcoarse_aK, xcoarse_bK; every bit's for coarse_all): its
* switch fingers, plate resistors, MIMs and the plates' parasitic capacitors. A net of such a line that is
* neither a port nor the bit's own plate (another bit's plate, a code line of the fine bank, vdd) is tied to
* vss there: those are capacitors, lossless, read at an ac ground. Each copy hangs on its own pair of
* trunks (dco_trunk, the worst path from the coil's landing, at the corner's sheet value and temperature)
* and is driven across the landing by a 1 A ac current; every code line at vdd (each bit on).
* Y = 1 / (v(lKp) - v(lKn)) at 3.2 GHz; on-state Q = Im(Y) / Re(Y).
* benches/tank.py runs it in the run folder's "coarse_q" folder; to run it by hand, run that folder's copy
* with the sign-off's start-up file as benches/dco.sp says: ngspice -b dco_coarse_q.sp
*   dco_env.inc      the corner's models header, the cells' netlist and the drawn trunks
*   coarse_bank.inc  the bank cut from the extraction (above)
.include dco_env.inc
.include coarse_bank.inc
* every bit on
Vc0 c0 0 dc {vdd}
Vc1 c1 0 dc {vdd}
Vc2 c2 0 dc {vdd}
Vc3 c3 0 dc {vdd}
Vc4 c4 0 dc {vdd}
Vc5 c5 0 dc {vdd}
* one copy a bit (0-5) and the whole bank (9): the landing lKp, lKn, the trunks, the part; 1 TOhm from
* each landing to ground gives the plates behind the MIMs a dc level (1 pS, against the ~10 uS a bit loses)
Xt0 l0p l0n l0c t0p t0n t0c dco_trunk
Vct0 l0c 0 0
Rg0p l0p 0 1e12
Rg0n l0n 0 1e12
Xb0 t0p t0n c0 c1 c2 c3 c4 c5 0 coarse_bit0
Iac0 l0n l0p dc 0 ac 1
Xt1 l1p l1n l1c t1p t1n t1c dco_trunk
Vct1 l1c 0 0
Rg1p l1p 0 1e12
Rg1n l1n 0 1e12
Xb1 t1p t1n c0 c1 c2 c3 c4 c5 0 coarse_bit1
Iac1 l1n l1p dc 0 ac 1
Xt2 l2p l2n l2c t2p t2n t2c dco_trunk
Vct2 l2c 0 0
Rg2p l2p 0 1e12
Rg2n l2n 0 1e12
Xb2 t2p t2n c0 c1 c2 c3 c4 c5 0 coarse_bit2
Iac2 l2n l2p dc 0 ac 1
Xt3 l3p l3n l3c t3p t3n t3c dco_trunk
Vct3 l3c 0 0
Rg3p l3p 0 1e12
Rg3n l3n 0 1e12
Xb3 t3p t3n c0 c1 c2 c3 c4 c5 0 coarse_bit3
Iac3 l3n l3p dc 0 ac 1
Xt4 l4p l4n l4c t4p t4n t4c dco_trunk
Vct4 l4c 0 0
Rg4p l4p 0 1e12
Rg4n l4n 0 1e12
Xb4 t4p t4n c0 c1 c2 c3 c4 c5 0 coarse_bit4
Iac4 l4n l4p dc 0 ac 1
Xt5 l5p l5n l5c t5p t5n t5c dco_trunk
Vct5 l5c 0 0
Rg5p l5p 0 1e12
Rg5n l5n 0 1e12
Xb5 t5p t5n c0 c1 c2 c3 c4 c5 0 coarse_bit5
Iac5 l5n l5p dc 0 ac 1
Xt9 l9p l9n l9c t9p t9n t9c dco_trunk
Vct9 l9c 0 0
Rg9p l9p 0 1e12
Rg9n l9n 0 1e12
Xb9 t9p t9n c0 c1 c2 c3 c4 c5 0 coarse_all
Iac9 l9n l9p dc 0 ac 1
.control
set num_threads=1
ac lin 1 3.2e9 3.2e9
let y_0 = 1 / (v(l0p) - v(l0n))
let y_1 = 1 / (v(l1p) - v(l1n))
let y_2 = 1 / (v(l2p) - v(l2n))
let y_3 = 1 / (v(l3p) - v(l3n))
let y_4 = 1 / (v(l4p) - v(l4n))
let y_5 = 1 / (v(l5p) - v(l5n))
let y_9 = 1 / (v(l9p) - v(l9n))
print y_0
print y_1
print y_2
print y_3
print y_4
print y_5
print y_9
.endc
.end
