* dco_tank: the DCO bench's deck for the start-up margin (specification, row startup_margin): the loaded
* tank's differential loss conductance from an .ac of coil, banks and loads, the DCO of benches/dco.sp with
* the cross-coupled pair left out and the centre tap held at the pair's operating-point level. A 1 A ac
* current across the tank; G = real(1 / (v(tp) - v(tn))). benches/dco.py runs it in the run folder's
* "gm_ac" folder with the files it includes written there; to run it by hand, run that folder's copy
* as benches/dco.sp says (with the sign-off's start-up file): ngspice -b dco_tank.sp
*   dco_env.inc    the corner's models header, the cells' netlist and .param vct, the centre tap's level
*                  in the operating point of the "gm_op" run
*   dco_codes.inc  the code lines c0-c5, ft0-ft14, fb0-fb3 as dc sources at 0
*   dco_ctl.inc    the control block: for each band and fine code, the lines' levels altered, an .ac at
*                  the frequency the "bands" run measured there, and G printed
.include dco_env.inc
* the DCO and its loads as in benches/dco.sp, the pair (dco_core) left out
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Vfd fd 0 dc 0
Xbias en ibias ibias_cml vbf vdd 0 bias
Xcoil tp tn ct 0 coil_pi
Vct ct 0 dc {vct}
Xcoarse tp tn c0 c1 c2 c3 c4 c5 0 dco_coarse
Xfine tp tn ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 fd vbf 0 dco_fine
Xbuf tp tn ck vdd 0 dco_buf
Xcml tp tn outp outn ibias_cml vdd 0 cml_buf
Coutp outp 0 200f
Coutn outn 0 200f
.include dco_codes.inc
Iac tn tp dc 0 ac 1
.include dco_ctl.inc
.end
