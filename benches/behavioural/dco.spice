* Behavioural stand-in for dco (debugging only): the drawn block's three parts joined as in
* cells/dco.spice (same ports), each part its behavioural stand-in (dco_core, dco_coarse, dco_fine of
* this folder, which the run's cell list brings in beside this one).
.subckt dco tp tn ct en ib0 ib1 ib2 ibias fast c0 c1 c2 c3 c4 c5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10
+ ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 fd vbf vdd vss
Xcore tp tn ct en ib0 ib1 ib2 ibias fast vdd vss dco_core
Xcoarse tp tn c0 c1 c2 c3 c4 c5 vss dco_coarse
Xfine tp tn ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 fd vbf vss
+ dco_fine
.ends dco
