* ref_rx: reference receiver. AC coupling, slicer inverter biased at its own trip point by a scaled replica,
* ~100 mV of hysteresis from a weak resistive positive feedback (keeper), two inverters to ck.
* With no reference the keeper holds node a ~50 mV beyond the trip point (no edges); with the reference
* running the keeper's current averages out over the cycle (50 % duty) and only the sine sets the edges.
* ck is the inverse of the input sine (three inversions).
* Ports: in ck vdd vss
.subckt ref_rx in ck vdd vss
Xcc in a sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                 $ 2 pF coupling: kT/C on node a ~45 uV rms (~0.2 ps at 0.25 V/ns)
Xrb vm a vss sky130_fd_pr__res_xhigh_po w=0.35 l=6                            $ Rb ~50 kOhm to the replica trip voltage: high-pass corner ~1.6 MHz with Cc
Xrh o2 a vss sky130_fd_pr__res_xhigh_po w=0.35 l=102                          $ Rh ~17 Rb: keeper, +-0.9 V x Rb/(Rb+Rh) = +-50 mV at node a (hysteresis ~100 mV)
* replica: same N/P ratio and L as the slicer, input tied to output, sits at the slicer's trip point
Xrpn vm vm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1         $ 0.42x the slicer: ~40 uA standing current
Xrpp vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1         $ same P/N ratio as the slicer
Xcvm vm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                              $ 0.2 pF: holds vm against the Rb and keeper currents, filters the replica noise
* slicer
Xs1n o1 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1             $ slicer: minimum L for speed, W for gm (noise) against the 0.25 V/ns input slope
Xs1p o1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 mult=1             $ 2x the NMOS: trip near the sine's mid level
* second inverter: in phase with node a, feeds the keeper
Xs2n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1         $ sharpens o1; small load on the slicer
Xs2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1         $ 2x the NMOS for equal edges (duty)
* output inverter
Xs3n ck o2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1            $ drives the bbpd clock and the logic's clock input (~20 fF) with ~20 ps edges
Xs3p ck o2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=1            $ 2x the NMOS for equal edges (duty)
.ends ref_rx
