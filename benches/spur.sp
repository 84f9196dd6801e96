* spur: the detector-and-bank bench's main run (specification, row ref_spur; architecture, Budgets:
* reference spur). benches/spur.py writes the four files this deck includes into the run folder, runs it
* there and reads spur_main.raw; to run it by hand, run that folder's copy: ngspice -b spur.sp
*   spur_env.inc    the corner's models header, the cells' netlist, the drawn trunks (build/dco_trunk.spice)
*                   and cells/pll_top.spice
*   spur_codes.inc  the DCO's current code and the code lines: the coarse band, and the fine bank's
*                   lines ft/fb/fd following the locked loop's code sequence (one behavioural pwl source a
*                   line: no breakpoints, so the fixed step stays fixed)
*   spur_state.inc  the settled DCO that the run starts from: .ic of every node of the DCO runs
*   spur_ctl.inc    the control block: the inductors' currents, the transient (trap, one fixed step) and
*                   the vectors written
* The whole loop but its logic, as pll_top joins it: every block in transistors on the IP's two supply pins
* (vdda: bias, DCO, dco_buf, CML buffer; vddd: dividers, receiver, detector; both at the corner's vdd, as the
* specification's conditions give them). The reference through its 50 Ohm source and 2 pF of pin into the
* receiver, which clocks the StrongARM detector; the detector's inputs are div8's outputs div_p/div_n, so
* its kickback lands where the product's does and its current is drawn from vddd. The 3.2 GHz load is the
* specification's 200 fF a side; the spine is replaced by its input load on ck800 (loop_tran's 20 fF).
.include spur_env.inc
.option method=trap
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
* bias and DCO on one enable (pll_top's bias_en and dco_en); fast 0: the mirror-gate filter's bypass open,
* the product's state from band search on
Ven en 0 {vdd}
Vfast fast 0 0
* div8 held in reset from the restart, released at 5 ns: the dividers and the detector start from rest
Vdivrst div_rst 0 pwl(0 {vdd} 5n {vdd} 5.02n 0)
* the reference: 100 MHz sine, 0.8 V peak-to-peak, 50 Ohm, 2 pF at the pin (specification, Conditions)
Bref ref_src 0 V = 0.4 * sin(2 * pi * 100e6 * time)
Rs ref_src ref_in 50
Cpin ref_in 0 2p
* 3.2 GHz load and the spine's input load
Cop out_p 0 200f
Con out_n 0 200f
Cspine ck800 0 20f
.include spur_codes.inc
Xt vdda vddd 0 ref_in out_p out_n ck800 en en fast div_rst bb ref_clk ck200 s0 s1 s2 s3
+ c0 c1 c2 c3 c4 c5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14
+ fb0 fb1 fb2 fb3 fd ib0 ib1 ib2 pll_top
.include spur_state.inc
.include spur_ctl.inc
.end
