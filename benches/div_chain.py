#!/usr/bin/env python3
"""div_chain: the divider chain dco_buf -> div2_tspc -> div2_tspc -> div8, transistors, one corner.

Drive: a differential sine of 0.4 V peak a side around 1.0 V (the tank's DC level) from a 100 Ohm source
(50 Ohm a side), at F_GHZ (env, default 3.2). div8 is held in reset for the first 3 ns and released.
Loads: div_p and div_n each drive the detector's front inverter (its size and areas) with its output on the
latch's input-device gate: 17.4 fF at tt (17.7 ss, 17.4 ff), measured as the charge a full-swing 30 ps edge
draws over vdd, the same as bbpd's own inp draws in the same run (own runs of issue 6, not a bench; the
former load, 2/0.42 and 4/0.42 with its output open, drew 15.2 fF); the 800 MHz node an inverter of the
spine's first-stage size (on their own supply, not counted).
Each block has its own supply source, so its current is read apart. Time step 1/50 of the input cycle, trap.
Figures (stdout, `name = number`):
  toggles         1 if div_p runs at f/32 and ck200 at f/16 over the window, else 0
  i_dco_buf_ma    mean supply current of dco_buf (live path and tn dummy)
  i_div2a_ma      first TSPC divide-by-2 (input f)
  i_div2b_ma      second TSPC divide-by-2 (input f/2)
  i_div8_ma       div8 (input f/4)
  duty_div_p_pct  high time of div_p over its period, at vdd/2
  duty_ck200_pct  high time of ck200 over its period, at vdd/2
  ck_swing_pct    dco_buf's output ck, (max - min) over vdd in the window: 100 is rail to rail
Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, works in SIGNOFF_DIR. Exits non-zero when ngspice errors, a measure
fails, or the waveform cannot be read.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicelib import run_ngspice  # noqa: E402


# ngspice messages that mean the run is not to be trusted ("gmin stepping failed" followed by another
# method that completes is not among them; an operating point that fails outright is)
BAD = ("Error", "error:", "Timestep too small", "singular", "aborted", "iteration limit", "op failed",
       "non-existent node", "interrupted")
BAD_RE = re.compile("|".join(re.escape(b) for b in BAD))


def fail(msg):
    print("div_chain: " + msg, file=sys.stderr)
    sys.exit(1)


def main():
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(k):
            fail("env %s is not set" % k)
    hdr = os.environ["SIGNOFF_HEADER"]
    net = os.environ["SIGNOFF_NETLIST"]
    wdir = os.environ["SIGNOFF_DIR"]
    f = float(os.environ.get("F_GHZ", "3.2")) * 1e9
    tstep = 1.0 / (50.0 * f)
    tout = 32.0 / f                      # one div_p period
    t_rel = 3e-9                         # div8 reset released here
    t0 = t_rel + 3 * tout                # measure window: after settling ...
    n_per = 4                            # ... over four whole output periods
    t1 = t0 + n_per * tout
    deck = os.path.join(wdir, "div_chain.sp")
    wave = os.path.join(wdir, "div_chain.txt")
    log = os.path.join(wdir, "div_chain.log")
    with open(deck, "w") as fh:
        fh.write(f"""* div_chain: dco_buf -> div2_tspc -> div2_tspc -> div8 at {f/1e9:.3f} GHz
