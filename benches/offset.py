#!/usr/bin/env python3
"""Offset bench for the bang-bang detector (bbpd): one mismatch sample a run.

Reads the corner's models from $SIGNOFF_HEADER and the cell from $SIGNOFF_NETLIST, works only in $SIGNOFF_DIR.
The sample's mismatch comes with the header (the sign-off switches the kit's mismatch on and sets the seed for
each sample); the bench draws nothing itself. Every ngspice run of a sample has the same netlist, so each
draws the same mismatch: each run also sweeps the two front inverters and prints their trip levels, and a
run whose levels differ from the first run's stops the bench.

  1. Trip levels: a DC sweep of inp alone (inn at 0.9 V) gives the level where ia crosses vdd/2; of inn alone,
     where ib does. The common mode of the static test is their mean.
  2. Bisection of the differential input vd (inp = vcm + vd/2, inn = vcm - vd/2) at which the StrongARM's
     decision flips: ck rises 1 ns into the run and stays high; the decision is the sign of outp - outn at
     11 ns. Bracket +-60 mV (both ends decided first, and they must differ), 12 steps (29 uV).
     A decision that has not reached vdd/4 by 11 ns is balanced: vd is then within the latch's metastable
     window of the flip, so the search ends there with that vd. Either way the search ends.

Figures (stdout): offset_mv (the flip point, mV), offset_vcm_v (the common mode), offset_steps (runs of the
bisection; at most 12).
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicelib import die as _die, run_ngspice, signoff_env  # noqa: E402

BENCH = "offset"
STEPS = 12          # bisection steps: 120 mV / 2^12 = 29 uV
BRACKET = 60e-3     # +-60 mV: 12 sigma of the 5 mV budget
TRIP_TOL = 1e-6     # V: runs of one sample must agree on both trip levels (they differ by mV across samples)


def die(msg):
    _die(BENCH, msg)


env = signoff_env(BENCH)
VDD = env["vdd"]
DIR = env["dir"]
net = open(env["netlist"]).read()
if not re.search(r"^\s*\.subckt\s+bbpd\s", net, re.M | re.I):
    die("cell bbpd not in %s" % env["netlist"])
hdr = open(env["header"]).read()
mm = re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", hdr, re.M | re.I)
seed = os.environ.get("SIGNOFF_SEED", "?")
sys.stderr.write("offset.py: corner %s, vdd %.3f V, seed %s, MC_MM_SWITCH %s\n"
                 % (env["corner"], VDD, seed, mm.group(1) if mm else "not set"))

# ck as from ref_rx: an ideal edge through an inverter of ref_rx's output size, 20 fF of other loads
DECK = """* bbpd static offset, one mismatch sample
.include {hdr}
.include {net}
.option reltol=1e-5 vntol=1e-9 abstol=1e-15
Xckn ck cki 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1
Xckp ck cki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=1
Cck ck 0 20f
Vdd vdd 0 {{vdd}}
Vp vddp 0 {{vdd}}
Vip dp 0 {vp:.9e}
Vin dn 0 {vn:.9e}
Xpd ck dp dn bb vddp 0 bbpd
Vck cki 0 pwl(0 {{vdd}} 1n {{vdd}} 1.03n 0 13n 0)
.control
set num_threads=1
set wr_singlescale
option noinit
dc Vip 0.3 1.5 0.0005
meas dc trip_a when v(xpd.ia)={half:.6f} fall=1
dc Vin 0.3 1.5 0.0005
meas dc trip_b when v(xpd.ib)={half:.6f} fall=1
print trip_a trip_b
{tran}
.endc
.end
"""
TRAN = """tran 2p 12n 0 2p
wrdata off_{tag}.txt v(ck) v(xpd.outp) v(xpd.outn)"""

_runs = [0]
_trips = []


def run(tag, vp, vn, with_tran):
    _runs[0] += 1
    if _runs[0] > STEPS + 4:
        die("more than %d ngspice runs" % (STEPS + 4))
    deck = DECK.format(hdr=env["header"], net=env["netlist"], vp=vp, vn=vn, half=VDD / 2,
                       tran=TRAN.format(tag=tag) if with_tran else "")
    path = os.path.join(DIR, "off_%s.sp" % tag)
    with open(path, "w") as f:
        f.write(deck)
    out = os.path.join(DIR, "off_%s.txt" % tag)
    if os.path.exists(out):
        os.remove(out)
    text = run_ngspice(BENCH, path, os.path.join(DIR, "off_%s.log" % tag))
    v = {}
    for k in ("trip_a", "trip_b"):
        m = re.findall(r"^\s*%s\s*=\s*([-+0-9.eE]+)" % k, text, re.M)
        if not m:
            die("run %s: %s not measured" % (tag, k))
        v[k] = float(m[-1])
    trips = (v["trip_a"], v["trip_b"])
    if _trips and max(abs(a - b) for a, b in zip(trips, _trips[0])) > TRIP_TOL:
        die("run %s: trip levels %.6f, %.6f V differ from the first run's %.6f, %.6f V: not the same sample"
            % (tag, trips[0], trips[1], _trips[0][0], _trips[0][1]))
    _trips.append(trips)
    if not with_tran:
        return trips
    if not os.path.isfile(out):
        die("run %s wrote no %s" % (tag, out))
    a = np.loadtxt(out, ndmin=2)
    if a.shape[1] < 4 or a[-1, 0] < 11.99e-9:
        die("run %s: short or empty transient" % tag)
    t, ck = a[:, 0], a[:, 1]
    if not (ck[t < 0.9e-9].max() < 0.1 * VDD and ck[t > 2e-9].min() > 0.9 * VDD):
        die("run %s: ck did not rise once" % tag)
    d = a[-1, 2] - a[-1, 3]
    return d


def decide(tag, vd):
    """+1 if the latch decided inp > inn (outp high), -1 the other way, 0 if still balanced at 11 ns."""
    d = run(tag, VCM + vd / 2, VCM - vd / 2, True)
    sys.stderr.write("offset.py: vd %+.4f mV -> outp - outn %+.3f V\n" % (vd * 1e3, d))
    if abs(d) < VDD / 4:
        return 0
    return 1 if d > 0 else -1


ta, tb = run("trip", 0.9, 0.9, False)
VCM = (ta + tb) / 2
sys.stderr.write("offset.py: trip levels %.5f V (ia), %.5f V (ib); common mode %.5f V\n" % (ta, tb, VCM))
lo, hi = -BRACKET, BRACKET
q_lo, q_hi = decide("lo", lo), decide("hi", hi)
if q_lo != -1 or q_hi != 1:
    die("the decision does not flip within +-%.0f mV (%d at -, %d at +)" % (BRACKET * 1e3, q_lo, q_hi))
steps = 0
flip = None
for k in range(STEPS):
    mid = (lo + hi) / 2
    steps += 1
    q = decide("s%02d" % k, mid)
    if q == 0:
        flip = mid
        sys.stderr.write("offset.py: balanced at %+.4f mV after %d steps: the search ends there\n"
                         % (mid * 1e3, steps))
        break
    if q == 1:
        hi = mid
    else:
        lo = mid
if flip is None:
    flip = (lo + hi) / 2
print("offset_mv = %.4f" % (flip * 1e3))
print("offset_vcm_v = %.5f" % VCM)
print("offset_steps = %d" % steps)
