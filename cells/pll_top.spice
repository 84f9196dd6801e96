* pll_top: Baoret's analog loop, the blocks of the architecture joined (included by decks, not a cell).
* The logic (filter, decoder, Sigma-Delta, lock detection) is outside: in the benches it runs in
* co-simulation and drives the code lines; the spine hangs on ck800 (or its input load does).
* Supplies: vdda feeds the bias, the DCO, its buffer and the CML buffer; vddd the dividers, the
* detector and the receiver. Both sit at the corner's vdd.
.subckt pll_top vdda vddd vss ref_in out_p out_n ck800 en div_rst bb ref_clk ck200 s0 s1 s2 s3
+ c0 c1 c2 c3 c4 c5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14
+ fb0 fb1 fb2 fb3 fd ib0 ib1 ib2
* bias: 50 uA references for the DCO's current DAC and the CML tail, and the fine bank's vbf
Xbias en ibias_dco ibias_cml vbf vdda vss bias
* the tank: the coil's pi model, the top-fed NMOS pair, the coarse and fine banks
Xcoil tp tn ct vss coil_pi
Xcore tp tn ct en ib0 ib1 ib2 ibias_dco vdda vss dco_core
Xcoarse tp tn c0 c1 c2 c3 c4 c5 vss dco_coarse
Xfine tp tn ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 fd
+ vbf vss dco_fine
* 3.2 GHz out: the CML buffer (its 200 fF loads are the bench's)
Xcml tp tn out_p out_n ibias_cml vdda vss cml_buf
* feedback divider: tank to CMOS, two TSPC halvings to 800 MHz, the Johnson divide by 8 to 100 MHz
Xbuf tp tn ck3g2 vdda vss dco_buf
Xd2a ck3g2 ck1g6 ck1g6b vddd vss div2_tspc
Xd2b ck1g6 ck800 ck800b vddd vss div2_tspc
Xd8 ck800 div_rst div_p div_n s0 s1 s2 s3 ck200 vddd vss div8
* reference receiver and bang-bang detector
Xrx ref_in ref_clk vddd vss ref_rx
Xpd ref_clk div_p div_n bb vddd vss bbpd
.ends pll_top