.include {hdr}
.include {net}
.param f={f:.6e} a=0.4
Vbuf vbuf 0 {{vdd}}
Vd2a vd2a 0 {{vdd}}
Vd2b vd2b 0 {{vdd}}
Vd8  vd8  0 {{vdd}}
Vsp sp 0 sin(1.0 {{a}} {{f}})
Vsn sn 0 sin(1.0 {{-a}} {{f}})
Rsp sp tp 50
Rsn sn tn 50
Vrst rst 0 pwl(0 {{vdd}} {t_rel:.4e} {{vdd}} {t_rel+50e-12:.4e} 0)
Xbuf tp tn ck vbuf 0 dco_buf
Xd2a ck c16 c16b vd2a 0 div2_tspc
Xd2b c16 c8 c8b vd2b 0 div2_tspc
Xd8 c8 rst dp dn s0 s1 s2 s3 c200 vd8 0 div8
* loads from the top: on each of div_p, div_n the detector's front inverter (cells/bbpd.spice Xa1n/Xa1p, W/L
* 3/0.29 and 6/0.29, the same areas) with its output on the gate of the latch's input device (2/0.15), and the
* spine's first inverter on the 800 MHz node (1/0.15 and 2.2/0.15), on a supply of their own
Vld vld 0 {{vdd}}
XLpn lp dp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.29 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLpp lp dp vld vld sky130_fd_pr__pfet_01v8 w=6 l=0.29 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLpg 0 lp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLnn ln dn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.29 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLnp ln dn vld vld sky130_fd_pr__pfet_01v8 w=6 l=0.29 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLng 0 ln 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLsn ls c8 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLsp ls c8 vld vld sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
.options method=trap
.control
set num_threads=1
tran {tstep:.4e} {t1:.4e} 0 {tstep:.4e}
meas tran ibuf avg i(Vbuf) from={t0:.4e} to={t1:.4e}
meas tran id2a avg i(Vd2a) from={t0:.4e} to={t1:.4e}
meas tran id2b avg i(Vd2b) from={t0:.4e} to={t1:.4e}
meas tran id8 avg i(Vd8) from={t0:.4e} to={t1:.4e}
echo "MEAS ibuf $&ibuf"
echo "MEAS id2a $&id2a"
echo "MEAS id2b $&id2b"
echo "MEAS id8 $&id8"
set wr_singlescale
wrdata {wave} v(ck) v(c16) v(c8) v(dp) v(dn) v(c200) v(vd8)
.endc
.end
""")
    text = run_ngspice("divchain", deck, log, bad=BAD_RE)
    meas = {}
    for line in text.splitlines():
        p = line.split()
        if len(p) == 3 and p[0] == "MEAS":
            try:
                meas[p[1]] = float(p[2])
            except ValueError:
                fail("measure %s did not run (%s)" % (p[1], p[2]))
    for k in ("ibuf", "id2a", "id2b", "id8"):
        if k not in meas:
            fail("measure %s missing" % k)
    try:
        d = np.loadtxt(wave)
    except Exception as e:  # noqa: BLE001
        fail("cannot read %s: %s" % (wave, e))
    t = d[:, 0]
    vdd = float(np.median(d[:, 7]))
    half = vdd / 2

    def edges(v, rising):
        a, b = v[:-1], v[1:]
        idx = np.where((a < half) & (b >= half))[0] if rising else np.where((a >= half) & (b < half))[0]
        # linear interpolation of the crossing time
        return t[idx] + (half - a[idx]) / (b[idx] - a[idx]) * (t[idx + 1] - t[idx])

    def period_duty(v, lo, hi):
        r = edges(v, True)
        fl = edges(v, False)
        r = r[(r >= lo) & (r <= hi)]
        if len(r) < 2:
            return None, None
        per = np.diff(r)
        highs = []
        for a, b in zip(r[:-1], r[1:]):
            ff = fl[(fl > a) & (fl < b)]
            if len(ff) != 1:
                return None, None
            highs.append(ff[0] - a)
        return float(np.mean(per)), 100.0 * float(np.mean(np.array(highs) / per))

    p_dp, duty_dp = period_duty(d[:, 4], t0, t1)
    p_c2, duty_c2 = period_duty(d[:, 6], t0, t1)
    ok = 1
    if p_dp is None or abs(p_dp * f / 32.0 - 1.0) > 1e-3:
        ok = 0
    if p_c2 is None or abs(p_c2 * f / 16.0 - 1.0) > 1e-3:
        ok = 0
    # every div_p period in the window must be f/32 (no missing or extra edge)
    r = edges(d[:, 4], True)
    r = r[(r >= t0) & (r <= t1)]
    if len(r) < n_per - 1 or np.any(np.abs(np.diff(r) * f / 32.0 - 1.0) > 0.02):
        ok = 0
    print("div_chain: f = %.3f GHz, div_p period %s ns, ck200 period %s ns" %
          (f / 1e9, None if p_dp is None else "%.4f" % (p_dp * 1e9),
           None if p_c2 is None else "%.4f" % (p_c2 * 1e9)), file=sys.stderr)
    print("toggles = %d" % ok)
    print("i_dco_buf_ma = %.4f" % (-meas["ibuf"] * 1e3))
    print("i_div2a_ma = %.4f" % (-meas["id2a"] * 1e3))
    print("i_div2b_ma = %.4f" % (-meas["id2b"] * 1e3))
    print("i_div8_ma = %.4f" % (-meas["id8"] * 1e3))
    if duty_dp is None or duty_c2 is None:
        fail("div_p or ck200 has no whole period in the window: duty not measured")
    print("duty_div_p_pct = %.2f" % duty_dp)
    print("duty_ck200_pct = %.2f" % duty_c2)
    m = (t >= t0) & (t <= t1)
    print("ck_swing_pct = %.1f" % (100.0 * (d[m, 1].max() - d[m, 1].min()) / vdd))
    return 0


if __name__ == "__main__":
    sys.exit(main())
