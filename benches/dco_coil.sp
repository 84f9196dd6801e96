* dco_coil: the coil model's differential Q at 3.2 GHz (specification, row coil_budget), the coil alone
* driven by +-0.5 V ac on its two ends. benches/dco.py runs it in the run folder's "coil" folder with
* dco_env.inc (the corner's models header and the cells' netlist) written there, and reads COILQ; to run it
* by hand, run that folder's copy as benches/dco.sp says: ngspice -b dco_coil.sp
.include dco_env.inc
Vp ta 0 dc 0 ac 0.5
Vn tb 0 dc 0 ac -0.5
Xcoil ta tb ct 0 coil_pi
.control
set num_threads=1
ac lin 1 3.2e9 3.2e9
let zd = 1/(-i(vp))
let qd = imag(zd)/real(zd)
echo COILQ $&qd
.endc
.end
