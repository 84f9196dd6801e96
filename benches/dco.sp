* dco: the DCO bench's deck (specification, The check: rows coarse_inner_low to device_voltage): the DCO
* in transistors (the drawn block, from its extraction) with its real loads and the cells' wire loads. benches/dco.py runs it three times, each
* in a folder of its own in the run folder ("bands", "fine", "gm_op"), with the three files it includes
* written there, and reads what it prints or writes. To run one by hand, run that folder's copy with
* the sign-off's start-up file, which sets ngbehavior=hsa for the kit's models (the gm_op folder's copy
* at tt, run by hand without it, read the pair's gm as 27.96 mS, not 27.39):
* SPICE_USERINIT_DIR=build/signoff/baoret.sim.dco/spice ngspice -b dco.sp
* (a signoff sim run's folder; build/signoff/baoret/spice in a whole sign-off run)
*   dco_env.inc    the corner's models header, the cells' netlist and the drawn trunks (build/dco_trunk.spice)
*   dco_codes.inc  the DCO's current code (ib0-ib2) and its code lines (c0-c5, ft0-ft14, fb0-fb3): dc
*                  levels, or one behavioural pwl source a line stepping through the codes (a B-source's
*                  pwl sets no breakpoints, so the fixed step stays fixed)
*   dco_ctl.inc    the control block: a transient (trap, one fixed step) and the vectors it writes, or the
*                  pair's operating point at two current codes
.include dco_env.inc
* the DCO and its loads, joined as in pll_top (vdda = vdd, vss = 0; pll_top's bias_en and dco_en both on en);
* fd, the Sigma-Delta's unit, off; fast 0, the mirror-gate filter's bypass open (the product's state from
* band search on)
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Vfd fd 0 dc 0
Vfast fast 0 dc 0
Xbias en ibias ibias_cml vbf vdd 0 bias
* the coil lands on the drawn trunks (dco_trunk: their resistance, from the layout)
Xcoil lp ln lct 0 coil_pi
Xtrunk lp ln lct tp tn ct dco_trunk
Xdco tp tn ct en ib0 ib1 ib2 ibias fast c0 c1 c2 c3 c4 c5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10
+ ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 fd vbf vdd 0 dco
Xbuf tp tn ck vdd 0 dco_buf
Xcml tp tn outp outn ibias_cml vdd 0 cml_buf
* the 3.2 GHz load: 200 fF on each output (specification, Conditions)
Coutp outp 0 200f
Coutn outn 0 200f
.include dco_codes.inc
* start-up kick: a 1 mA, 100 ps current pulse across the tank
Ikick tn tp pulse(0 1m 0.1n 10p 10p 100p 1)
.option method=trap itl4=50
.include dco_ctl.inc
.end
