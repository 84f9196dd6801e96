#!/usr/bin/env python3
"""spine bench: the transistor clock spine driven from the 800 MHz divider output, to its four endpoints.

The spine (cell spine: tap driver, H-tree of inverter repeaters, met4 wire as distributed RC inside the
cell) is driven as the specification's spine rows say, from the 800 MHz divider output of the real chain:
a 3.2 GHz differential tank-like sine, 0.4 V peak a side around 1.0 V (the tank's DC level) from 100 Ohm
(50 Ohm a side), into dco_buf, then div2_tspc (3.2 -> 1.6 GHz) and div2_tspc (1.6 GHz -> 800 MHz), whose q
is the spine's input `in`. The 800 MHz node also carries its other load, div8's clock input: an instance
of div8 with rst held high: its local clock inverters, the load the 800 MHz node sees, switch as in the
loop; its flops stand still (in the loop their data nodes also move, a small change in the clock load).
So the spine input's duty is the divider's own, not a stand-in's. Each endpoint carries
the specification's 100 fF (Conditions, spine). dco_buf, the two dividers and div8 each have a supply of
their own; only the spine's supply is counted in power_mw. The met4 sheet resistance and capacitance are
passed to the cell for the corner: tt the kit's nominal values, ss the high-resistance high-capacitance
values, ff the low-low values (the kit's magic technology file, extraction styles (), (hrhc), (lrlc); the
cell's comment gives the numbers).

One run is one sample: with the header's MC_MM_SWITCH=1 it is one mismatch sample of the header's seed
(the mismatch then reaches dco_buf, the dividers and div8 as well as the spine). Trap, 5 ps largest step
(1/62 of the 3.2 GHz cycle), 10 cycles of 800 MHz; the figures are taken over cycles 2 to 6 (the chain's first
800 MHz edge comes at about 1.9 ns and it settles from its operating point within the first cycle). KLU, and
only the written vectors saved. A run's time is the devices' evaluation (about three Newton iterations a
step; the kit's models load in about a second). Until the design review's V3 work the bench ran 12 cycles at
a 2 ps largest step and measured cycles 4 to 8 (against 1 ps and Sparse, on mismatch samples 1 and 2 at tt,
ss and ff, skew_ps had moved by at most 0.003 ps, the duties not at all, power_mw by 0.001 mW); what the 5 ps
step and the earlier cycles moved over the 30 samples at each corner is in the bench's `minutes` comment in
the sign-off configuration (on sample 1 at ss, own run: skew 2.274 ps, duty_max 51.226 % at 2 ps and cycles
4 to 8; 2.274 ps and 51.224 % at 4 ps and cycles 2 to 6; 2.275 ps and 51.225 % at 5 ps and cycles 4 to 8).
Prints:
  skew_ps       largest difference of the four endpoints' mean arrival (rising edge at vdd/2,
                measured from the spine input's rising edge at vdd/2, mean of 5 cycles)
  duty_min_pct  smallest endpoint duty (high time at vdd/2 over the period, mean of 5 cycles)
  duty_max_pct  largest endpoint duty
  power_mw      the spine's own supply power (mean over 5 whole periods)
The spine input's (divider output's) duty goes to stderr, not as a figure.
Reads SIGNOFF_HEADER, SIGNOFF_NETLIST (spine, div2_tspc, dco_buf, div8), SIGNOFF_CORNER; works in
SIGNOFF_DIR. Exits non-zero on an ngspice error or a missing or malformed waveform (a measure that did
not run), or when the input is not an 800 MHz clock.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicelib import run_ngspice  # noqa: E402

FIN = 3.2e9       # tank frequency
F = FIN / 4       # the 800 MHz divider output
T = 1.0 / F
NCYC = 10          # simulated cycles (the chain's first 800 MHz edge comes at ~1.9 ns; cycle 6's next
#                    endpoint edge at about 11.3 ns at ss)
FIRST = 2          # first measured cycle (0-based reference edge index)
NMEAS = 5          # measured cycles
STEP = 5e-12       # largest time step
# met4 per corner: sheet resistance (Ohm/sq), area capacitance (F/um^2), fringe per edge (F/um)
MET4 = {
    "tt": (0.047, 8.42e-18, 36.68e-18),
    "ss": (0.056, 10.7e-18, 42.40e-18),
    "ff": (0.038, 7.28e-18, 32.39e-18),
}


def die(msg):
    sys.stderr.write("spine bench: " + msg + "\n")
    sys.exit(1)


def crossings(t, v, level, rising):
    """Times where v crosses level in the given direction, by linear interpolation."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (level - v[idx]) / (v[idx + 1] - v[idx])


