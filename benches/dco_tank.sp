* dco_tank: the DCO bench's deck for the start-up margin (specification, row startup_margin): the
* differential admittance across the tank from an .ac of the whole DCO of benches/dco.sp (coil, the drawn
* block and the loads) at its operating point at the lowest current code, where the pair conducts with
* gm: Re(Y) = G_tank + gds/2 - gm/2, the pair's negative conductance against the loaded tank's loss and the
* pair's own (benches/dco.py turns it into the margin). A 1 A ac current across the tank;
* Y = 1 / (v(tp) - v(tn)). The pair can't be left out of a drawn block, so it is measured in it.
* benches/dco.py runs it in the run folder's "gm_ac" folder with the files it includes written there; to
* run it by hand, run that folder's copy as benches/dco.sp says (with the sign-off's start-up file):
* ngspice -b dco_tank.sp
*   dco_env.inc    the corner's models header, the cells' netlist and the drawn trunks (build/dco_trunk.spice)
*   dco_codes.inc  the current code (ib0-ib2) and the code lines c0-c5, ft0-ft14, fb0-fb3 as dc sources
*   dco_ctl.inc    the control block: for each band and fine code, the lines' levels altered, an .ac at
*                  the frequency the "bands" run measured there, and Re(Y) printed
.include dco_env.inc
* the DCO and its loads as in benches/dco.sp, no start-up kick
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Vfd fd 0 dc 0
* the mirror-gate filter's bypass open (fast = 0), the state the product runs in from band search on
Vfast fast 0 dc 0
Xbias en ibias ibias_cml vbf vdd 0 bias
* the coil lands on the drawn trunks (dco_trunk: their resistance, from the layout)
Xcoil lp ln lct 0 coil_pi
Xtrunk lp ln lct tp tn ct dco_trunk
Xdco tp tn ct en ib0 ib1 ib2 ibias fast c0 c1 c2 c3 c4 c5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10
+ ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 fd vbf vdd 0 dco
Xbuf tp tn ck vdd 0 dco_buf
Xcml tp tn outp outn ibias_cml vdd 0 cml_buf
Coutp outp 0 200f
Coutn outn 0 200f
.include dco_codes.inc
Iac tn tp dc 0 ac 1
.include dco_ctl.inc
.end
