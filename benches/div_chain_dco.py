#!/usr/bin/env python3
"""div_chain_dco: the divider chain driven by the DCO itself, across the bands the band search visits, one
corner (the specification, The requirement: TSPC /2 to 1.6 GHz, TSPC /2 to 800 MHz, CMOS /8 to 100 MHz).

The whole analog loop as cells/pll_top.spice joins it: the coil's pi model on the drawn trunks, the drawn
DCO block from its extraction at the product's current code 0 (the register default; ib0-ib2 at 0) with its
bias, the CML buffer into 200 fF a side, dco_buf, both div2_tspc stages, div8, the receiver and the detector.
The 800 MHz node carries the spine cell itself with the specification's 100 fF at each endpoint (the kit's
met4 values of the corner, as the spine bench passes them). The reference is the specified 100 MHz sine,
0.8 V peak to peak from 50 Ohm with 2 pF at the pin. bias_en and dco_en are on, and the mirror-gate filter's
bypass open (fast 0), the product's state from band search on.

Start: from the circuit's operating point with the enables on (the bias's on state; the start from the
supply is the start bench's), and a 0.5 mA, 50 ps kick across the tank. No supply ramp. div8 is held in reset (div_rst high) until T_REL, then released, as the logic releases it.

The code lines step through SEGMENTS (band, fine): the band search's first trial (band 32) near 3.2 GHz,
the top of the range (band 0 at fine 255), bands 16 and 48, and the bottom (band 63 at fine 0); fine 128 is
ft0-ft7 on (rtl/fine_dec.sv). Each segment lasts T_SEG; its window starts T_SETTLE after the switch.
Trap, one fixed step (STEP: over 50 steps a 3.8 GHz cycle; behavioural code sources set no breakpoints).

Figures (stdout, `name = number`), counted in tank cycles: each rising zero crossing of tp - tn is one
tank cycle, and a divider edge's place among them is interpolated, so a count holds across a band switch.
  ck1g6_ratio_worst   tank cycles per ck1g6 period (rising edges at vdd/2) in the segments' windows: the one
                      farthest from 2 (the first TSPC); in a window with fewer than two rising edges, the
                      measured lower bound of its longest period (the window's tank cycles with no edge, or
                      the larger part on either side of its one edge; stderr says so)
  ck800_ratio_worst   tank cycles per ck800 period in the windows: the one farthest from 4 (both TSPCs), a
                      window with fewer than two edges read as for ck1g6
  div8_ratio_worst    ck800 periods per div_p period (div8), every whole div_p period after div8's release:
                      the one farthest from 8 (counted in ck800 periods, since the chain's delay in tank
                      cycles moves with a band switch inside a div_p period); not printed when ck800 has
                      fewer than ten rising edges after the release or div_p no whole period (stderr says
                      so), and the row then has no figure
  tank_amp_min_mv     the smallest differential peak of the tank (half of max - min of tp - tn) over the
                      windows, as this run measures it (not judged)
  f_min_ghz, f_max_ghz  the lowest and highest tank frequency over the windows (not judged)
Each segment's frequency, amplitude and ratios go to stderr.
Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, works in SIGNOFF_DIR. Exits non-zero on an ngspice
error, a missing or short waveform, or a window with fewer than eight tank cycles (no oscillation).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicelib import ROOT, die as _die, edges, pwl_bsource, read_raw, run_ngspice, signoff_env, trunk_include  # noqa: E402
from spine import MET4  # noqa: E402  (the corner's met4 values the spine bench passes to the spine cell)

BENCH = "div_chain_dco"
STEP = 5e-12            # fixed step: 1/52 of a 3.8 GHz cycle
T_KICK = 0.2e-9         # the kick across the tank
T_START = 10e-9         # the first segment: start-up from the kick (the tank's amplitude is up within 3 ns)
T_SEG = 8e-9            # every later segment
T_SETTLE = 3e-9         # a window starts this long after its switch ...
T_GUARD = 0.05e-9       # ... and ends this long before the next
T_EDGE = 50e-12         # code-line edge
T_REL = 4e-9            # div8's reset released
SEGMENTS = [(32, 128), (0, 255), (16, 128), (48, 128), (63, 0)]
F_REF = 100e6


def die(msg):
    _die(BENCH, msg)


def lines_for(band, fine):
    """The code lines' levels (0/1) for a band and a fine code, as rtl/fine_dec.sv decodes the fine word."""
    lv = {f"c{k}": (band >> k) & 1 for k in range(6)}
    lv.update({f"ft{k}": int((fine >> 4) > k) for k in range(15)})
    lv.update({f"fb{k}": (fine >> k) & 1 for k in range(4)})
    return lv


