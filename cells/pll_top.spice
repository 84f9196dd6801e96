* pll_top: Baoret's analog loop, the blocks of the architecture joined (included by decks, not a cell).
* The logic (filter, decoder, Sigma-Delta, lock detection) is outside: in the benches it runs in
* co-simulation and drives the code lines; the spine hangs on ck800 (or its input load does).
* Supplies: vdda feeds the bias, the DCO, its buffer and the CML buffer; vddd the dividers, the
* detector and the receiver. Both sit at the corner's vdd. Each block takes its supply through a 0 V
* source (vs_*), so that a bench can read each block's current (i(v.xt.vs_core) and so on).
.subckt pll_top vdda vddd vss ref_in out_p out_n ck800 bias_en dco_en fast div_rst bb ref_clk ck200
+ s0 s1 s2 s3 c0 c1 c2 c3 c4 c5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14
+ fb0 fb1 fb2 fb3 fd ib0 ib1 ib2
* Enables, two pins (architecture, Logic: seq): bias_en starts the bias cell, dco_en the DCO's current DAC,
* so that the sequencer's BIAS state charges the references and the DAC's mirror-gate filter before the
* DCO starts. fast (1 = closed) is that filter's bypass, which the sequencer holds closed through BIAS and
* DCO_START (design review, Review of the loop at every corner, T2)
* bias: 50 uA references for the DCO's current DAC and the CML tail, and the fine bank's vbf
Vs_bias vdda va_bias 0
Xbias bias_en ibias_dco ibias_cml vbf va_bias vss bias
* the tank: the coil's pi model and the drawn DCO block (the top-fed NMOS pair with its DAC, the coarse
* and fine banks); the block's supply (vs_core) feeds only its DAC and switch drivers. The coil lands on
* the block's trunks over the pair; the trunks' resistance (dco_trunk, build/dco_trunk.spice, which `make
* layout` writes from the drawn segments and every deck including this file includes) lies between the
* coil's terminals (lp ln lct) and the block's (design review, Review of the drawn DCO, V2)
Xcoil lp ln lct vss coil_pi
Xtrunk lp ln lct tp tn ct dco_trunk
Vs_core vdda va_core 0
Xdco tp tn ct dco_en ib0 ib1 ib2 ibias_dco fast c0 c1 c2 c3 c4 c5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9
+ ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 fd vbf va_core vss dco
* 3.2 GHz out: the CML buffer (its 200 fF loads are the bench's)
Vs_cml vdda va_cml 0
Xcml tp tn out_p out_n ibias_cml va_cml vss cml_buf
* feedback divider: tank to CMOS, two TSPC halvings to 800 MHz, the Johnson divide by 8 to 100 MHz
Vs_buf vdda va_buf 0
Xbuf tp tn ck3g2 va_buf vss dco_buf
Vs_d2a vddd vd_d2a 0
Xd2a ck3g2 ck1g6 ck1g6b vd_d2a vss div2_tspc
Vs_d2b vddd vd_d2b 0
Xd2b ck1g6 ck800 ck800b vd_d2b vss div2_tspc
Vs_d8 vddd vd_d8 0
Xd8 ck800 div_rst div_p div_n s0 s1 s2 s3 ck200 vd_d8 vss div8
* reference receiver and bang-bang detector
Vs_rx vddd vd_rx 0
Xrx ref_in ref_clk vd_rx vss ref_rx
Vs_pd vddd vd_pd 0
Xpd ref_clk div_p div_n bb vd_pd vss bbpd
.ends pll_top
