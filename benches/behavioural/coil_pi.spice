* Behavioural stand-in for coil_pi (debugging only): an ideal 2.0 nH differential coil with its
* loss as one parallel resistor, Rp = Q * w * L = 10 * 2*pi*3.2 GHz * 2 nH = 402 Ohm differential.
.subckt coil_pi ta tb ct sub
L1 ta ct 1n
L2 ct tb 1n
Rp ta tb 402
.ends coil_pi
