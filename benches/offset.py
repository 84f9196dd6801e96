#!/usr/bin/env python3
"""Offset bench for the bang-bang detector (bbpd): one mismatch sample a run, in one ngspice process.

Reads the corner's models from $SIGNOFF_HEADER and the cell from $SIGNOFF_NETLIST, works only in $SIGNOFF_DIR.
The sample's mismatch comes with the header (the sign-off switches the kit's mismatch on and sets the seed for
each sample); the bench draws nothing itself. The whole search is one ngspice run (deck off_search.sp): its
control section sweeps, alters the two input sources and runs the transients, so every decision is made on the
one circuit with the one draw of mismatch ("a run is one sample, and keeps its mismatch", the sign-off's
spec help). As a check, the run sweeps the trip levels again after the search: they must not have moved.

  1. Trip levels: a DC sweep of inp alone (inn at 0.9 V) gives the level where ia crosses vdd/2; of inn alone,
     where ib does. The common mode of the static test is their mean. Each sweep is first on a 50 mV grid
     from 0.3 to 1.5 V to find the crossing, then on the 5 mV grid over +-50 mV around it, then on the
     0.5 mV grid of 0.3 to 1.5 V over +-5.5 mV around that (the measured level is the linear interpolation
     between the two 0.5 mV points that bracket it). The
     check after the search sweeps the same 0.5 mV grid again on four points around each level found (the
     bracketing pair among them): a redrawn mismatch would move a level by millivolts.
  2. Bisection of the differential input vd (inp = vcm + vd/2, inn = vcm - vd/2) at which the StrongARM's
     decision flips: ck rises 0.1 ns into the run (from the operating point with ck low, so nothing moves
     before) and stays high; the decision is the sign of outp - outn at the end of the run. Bracket +-60 mV
     (both ends decided first, and they must differ), 12 steps (29 uV). A decision run ends 1 ns after the
     ck edge; one that has not reached vdd/4 there is run again for 11 ns after the ck edge, and one that
     has not reached vdd/4 by then is balanced: vd is then within the latch's metastable window of the flip,
     so the search ends there with that vd. Either way the search ends. With ck held high and static inputs
     a latch that has reached vdd/4 has regenerated and holds its decision: in a signoff sim run of the
     bench with 12 ns a decision and one ngspice start each, at tt, samples 1 to 3 of issue 6's work tree,
     every decision had reached vdd/2 by 0.83 ns after the ck edge and ended at +-vdd. In the signoff sim
     runs of the design review's V3 work (30 samples a corner) no decision at tt and 18 of 420 at ss had
     not reached vdd/4 1 ns after the edge and were run again; against the bench as it was (the edge at
     1 ns, decided 3 ns after it, a 10 mV first sweep, the whole sweeps again after the search) every
     sample's offset_mv and offset_vcm_v at tt and ss came out the same.
  ngspice's notes (dynamic gmin stepping, hundreds a sample at ff) go to stderr: the bench keeps stderr in a
  file of its own (off_search.err, checked for errors as the log is), since in one file with stdout a note
  landed inside a printed value and the parse failed.

Figures (stdout): offset_mv (the flip point, mV), offset_vcm_v (the common mode), offset_steps (runs of the
bisection; at most 12).
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicelib import DEFAULT_BAD, die as _die, signoff_env  # noqa: E402

BENCH = "offset"
STEPS = 12          # bisection steps: 120 mV / 2^12 = 29 uV
BRACKET = 60e-3     # +-60 mV: 12 sigma of the 5 mV budget
TRIP_TOL = 1e-6     # V: the trip levels after the search must equal those before it (same draw of mismatch)
T_CK = 0.1e-9       # the ck edge starts here (the run starts from the operating point with ck low: flat before it)
T_SHORT = 1.1e-9    # a decision run: 1 ns after the ck edge
T_LONG = 11.1e-9    # the run again when undecided at T_SHORT: 11 ns after the ck edge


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

# ck as from ref_rx: an ideal edge through an inverter of ref_rx's output size, 20 fF of other loads.
# Every number the control section prints is a line `name = value` or `plot.name = value` (numdgt 15); each
# decision is introduced by a line `DECIDE`, the trip levels by `TRIPS` and `TRIPS_AFTER`.
DECK = """* bbpd static offset, one mismatch sample: trip levels and the whole search in one run
.include {hdr}
.include {net}
.option reltol=1e-5 vntol=1e-9 abstol=1e-15
Xckn ck cki 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1
Xckp ck cki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=1
Cck ck 0 20f
Vdd vdd 0 {{vdd}}
Vp vddp 0 {{vdd}}
Vip dp 0 0.9
Vin dn 0 0.9
Xpd ck dp dn bb vddp 0 bbpd
Vck cki 0 pwl(0 {{vdd}} {tck:.6g} {{vdd}} {tck30:.6g} 0 {tend:.6g} 0)
.control
set num_threads=1
set numdgt=15
option noinit
* the search's state lives in the const plot, seen from every analysis's plot
setplot const
let ta = 0
let tb = 0
let vcm = 0
let lo = {lo:.9e}
let hi = {hi:.9e}
let vd = 0
let dd = 0
let q = 0
let qlo = 0
let qhi = 0
let k = 0
save v(ck) v(xpd.outp) v(xpd.outn) v(xpd.ia) v(xpd.ib)
{trips}
echo TRIPS
print ta tb
let vcm = (ta + tb) / 2
alter vip dc = 0.9
alter vin dc = 0.9
let vd = lo
{decide}
let qlo = q
let vd = hi
{decide}
let qhi = q
if qlo = -1
 if qhi = 1
  while k < {steps}
   let vd = (lo + hi) / 2
{decide}
   let k = k + 1
   if q = 0
    break
   end
   if q = 1
    let hi = vd
   else
    let lo = vd
   end
  end
 end
