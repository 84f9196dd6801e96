* ref_rx: reference receiver. AC coupling, slicer inverter biased at its own trip point by a scaled replica
* (self-biased), ~100 mV of hysteresis from a weak resistive positive feedback (keeper), two inverters to ck.
* The slicer's input slope is the sine's, ~0.24 V/ns (0.8 Vpp, 100 MHz, after the 50 Ohm / 2 pF source and
* Cc); the added jitter is the slicer's and the second inverter's noise over their input slopes, so the
* slicer has gain (LVT, L = 0.5) and a bandwidth-limiting load, and the second inverter is wide and loaded.
* With no reference the keeper holds node a ~50 mV beyond the trip point (no edges); with the reference
* running the keeper's current averages out over the cycle (50 % duty) and only the sine sets the edges.
* ck is the inverse of the input sine (three inversions).
* Ports: in ck vdd vss
.subckt ref_rx in ck vdd vss
Xcc in a sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                 $ 2 pF coupling: kT/C on node a ~45 uV rms (~0.2 ps at 0.25 V/ns)
Xrb vm a vss sky130_fd_pr__res_xhigh_po w=0.35 l=6                            $ Rb ~50 kOhm to the replica trip voltage: high-pass corner ~1.6 MHz with Cc
Xrh o2 a vss sky130_fd_pr__res_xhigh_po w=0.35 l=102                          $ Rh ~17 Rb: keeper, +-0.9 V x Rb/(Rb+Rh) = +-50 mV at node a (hysteresis ~100 mV)
* replica: same N/P ratio and L as the slicer, input tied to output, sits at the slicer's trip point
Xrpn vm vm vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=1 mult=1     $ replica: 1/4 of the slicer, same L: sits at its trip point; ~80 uA standing at tt
Xrpp vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 mult=1       $ same P/N ratio and L as the slicer
Xcvm vm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                              $ 0.2 pF: holds vm against the Rb and keeper currents, filters the replica noise
* slicer: its input-referred noise over the input slope (0.25 V/ns) is the added jitter
Xs1n o1 a vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 mult=1       $ slicer: LVT for gm at a mid-rail trip, L = 0.5 for gain ~12; W for bandwidth into Xcl at ss
Xs1p o1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 mult=1       $ 2x the NMOS: trip near mid-rail
Xcl o1 vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2                         $ 300 fF: limits the slicer's noise bandwidth (input-referred noise ~ kT/(gain x C))
* second inverter: in phase with node a, feeds the keeper
Xs2n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 mult=1            $ wide: its input-referred noise over the slowed o1 edge (~1.2 V/ns at ss) ~0.1 ps (8/16 slowed o1 more than it helped)
Xs2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 mult=1           $ 2x the NMOS for equal edges (duty)
Xco2 o2 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9                            $ 30 fF: limits the second inverter's noise bandwidth
* output inverter
Xs3n ck o2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=1            $ drives the bbpd clock and the logic's clock input (~20 fF) with ~15 ps edges; loads o2 (its noise bandwidth)
Xs3p ck o2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 mult=1            $ 2x the NMOS for equal edges (duty)
.ends ref_rx
