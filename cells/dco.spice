* dco: the drawn block (architecture, Order of work 3): the DCO's active part without its coil, one layout
* (layout/dco.tcl). It joins its three parts, each in its own file: the cross-coupled pair with its current
* DAC (dco_core), the coarse bank (dco_coarse) and the fine bank (dco_fine). The coil (coil_pi) stays outside
* the block and joins it at tp, tn and ct. The parts carry no estimated wire loads: every bench runs the
* block from its extraction, which gives the drawn wiring's capacitance.
* Ports: the tank (tp tn ct), the current code and its enable (en ib0-ib2) with the bias's reference
* (ibias) and the mirror-gate filter's bypass (fast, 1 = closed), the coarse lines (c0-c5), the fine lines
* (ft0-ft14, fb0-fb3) and the Sigma-Delta's unit (fd), the fine bank's inner-node level (vbf), the core's
* supply (vdd) and ground (vss).
.include dco_core.spice
.include dco_coarse.spice
.include dco_fine.spice
.subckt dco tp tn ct en ib0 ib1 ib2 ibias fast c0 c1 c2 c3 c4 c5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10
+ ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 fd vbf vdd vss
Xcore tp tn ct en ib0 ib1 ib2 ibias fast vdd vss dco_core
Xcoarse tp tn c0 c1 c2 c3 c4 c5 vss dco_coarse
Xfine tp tn ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 fd vbf vss
+ dco_fine
.ends dco