def main():
    env = signoff_env(BENCH)
    if env["corner"] not in MET4:
        die("no met4 values for corner %r" % env["corner"])
    rsq, carea, cperim = MET4[env["corner"]]
    v = env["vdd"]
    starts = [0.0] + [T_START + i * T_SEG for i in range(len(SEGMENTS) - 1)]
    tstop = T_START + (len(SEGMENTS) - 1) * T_SEG
    codes = [lines_for(b, fn) for b, fn in SEGMENTS]
    names = [f"c{k}" for k in range(6)] + [f"ft{k}" for k in range(15)] + [f"fb{k}" for k in range(4)]
    srcs = "\n".join(pwl_bsource(n, [(starts[i], codes[i][n]) for i in range(len(SEGMENTS))], v, tstop, T_EDGE)
                     for n in names)
    raw = os.path.join(env["dir"], "div_chain_dco.raw")
    if os.path.exists(raw):
        os.remove(raw)
    deck = f"""* div_chain_dco: pll_top from its operating point, the DCO at current code 0, the bands stepped
.include {env['header']}
.include {env['netlist']}
{trunk_include(BENCH)}.include {os.path.join(ROOT, 'cells', 'pll_top.spice')}
.option method=trap
.options klu
Vdda vdda 0 {v}
Vddd vddd 0 {v}
* bias_en and dco_en on from the start (the operating point is the bias's on state); fast 0
Ven en 0 {v}
Vfast fast 0 0
* the Sigma-Delta's unit off
Vfd fd 0 0
* the product's current code 0 (CTRL's default)
Vib0 ib0 0 0
Vib1 ib1 0 0
Vib2 ib2 0 0
* div8 in reset until the logic releases it
Vdivrst div_rst 0 pwl(0 {v} {T_REL:.4e} {v} {T_REL + 20e-12:.4e} 0)
* the reference: 100 MHz, 0.8 V peak to peak from 50 Ohm, 2 pF at the pin
Bref ref_src 0 V = 0.4 * sin(2 * pi * {F_REF:g} * time)
Rs ref_src ref_in 50
Cpin ref_in 0 2p
* the 3.2 GHz load (200 fF a side); the spine on ck800 with 100 fF at each endpoint
Cop out_p 0 200f
Con out_n 0 200f
Vsp vsp 0 {v}
Xsp ck800 ep0 ep1 ep2 ep3 vsp 0 spine rsq={rsq} carea={carea:g} cperim={cperim:g}
Cl0 ep0 0 100f
Cl1 ep1 0 100f
Cl2 ep2 0 100f
Cl3 ep3 0 100f
* the code lines
{srcs}
* a 50 ps kick across the tank starts it
Ikick 0 xt.tp pulse(0 0.5m {T_KICK:.4e} 10p 10p 50p 1)
Xt vdda vddd 0 ref_in out_p out_n ck800 en en fast div_rst bb ref_clk ck200 s0 s1 s2 s3
+ {' '.join(names)} fd ib0 ib1 ib2 pll_top
.control
set num_threads=1
* 1 TOhm from every node to ground (nothing at 800 MHz and above): without it the operating point failed at
* ff, 1.89 V, -40 C (gmin and source stepping; the dividers' dynamic and held nodes), as the spine bench found
option rshunt=1e12
save v(xt.tp) v(xt.tn) v(xt.ck3g2) v(xt.ck1g6) v(ck800) v(xt.div_p)
op
tran {STEP:.4e} {tstop:.6e} 0 {STEP:.4e}
write {raw} v(xt.tp) v(xt.tn) v(xt.ck3g2) v(xt.ck1g6) v(ck800) v(xt.div_p)
.endc
.end
"""
    path = os.path.join(env["dir"], "div_chain_dco.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    run_ngspice(BENCH, path, os.path.join(env["dir"], "div_chain_dco.log"))
    d = read_raw(BENCH, raw)
    t = d["time"]
    if t[-1] < 0.999 * tstop:
        die("waveform ends at %.3g s, not %.3g" % (t[-1], tstop))
    vt = d["v(xt.tp)"] - d["v(xt.tn)"]
    half = v / 2
    tc = edges(t, vt, 0.0, True)                 # tank cycles
    if len(tc) < 10:
        die("the tank does not oscillate (%d cycles)" % len(tc))
    idx = lambda x: np.interp(x, tc, np.arange(len(tc), dtype=float))  # noqa: E731

    def ratios(vec, lo, hi):
        """Tank cycles per period of vec's rising edges inside [lo, hi]; with fewer than two edges there,
        the measured lower bound of its longest period: the window's tank cycles with no edge, or the
        larger part of them on either side of its one edge."""
        r = edges(t, d[vec], half, True)
        r = r[(r >= max(lo, tc[0])) & (r <= min(hi, tc[-1]))]
        if len(r) >= 2:
            return np.diff(idx(r)), False
        a, b = idx(max(lo, tc[0])), idx(min(hi, tc[-1]))
        return np.array([b - a if len(r) == 0 else max(idx(r[0]) - a, b - idx(r[0]))]), True

    worst = {"ck1g6": 2.0, "ck800": 4.0}
    amp_min, fmin, fmax = None, None, None
    for i, (band, fine) in enumerate(SEGMENTS):
        hi = (starts[i + 1] if i + 1 < len(SEGMENTS) else tstop) - T_GUARD
        lo = hi - (T_SEG - T_SETTLE - T_GUARD)   # every window as long, the start-up's its last part
        m = (t >= lo) & (t <= hi)
        amp = 0.5 * (vt[m].max() - vt[m].min())
        cw = tc[(tc >= lo) & (tc <= hi)]
        if len(cw) < 8:
            die("band %d fine %d: %d tank cycles in its window" % (band, fine, len(cw)))
        f = (len(cw) - 1) / (cw[-1] - cw[0])
        msg = []
        for vec, nom in (("ck1g6", 2.0), ("ck800", 4.0)):
            key = "v(xt.ck1g6)" if vec == "ck1g6" else "v(ck800)"
            rr, bound = ratios(key, lo, hi)
            if bound:
                print("%s: band %d fine %d: fewer than two %s edges in its window: a period of at least %.2f "
                      "tank cycles" % (BENCH, band, fine, vec, rr[0]), file=sys.stderr)
            far = rr[np.argmax(np.abs(rr - nom))]
            if abs(far - nom) > abs(worst[vec] - nom):
                worst[vec] = float(far)
            msg.append("%s %.3f-%.3f" % (vec, rr.min(), rr.max()))
        print("%s: band %d fine %d: %.4f GHz, tank %.1f mV peak (differential), tank cycles per %s" %
              (BENCH, band, fine, f / 1e9, amp * 1e3, ", ".join(msg)), file=sys.stderr)
        amp_min = amp if amp_min is None else min(amp_min, amp)
        fmin = f if fmin is None else min(fmin, f)
        fmax = f if fmax is None else max(fmax, f)
    print("ck1g6_ratio_worst = %.4f" % worst["ck1g6"])
    print("ck800_ratio_worst = %.4f" % worst["ck800"])
    # div8: ck800 periods per div_p period, over every whole div_p period after the release
    c8 = edges(t, d["v(ck800)"], half, True)
    c8 = c8[c8 >= T_REL]
    dp = edges(t, d["v(xt.div_p)"], half, True)
    dp = dp[(dp >= T_REL) & (dp <= (c8[-1] if len(c8) else T_REL))]
    if len(c8) < 10:
        print("%s: ck800 has %d rising edges after div8's release: no div8_ratio_worst" % (BENCH, len(c8)),
              file=sys.stderr)
    else:
        rp = np.diff(np.interp(dp, c8, np.arange(len(c8), dtype=float)))
        if len(rp) == 0:
            print("%s: div_p has %d rising edges over %d ck800 periods after div8's release: no whole period, "
                  "no div8_ratio_worst" % (BENCH, len(dp), len(c8) - 1), file=sys.stderr)
        else:
            print("%s: ck800 periods per div_p period: %s" % (BENCH, " ".join("%.3f" % x for x in rp)),
                  file=sys.stderr)
            print("div8_ratio_worst = %.4f" % float(rp[np.argmax(np.abs(rp - 8.0))]))
    print("tank_amp_min_mv = %.1f" % (amp_min * 1e3))
    print("f_min_ghz = %.4f" % (fmin / 1e9))
    print("f_max_ghz = %.4f" % (fmax / 1e9))
    return 0


if __name__ == "__main__":
    sys.exit(main())
