* Behavioural stand-in for dco_fine (debugging only): ideal switched capacitors, one unit of
* 0.108 fF differential (about 140 kHz at 3.2 GHz with the behavioural coil); 15 groups of 16 units,
* binary lines of 1, 2, 4 and 8 units, and one Sigma-Delta unit. Uses cbit of the behavioural coarse bank.
.subckt dco_fine tp tn ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14
+ fb0 fb1 fb2 fb3 fd vbf vss
.param cu = 0.108f
Xt0 tp tn ft0 vss cbit c = {16 * cu}
Xt1 tp tn ft1 vss cbit c = {16 * cu}
Xt2 tp tn ft2 vss cbit c = {16 * cu}
Xt3 tp tn ft3 vss cbit c = {16 * cu}
Xt4 tp tn ft4 vss cbit c = {16 * cu}
Xt5 tp tn ft5 vss cbit c = {16 * cu}
Xt6 tp tn ft6 vss cbit c = {16 * cu}
Xt7 tp tn ft7 vss cbit c = {16 * cu}
Xt8 tp tn ft8 vss cbit c = {16 * cu}
Xt9 tp tn ft9 vss cbit c = {16 * cu}
Xt10 tp tn ft10 vss cbit c = {16 * cu}
Xt11 tp tn ft11 vss cbit c = {16 * cu}
Xt12 tp tn ft12 vss cbit c = {16 * cu}
Xt13 tp tn ft13 vss cbit c = {16 * cu}
Xt14 tp tn ft14 vss cbit c = {16 * cu}
Xb0 tp tn fb0 vss cbit c = {cu}
Xb1 tp tn fb1 vss cbit c = {2 * cu}
Xb2 tp tn fb2 vss cbit c = {4 * cu}
Xb3 tp tn fb3 vss cbit c = {8 * cu}
Xd tp tn fd vss cbit c = {cu}
Rvbf vbf vss 1meg
.ends dco_fine
