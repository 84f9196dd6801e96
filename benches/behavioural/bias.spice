* Behavioural stand-in for bias (debugging only): ideal 50 uA currents and vbf = 0.9 V.
.subckt bias en ibias_dco ibias_cml vbf vdd vss
Idco ibias_dco vss 50u
Icml vdd ibias_cml 50u
Vbf vbf vss 0.9
.ends bias