def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        wdir = os.path.abspath(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as e:
        die("missing environment variable %s" % e)
    for p in (header, netlist):
        if not os.path.isfile(p):
            die("missing file %s" % p)
    if corner not in MET4:
        die("no met4 values for corner %r" % corner)
    rsq, carea, cperim = MET4[corner]
    wave = os.path.join(wdir, "spine_wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    tstop = NCYC * T
    deck = f"""* spine bench
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vbuf vbuf 0 {{vdd}}
Vd2a vd2a 0 {{vdd}}
Vd2b vd2b 0 {{vdd}}
Vd8 vd8 0 {{vdd}}
* tank-like drive: differential sine, 0.4 V peak a side around 1.0 V, 50 Ohm a side
Vsp sp 0 sin(1.0 0.4 {FIN:.6g})
Vsn sn 0 sin(1.0 -0.4 {FIN:.6g})
Rsp sp tp 50
Rsn sn tn 50
Xbuf tp tn ck vbuf 0 dco_buf
Xd2a ck c16 c16b vd2a 0 div2_tspc
Xd2b c16 in inb vd2b 0 div2_tspc
* div8's clock input on the 800 MHz node: the cell itself, rst held high
Xd8 in vd8 dp dn s0 s1 s2 s3 c200 vd8 0 div8
X1 in ep0 ep1 ep2 ep3 vdd 0 spine rsq={rsq} carea={carea:g} cperim={cperim:g}
Cl0 ep0 0 100f
Cl1 ep1 0 100f
Cl2 ep2 0 100f
Cl3 ep3 0 100f
.options klu
.control
set num_threads=1
option method=trap
* 1 GOhm from every node to ground (a 1 fF node decays in 1 us, nothing at 800 MHz; 3.6 nW a node at
* 1.89 V): without a shunt the operating point of div8's held latches failed (gmin and source stepping)
* at ff with mismatch seed 1; with 1 TOhm it failed at ff (-40 C, 1.89 V) with seed 17 and ngspice's
* transient operating point then ran past the bench's time-out (failures 123); at 1 GOhm source stepping
* completes there
option rshunt=1e9
save v(vdd) v(in) v(ep0) v(ep1) v(ep2) v(ep3) i(vdd)
tran {STEP:.6g} {tstop:.6g} 0 {STEP:.6g}
set wr_singlescale
set wr_vecnames
wrdata {wave} v(vdd) v(in) v(ep0) v(ep1) v(ep2) v(ep3) i(vdd)
.endc
.end
"""
    path = os.path.join(wdir, "spine_bench.sp")
    with open(path, "w") as f:
        f.write(deck)
    run_ngspice("spine", path, os.path.join(wdir, "spine_bench.log"), bad=re.compile(r"error|fatal|abort", re.I))
    if not os.path.isfile(wave):
        die("no waveform written")
    try:
        d = np.loadtxt(wave, skiprows=1)
    except ValueError as e:
        die("waveform unreadable: %s" % e)
    if d.ndim != 2 or d.shape[1] != 8 or d[-1, 0] < 0.999 * tstop:
        die("waveform incomplete")
    t, vdd, vin, eps, idd = d[:, 0], d[:, 1], d[:, 2], d[:, 3:7], d[:, 7]
    half = 0.5 * float(np.median(vdd))
    ref = crossings(t, vin, half, True)
    if len(ref) < FIRST + NMEAS + 1:
        die("only %d input edges" % len(ref))
    ref = ref[FIRST:FIRST + NMEAS + 1]
    per = np.diff(ref)
    if np.any(np.abs(per / T - 1.0) > 0.01):
        die("the spine input is not an 800 MHz clock: periods (ns) %s"
            % " ".join("%.4f" % (p * 1e9) for p in per))
    delays, duties = [], []
    for j in range(4):
        rise = crossings(t, eps[:, j], half, True)
        fall = crossings(t, eps[:, j], half, False)
        dj, uj = [], []
        for k in range(NMEAS):
            r0 = rise[(rise > ref[k]) & (rise <= ref[k + 1])]
            if len(r0) != 1:
                die("endpoint ep%d: %d rising edges in input cycle %d" % (j, len(r0), FIRST + k))
            r1 = rise[rise > r0[0]]
            f0 = fall[fall > r0[0]]
            if len(r1) == 0 or len(f0) == 0 or not f0[0] < r1[0]:
                die("endpoint ep%d: no whole period after cycle %d" % (j, FIRST + k))
            dj.append(r0[0] - ref[k])
            uj.append((f0[0] - r0[0]) / (r1[0] - r0[0]))
        delays.append(np.mean(dj))
        duties.append(np.mean(uj))
    fin = crossings(t, vin, half, False)
    din = [(fin[fin > ref[k]][0] - ref[k]) / (ref[k + 1] - ref[k]) for k in range(NMEAS)]
    sys.stderr.write("spine input duty %.2f %%\n" % (100.0 * np.mean(din)))
    delays = np.array(delays)
    duties = np.array(duties) * 100.0
    win = (t >= ref[0]) & (t <= ref[0] + NMEAS * T)
    tw, iw = t[win], idd[win]
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    power = -trapezoid(iw * vdd[win], tw) / (tw[-1] - tw[0])
    sys.stderr.write("corner %s: delays (ps) %s, duties (%%) %s\n"
                     % (corner, " ".join("%.2f" % (x * 1e12) for x in delays),
                        " ".join("%.2f" % x for x in duties)))
    print("skew_ps = %.3f" % ((delays.max() - delays.min()) * 1e12))
    print("duty_min_pct = %.3f" % duties.min())
    print("duty_max_pct = %.3f" % duties.max())
    print("power_mw = %.3f" % (power * 1e3))


if __name__ == "__main__":
    main()