end
alter vip dc = 0.9
alter vin dc = 0.9
{trips_after}
echo TRIPS_AFTER
print ta tb
.endc
.end
"""

# one trip level: a 50 mV sweep finds the crossing (the level lies in the 50 mV step that brackets it, so
# within 50 mV of the interpolated point), then the 5 mV grid of 0.3..1.5 V over +-50 mV around it (within
# 5 mV), then the 0.5 mV grid of 0.3..1.5 V over +-5.5 mV around that: the same two 0.5 mV points bracket
# the level as in the single 0.5 mV sweep over +-20 mV that followed a 10 mV sweep until the design review's
# V3 work, in half the points (each a Newton solve with gmin stepping at ff)
TRIP = """dc {src} 0.3 1.5 0.05
meas dc c_{n} when v(xpd.{node})={half:.6f} fall=1
let w0 = 0.3 + 0.005 * floor((c_{n} - 0.05 - 0.3) / 0.005)
let w1 = w0 + 0.105
dc {src} $&w0 $&w1 0.005
meas dc m_{n} when v(xpd.{node})={half:.6f} fall=1
let w0 = 0.3 + 0.0005 * floor((m_{n} - 0.0055 - 0.3) / 0.0005)
let w1 = w0 + 0.0115
dc {src} $&w0 $&w1 0.0005
meas dc trip_{n} when v(xpd.{node})={half:.6f} fall=1
let t{n} = trip_{n}"""

# the check after the search: the same 0.5 mV grid, only its points from one below to two above the grid point
# at or below the level found (four points, the pair that brackets the crossing among them)
TRIP_AFTER = """let g{n} = 0.3 + 0.0005 * floor((t{n} - 0.3) / 0.0005) - 0.0005
let g{n}b = g{n} + 0.0015
dc {src} $&g{n} $&g{n}b 0.0005
meas dc trip_{n} when v(xpd.{node})={half:.6f} fall=1
let t{n} = trip_{n}"""

DECIDE = """   alter vip dc = vcm + vd / 2
   alter vin dc = vcm - vd / 2
   tran 2p {ts:.6g} 0 2p
   let dd = v(xpd.outp)[length(time) - 1] - v(xpd.outn)[length(time) - 1]
   meas tran ck_lo max v(ck) from=0 to={tlo:.6g}
   meas tran ck_hi min v(ck) from={thi:.6g} to={ts:.6g}
   let tend = time[length(time) - 1]
   if abs(dd) < {quarter:.6f}
    tran 2p {tl:.6g} 0 2p
    let dd = v(xpd.outp)[length(time) - 1] - v(xpd.outn)[length(time) - 1]
    meas tran ck_lo max v(ck) from=0 to={tlo:.6g}
    meas tran ck_hi min v(ck) from={thi:.6g} to={tl:.6g}
    let tend = time[length(time) - 1]
   end
   let q = 0
   if dd >= {quarter:.6f}
    let q = 1
   end
   if dd <= -{quarter:.6f}
    let q = -1
   end
   echo DECIDE
   print vd dd ck_lo ck_hi tend"""

trips = "\n".join(TRIP.format(src=s, n=n, node=nd, half=VDD / 2)
                  for s, n, nd in (("Vip", "a", "ia"), ("Vin", "b", "ib")))
trips_after = "\n".join(TRIP_AFTER.format(src=s, n=n, node=nd, half=VDD / 2)
                        for s, n, nd in (("Vip", "a", "ia"), ("Vin", "b", "ib")))
deck = DECK.format(hdr=env["header"], net=env["netlist"], lo=-BRACKET, hi=BRACKET, steps=STEPS, trips=trips,
                   trips_after=trips_after, tck=T_CK, tck30=T_CK + 30e-12, tend=T_LONG + 1e-9,
                   decide=DECIDE.format(ts=T_SHORT, tl=T_LONG, quarter=VDD / 4, tlo=0.9 * T_CK,
                                        thi=T_CK + 0.5e-9))
path = os.path.join(DIR, "off_search.sp")
with open(path, "w") as f:
    f.write(deck)
# ngspice's notes (gmin stepping) go to stderr: in one file with stdout they landed inside a printed value at ss
# (sample 18: "dd = -1.677Note: Starting dynamic gmin stepping ..."), so the two go to files of their own and
# both are checked for errors as spicelib's run_ngspice checks its log
with open(os.path.join(DIR, "off_search.log"), "w") as out, open(os.path.join(DIR, "off_search.err"), "w") as err:
    rc = subprocess.run(["ngspice", "-b", path], cwd=DIR, stdout=out, stderr=err).returncode
text = open(os.path.join(DIR, "off_search.log"), errors="replace").read()
err_text = open(os.path.join(DIR, "off_search.err"), errors="replace").read()
found = [ln for ln in (text + "\n" + err_text).splitlines() if DEFAULT_BAD.search(ln) and "no error" not in ln.lower()]
if rc != 0 or found:
    die("ngspice on %s (exit %d): %s (logs off_search.log, off_search.err)" % (path, rc, " | ".join(found[:5])))


def values(block, names, what):
    v = {}
    for k in names:
        m = re.search(r"^\s*(?:\w+\.)?%s\s*=\s*([-+0-9.eE]+)\s*$" % k, block, re.M)
        if not m:
            die("%s: %s not printed (log off_search.log)" % (what, k))
        v[k] = float(m.group(1))
    return v


parts = re.split(r"^(TRIPS_AFTER|TRIPS|DECIDE)\s*$", text, flags=re.M)
# parts: [before, tag, block, tag, block, ...]
tags = parts[1::2]
blocks = parts[2::2]
if not tags or tags[0] != "TRIPS" or tags[-1] != "TRIPS_AFTER":
    die("the run did not print its trip levels before and after the search (log off_search.log)")
t0 = values(blocks[0], ("ta", "tb"), "trip levels")
t1 = values(blocks[-1], ("ta", "tb"), "trip levels after the search")
if max(abs(t0["ta"] - t1["ta"]), abs(t0["tb"] - t1["tb"])) > TRIP_TOL:
    die("trip levels %.6f, %.6f V after the search differ from %.6f, %.6f V before it: not the same sample"
        % (t1["ta"], t1["tb"], t0["ta"], t0["tb"]))
ta, tb = t0["ta"], t0["tb"]
VCM = (ta + tb) / 2
sys.stderr.write("offset.py: trip levels %.5f V (ia), %.5f V (ib); common mode %.5f V\n" % (ta, tb, VCM))

decisions = []
for tag, block in zip(tags[1:-1], blocks[1:-1]):
    if tag != "DECIDE":
        die("unexpected %s in the run's output" % tag)
    v = values(block, ("vd", "dd", "ck_lo", "ck_hi", "tend"), "decision %d" % (len(decisions) + 1))
    if v["tend"] < T_SHORT * 0.99999:
        die("decision at vd %+.4f mV: short transient (ended at %g s)" % (v["vd"] * 1e3, v["tend"]))
    if not (v["ck_lo"] < 0.1 * VDD and v["ck_hi"] > 0.9 * VDD):
        die("decision at vd %+.4f mV: ck did not rise once" % (v["vd"] * 1e3))
    d = v["dd"]
    q = 0 if abs(d) < VDD / 4 else (1 if d > 0 else -1)
    sys.stderr.write("offset.py: vd %+.4f mV -> outp - outn %+.3f V at %.0f ns\n"
                     % (v["vd"] * 1e3, d, v["tend"] * 1e9))
    decisions.append((v["vd"], q))


def asked(vd, want):
    """The vd the run used must be the one this replay of the search asks for (print rounding aside)."""
    if abs(vd - want) > 1e-12 + 1e-9 * abs(want):
        die("the run decided at vd %.9e V where the search asks %.9e V" % (vd, want))


# replay the search on the run's decisions: the same bisection as the control section's
if len(decisions) < 2:
    die("the run made %d decisions, not the bracket's two" % len(decisions))
lo, hi = -BRACKET, BRACKET
asked(decisions[0][0], lo)
asked(decisions[1][0], hi)
q_lo, q_hi = decisions[0][1], decisions[1][1]
if q_lo != -1 or q_hi != 1:
    die("the decision does not flip within +-%.0f mV (%d at -, %d at +)" % (BRACKET * 1e3, q_lo, q_hi))
steps = 0
flip = None
for vd, q in decisions[2:]:
    if steps >= STEPS or flip is not None:
        die("the run made more decisions than the search")
    mid = (lo + hi) / 2
    asked(vd, mid)
    steps += 1
    if q == 0:
        flip = mid
        sys.stderr.write("offset.py: balanced at %+.4f mV after %d steps: the search ends there\n"
                         % (mid * 1e3, steps))
    elif q == 1:
        hi = mid
    else:
        lo = mid
if flip is None:
    if steps != STEPS:
        die("the run made %d bisection steps, not %d" % (steps, STEPS))
    flip = (lo + hi) / 2
print("offset_mv = %.4f" % (flip * 1e3))
print("offset_vcm_v = %.5f" % VCM)
print("offset_steps = %d" % steps)
