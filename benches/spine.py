#!/usr/bin/env python3
"""spine bench: the transistor clock spine from the 800 MHz divider node to its four endpoints.

The spine cell (tap driver, H-tree of inverter repeaters, met4 wire as distributed RC inside the
cell) is driven from an 800 MHz clock that looks like the divider's output: an ideal 0/vdd square
wave with 30 ps edges through one inverter of the div2_tspc cell's q drive (nfet 0.6/0.15,
pfet 1.2/0.15, on its own supply), plus the 2 fF divider-node wire estimate and 4 fF for div8's
clock input (its first clock inverter, 0.42/0.84 um, and that cell's 2 fF wire estimate), which
hangs on the same node. The stand-in's source is a 50 % square wave, so the divider's own duty
error is not in these figures: the endpoint duty of the whole chain is the divider's output duty
plus the spine's part measured here. Each endpoint carries
the specification's 100 fF (Conditions, spine). The met4 sheet resistance and capacitance are
passed to the cell for the corner: tt the kit's nominal values, ss the high-resistance
high-capacitance values, ff the low-low values (the kit's magic technology file, extraction styles
(), (hrhc), (lrlc); the cell's comment gives the numbers).

One run is one sample: with the header's MC_MM_SWITCH=1 it is one mismatch sample of the header's
seed. Trap, 1 ps largest step, 11 cycles; the figures are taken over cycles 4 to 8.
Prints:
  skew_ps       largest difference of the four endpoints' mean arrival (rising edge at vdd/2,
                measured from the spine input's rising edge at vdd/2, mean of 5 cycles)
  duty_min_pct  smallest endpoint duty (high time at vdd/2 over the period, mean of 5 cycles)
  duty_max_pct  largest endpoint duty
  power_mw      the spine's own supply power (mean over 5 whole periods)
Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER; works in SIGNOFF_DIR. Exits non-zero on an
ngspice error or a missing or malformed waveform (a measure that did not run).
"""
import os
import re
import subprocess
import sys

import numpy as np

F = 800e6
T = 1.0 / F
NCYC = 11          # simulated cycles
FIRST = 4          # first measured cycle (0-based reference edge index)
NMEAS = 5          # measured cycles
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
Vdb vdb 0 {{vdd}}
Vck ck 0 pulse(0 {{vdd}} 0.2n 30p 30p {T / 2 - 30e-12:.6g} {T:.6g})
* stand-in for the divider's output stage (second div2_tspc), on its own supply
XPd in ck vdb vdb sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 mult=1 m=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNd in ck 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 mult=1 m=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Cwin in 0 2f
Cdiv8 in 0 4f
X1 in ep0 ep1 ep2 ep3 vdd 0 spine rsq={rsq} carea={carea:g} cperim={cperim:g}
Cl0 ep0 0 100f
Cl1 ep1 0 100f
Cl2 ep2 0 100f
Cl3 ep3 0 100f
.control
set num_threads=1
option method=trap
tran 1p {tstop:.6g} 0 1p
set wr_singlescale
set wr_vecnames
wrdata {wave} v(vdd) v(in) v(ep0) v(ep1) v(ep2) v(ep3) i(vdd)
.endc
.end
"""
    path = os.path.join(wdir, "spine_bench.sp")
    with open(path, "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", path], cwd=wdir, capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(os.path.join(wdir, "spine_bench.log"), "w") as f:
        f.write(out)
    if r.returncode != 0:
        die("ngspice exited %d (log in spine_bench.log)" % r.returncode)
    bad = [l for l in out.splitlines() if re.search(r"error|fatal|abort", l, re.I)]
    if bad:
        die("ngspice reported: " + " | ".join(bad[:5]))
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
