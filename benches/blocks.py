#!/usr/bin/env python3
"""Block bench for the bias, the reference receiver and the bang-bang detector at one corner.

Reads the corner's models from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST (bias, ref_rx and bbpd
must be in it), works only in $SIGNOFF_DIR, and prints its figures as `name = number` lines on stdout.
Every ngspice run is checked: a non-zero exit, an error line, or a missing or short waveform stops the
bench with a non-zero exit and a message on stderr. Loops are bounded by counts.

Figures (stdout):
  bias_i_dco_ua, bias_i_cml_ua   the two 50 uA outputs into the DCO's PFET diode and the CML's NFET diode (op)
  bias_vbf_v                     vbf (op)
  bias_i_ma                      the bias cell's vdd current (op)
  bias_i_off_ua                  the cell's vdd current plus both output currents with en = 0 (op)
  bias_starts                    1 if, from 0 V everywhere, vdd ramping and then en rising, both outputs and
                                 vbf come within 5 % of their op values by 1.5 us after en
  rx_duty_pct                    ck duty over 50 reference cycles, 0.8 Vpp 100 MHz sine from 50 Ohm and 2 pF
  rx_i_ma                        the receiver's vdd current over the same cycles
  rx_slope_v_per_ns              slope of the slicer input at its trip level (mean of rising and falling)
  rx_jitter_ps                   estimate: rms noise at the slicer output from .noise at its trip point,
                                 10 kHz to 10 GHz, over its output slope (gain x input slope), and the
                                 second inverter's the same way over the slicer output's slope (from the
                                 transient), added in quadrature
  rx_edges_no_ref                ck edges in 2 us with the source at 0 V AC: after the running reference
                                 stops, with 1 mV rms seeded noise added at the source, plus after a
                                 power-up with no reference; 0 required
  bbpd_i_ma                      the detector's vdd current at 100 MHz, decisions alternating
  bbpd_correct                   1 if bb is right for divider edges 50 ps and 5 ps early and late (edge
                                 times measured at vdd/2 on the waveforms, ck from an inverter like ref_rx's)
  bbpd_threshold_ps              divider-edge time (relative to the ck edge, both at vdd/2, as measured on
                                 the waveforms) where bb flips: the mean of the thresholds after a 0 and
                                 after a 1 decision, each a bisection (0.16 ps) on a cycle that follows a
                                 whole cycle deciding 0 or 1 (50 ps late or early)
  bbpd_hysteresis_ps             the threshold after a 1 decision minus that after a 0 decision
  bbpd_tau_ps                    regeneration time constant: minus the slope of the latch's decision delay
                                 (ck edge to |outp - outn| = vdd/2) against ln|divider edge - threshold|,
                                 from runs 0.5, 1, 2, 4, 8 ps either side of the threshold (asked edge
                                 times), each after a cycle that decided the other way, fitted a side at
                                 a time; the larger of the two
  bbpd_clk_to_bb_ns              ck falling (vdd/2) to bb (vdd/2)
  bbpd_offset_mv                 static input difference at which the decision flips (bisection, 14 steps,
                                 inputs at the front inverters' trip level +- half of it, ck held high,
                                 decision from the sign of outp - outn 1 ns after the ck edge, or 11 ns
                                 where it has not reached vdd/4 by 3 ns, and it must reach vdd/4; the whole
                                 search in one ngspice run, its control section altering the inputs)

Mismatch: the header sets MC_MM_SWITCH = 0. With env BLOCKS_MM_SEED = n (an integer) the bench writes a copy
of the header into $SIGNOFF_DIR with `.param MC_MM_SWITCH=1` and `.option seed=n` (the first `.option seed`
of an ngspice deck wins, so it is replaced, not appended) and includes that copy instead: each device then
draws the kit's mismatch with that seed. A header that already switches mismatch on needs no env.
Without either, the figures are the corner's nominal ones.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

# times where a waveform crosses a level, by linear interpolation: the benches' shared helper
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicelib import edges as crossings  # noqa: E402

HDR = os.environ.get("SIGNOFF_HEADER")
NET = os.environ.get("SIGNOFF_NETLIST")
DIR = os.environ.get("SIGNOFF_DIR")
CORNER = os.environ.get("SIGNOFF_CORNER", "")
MM_SEED = os.environ.get("BLOCKS_MM_SEED")
MAX_RUNS = 200  # bound on ngspice runs in one bench
_runs = 0


def die(msg):
    sys.stderr.write("blocks.py: FAIL: " + msg + "\n")
    sys.exit(2)


def log(msg):
    sys.stderr.write("blocks.py: " + msg + "\n")


for name, val in (("SIGNOFF_HEADER", HDR), ("SIGNOFF_NETLIST", NET), ("SIGNOFF_DIR", DIR)):
    if not val:
        die("env %s is not set" % name)
for p in (HDR, NET):
    if not os.path.isfile(p):
        die("missing file %s" % p)
if not os.path.isdir(DIR):
    die("missing folder %s" % DIR)
if MM_SEED is not None and not re.fullmatch(r"[0-9]+", MM_SEED):
    die("BLOCKS_MM_SEED must be an integer")

_net_text = open(NET).read()
for cell in ("bias", "ref_rx", "bbpd"):
    if not re.search(r"^\s*\.subckt\s+%s\s" % cell, _net_text, re.M | re.I):
        die("cell %s not in %s" % (cell, NET))


_HDR_USED = [HDR]


def header():
    return ".include %s\n.include %s\n" % (_HDR_USED[0], NET)


def mm_header():
    """With BLOCKS_MM_SEED: a copy of the header in DIR with MC_MM_SWITCH = 1 and the seed replaced (in
    ngspice the first `.option seed` of a deck wins, so a later one would be ignored)."""
    if MM_SEED is None:
        return
    txt = open(HDR).read()
    txt, n1 = re.subn(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", txt, flags=re.M | re.I)
    txt, n2 = re.subn(r"^\s*\.option\s+seed\s*=\s*\S+", ".option seed=%s" % MM_SEED, txt, flags=re.M | re.I)
    if n1 != 1:
        die("header has %d MC_MM_SWITCH lines, expected 1" % n1)
    if n2 == 0:
        txt = ".option seed=%s\n" % MM_SEED + txt
    p = os.path.join(DIR, "blk_header_mm.sp")
    with open(p, "w") as f:
        f.write(txt)
    _HDR_USED[0] = p


ERR_PAT = re.compile(r"(error|fatal|singular|timestep too small|aborted|not found|unknown)", re.I)


def ngspice(tag, deck, files):
    """Run one deck in DIR; return {file: ndarray} for the wrdata files it must write."""
    global _runs
    _runs += 1
    if _runs > MAX_RUNS:
        die("more than %d ngspice runs" % MAX_RUNS)
    path = os.path.join(DIR, "blk_%s.sp" % tag)
    with open(path, "w") as f:
        f.write(deck)
    for fn in files:
        fp = os.path.join(DIR, fn)
        if os.path.exists(fp):
            os.remove(fp)
    r = subprocess.run(["ngspice", "-b", path], cwd=DIR, capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(os.path.join(DIR, "blk_%s.log" % tag), "w") as f:
        f.write(out)
    if r.returncode != 0:
        die("ngspice %s exited %d (log blk_%s.log)" % (tag, r.returncode, tag))
    bad = [l for l in out.splitlines() if ERR_PAT.search(l) and "Warning" not in l]
    if bad:
        die("ngspice %s: %s (log blk_%s.log)" % (tag, bad[0].strip(), tag))
    res = {"_values": {}, "_text": r.stdout}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.()#]*)\s*=\s*([-+0-9.eE]+)\s*$", r.stdout, re.M):
        res["_values"][m.group(1).lower()] = float(m.group(2))
    for fn in files:
        fp = os.path.join(DIR, fn)
        if not os.path.isfile(fp):
            die("ngspice %s wrote no %s" % (tag, fn))
        a = np.loadtxt(fp, ndmin=2)
        if a.size == 0:
            die("ngspice %s: empty %s" % (tag, fn))
        res[fn] = a
    return res


def ctl(body):
    return ".control\nset num_threads=1\nset wr_singlescale\noption noinit\n" + body + "\n.endc\n.end\n"


def load(a, ncols, tag):
    if a.shape[1] < ncols:
        die("%s: expected %d columns, got %d" % (tag, ncols, a.shape[1]))
    return a


def vdd_of_header():
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", open(HDR).read(), re.M)
    if not m:
        die("no .param vdd in %s" % HDR)
    return float(m.group(1))


VDD = vdd_of_header()
fig = {}

# ---------------------------------------------------------------- bias
# loads as in the blocks that use the outputs: the DCO's PFET diode (4/0.5, 2 units) and the CML's NFET diode
BIAS_LOADS = """
Xld d d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 m=2 mult=2
Xlc c c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=1 mult=1
Vmd d dd 0
Vmc c cc 0
"""


def bias_op():
    deck = "* bias op\n" + header() + BIAS_LOADS + """
Vdd vdd 0 {vdd}
Vb vddb 0 {vdd}
Ven en 0 {vdd}
Xb en dd cc vbf vddb 0 bias
""" + ctl("""
op
let on_idd = -i(Vb)
let on_idco = i(Vmd)
let on_icml = -i(Vmc)
let on_vbf = v(vbf)
print on_idd on_idco on_icml on_vbf
alter Ven dc=0
op
let off_idd = -i(Vb)
let off_idco = i(Vmd)
let off_icml = -i(Vmc)
print off_idd off_idco off_icml
""")
    r = ngspice("bias_op", deck, [])
    v = r["_values"]
    for k in ("on_idd", "on_idco", "on_icml", "on_vbf", "off_idd", "off_idco", "off_icml"):
        if k not in v:
            die("bias op: %s not printed" % k)
    on = [v["on_idd"], v["on_idco"], v["on_icml"], v["on_vbf"]]
    fig["bias_i_dco_ua"] = on[1] * 1e6
    fig["bias_i_cml_ua"] = on[2] * 1e6
    fig["bias_vbf_v"] = on[3]
    fig["bias_i_ma"] = on[0] * 1e3
    fig["bias_i_off_ua"] = (abs(v["off_idd"]) + abs(v["off_idco"]) + abs(v["off_icml"])) * 1e6
    return on


def bias_start(on):
    t_en = 200e-9
    deck = "* bias start-up from 0 V\n" + header() + BIAS_LOADS + """
Vdd vdd 0 pwl(0 0 100n {vdd})
Vb vddb 0 pwl(0 0 100n {vdd})
Ven en 0 pwl(0 0 200n 0 201n {vdd})
Xb en dd cc vbf vddb 0 bias
""" + ctl("""
tran 1n 1.8u uic
let idco = i(Vmd)
let icml = -i(Vmc)
wrdata bias_tr.txt idco icml v(vbf)
""")
    r = ngspice("bias_start", deck, ["bias_tr.txt"])
    a = load(r["bias_tr.txt"], 4, "bias start")
    t = a[:, 0]
    if t[-1] < 1.79e-6:
        die("bias start-up transient ended at %g s" % t[-1])
    sel = t >= t_en + 1.5e-6
    if not sel.any():
        die("bias start-up: no samples after 1.5 us")
    ok = True
    for col, ref in ((1, on[1]), (2, on[2]), (3, on[3])):
        v = a[sel, col]
        if np.max(np.abs(v - ref)) > 0.05 * abs(ref):
            ok = False
    fig["bias_starts"] = 1 if ok else 0


# ---------------------------------------------------------------- ref_rx
RX_SRC = """
Rs src pin 50
Cpin pin 0 2p
Xrx pin ck vddr 0 ref_rx
* the logic's clock input and the detector's clock pins, as one load
Cl ck 0 20f
"""


def seeded_pwl(name, node_p, node_n, t0, t1, step, rms, seed):
    rng = np.random.default_rng(seed)
    n = int(round((t1 - t0) / step))
    if n > 20000:
        die("noise PWL too long")
    vals = rng.normal(0.0, rms, n + 1)
    pts = ["0 0", "%.6e 0" % t0]
    for k in range(n + 1):
        pts.append("%.6e %.6e" % (t0 + (k + 1) * step, vals[k]))
    body = "\n+ ".join(" ".join(pts[i:i + 6]) for i in range(0, len(pts), 6))
    return "%s %s %s pwl(\n+ %s )\n" % (name, node_p, node_n, body)


RX_O1_SLOPE = [None]


def rx_run():
    t_stop = 1.2025e-6  # the sine crosses zero here (a whole number of cycles plus a quarter period)
    t_end = t_stop + 2.05e-6
    noise = seeded_pwl("Vnz", "src", "src1", t_stop, t_end, 1e-9, 1e-3, 20261221)
    deck = "* ref_rx: running reference, then none\n" + header() + RX_SRC + """
Vdd vdd 0 {vdd}
Vr vddr 0 {vdd}
Bs src1 0 v = (time < %.6e) ? 0.4*sin(6.283185307179586e8*time) : 0
""" % t_stop + noise + ctl("""
save v(ck) v(xrx.a) v(xrx.vm) i(vr) v(xrx.o1)
tran 10p %.6e 0 10p
let ir = -i(Vr)
wrdata rx_tr.txt v(ck) v(xrx.a) v(xrx.vm) ir v(xrx.o1)
""" % t_end)
    r = ngspice("rx_run", deck, ["rx_tr.txt"])
    a = load(r["rx_tr.txt"], 6, "rx run")
    t, ck, va, vm, ir, o1 = a[:, 0], a[:, 1], a[:, 2], a[:, 3], a[:, 4], a[:, 5]
    if t[-1] < t_end * 0.999:
        die("rx transient ended at %g s" % t[-1])
    half = VDD / 2
    # duty and current over 50 cycles before the stop (after 0.7 us of settling; Rb Cc ~ 0.1 us)
    w0, w1 = 0.7e-6, 1.2e-6
    tr = crossings(t, ck, half, True)
    tf = crossings(t, ck, half, False)
    tr_w = tr[(tr >= w0) & (tr <= w1)]
    if len(tr_w) < 45:
        die("rx: only %d ck rising edges in the 0.5 us window" % len(tr_w))
    highs = []
    for k in range(len(tr_w) - 1):
        f = tf[(tf > tr_w[k]) & (tf < tr_w[k + 1])]
        if len(f) != 1:
            die("rx: ck has %d falling edges in one cycle" % len(f))
        highs.append((f[0] - tr_w[k]) / (tr_w[k + 1] - tr_w[k]))
    fig["rx_duty_pct"] = 100 * float(np.mean(highs))
    sel = (t >= tr_w[0]) & (t <= tr_w[-1])
    fig["rx_i_ma"] = float(np.trapezoid(ir[sel], t[sel]) / (t[sel][-1] - t[sel][0])) * 1e3
    # slope at the slicer input where it crosses the replica (trip) level
    vtrip = float(np.mean(vm[sel]))
    fig["_rx_vm"] = vtrip
    slopes = []
    for rising in (True, False):
        tc = crossings(t, va, vtrip, rising)
        tc = tc[(tc >= w0) & (tc <= w1)]
        dv = np.gradient(va, t)
        slopes.append(float(np.mean(np.abs(np.interp(tc, t, dv)))))
    fig["rx_slope_v_per_ns"] = float(np.mean(slopes)) * 1e-9
    # slope of the slicer output at mid-rail (what the second inverter sees), for the jitter estimate
    so = []
    for rising in (True, False):
        tc = crossings(t, o1, VDD / 2, rising)
        tc = tc[(tc >= w0) & (tc <= w1)]
        do = np.gradient(o1, t)
        so.append(float(np.mean(np.abs(np.interp(tc, t, do)))))
    RX_O1_SLOPE[0] = float(np.mean(so))
    # edges with no reference: from one reference period after the stop, for 2 us
    e0, e1 = t_stop + 10e-9, t_stop + 10e-9 + 2e-6
    edges = [x for x in np.concatenate([tr, tf]) if e0 <= x <= e1]
    return len(edges)


def rx_powerup():
    t_end = 2.3e-6
    deck = "* ref_rx: power-up with no reference\n" + header() + RX_SRC + """
Vdd vdd 0 pwl(0 0 100n {vdd})
Vr vddr 0 pwl(0 0 100n {vdd})
Vs src 0 0
""" + ctl("""
save v(ck)
tran 20p %.6e 0 20p uic
wrdata rx_pu.txt v(ck)
""" % t_end)
    r = ngspice("rx_powerup", deck, ["rx_pu.txt"])
    a = load(r["rx_pu.txt"], 2, "rx power-up")
    t, ck = a[:, 0], a[:, 1]
    if t[-1] < t_end * 0.999:
        die("rx power-up transient ended at %g s" % t[-1])
    half = VDD / 2
    e0, e1 = 0.3e-6, 2.3e-6
    edges = [x for x in np.concatenate([crossings(t, ck, half, True), crossings(t, ck, half, False)])
             if e0 <= x <= e1]
    return len(edges)


def rx_noise():
    """Jitter estimate: .noise at the slicer output at its trip point; rms over the output slope."""
    deck = "* ref_rx noise at the trip point\n" + header() + RX_SRC + """
Vdd vdd 0 {vdd}
Vr vddr 0 {vdd}
Vs src 0 dc 0 ac 1
""" + ctl("""
op
print v(xrx.a) v(xrx.vm) v(xrx.o1)
noise v(xrx.o1) Vs dec 20 10k 10G
setplot noise1
wrdata rx_nz.txt onoise_spectrum
ac dec 20 10k 10G
wrdata rx_ac.txt vm(xrx.o1) vm(xrx.a)
""")
    r = ngspice("rx_noise", deck, ["rx_nz.txt", "rx_ac.txt"])
    nz = load(r["rx_nz.txt"], 2, "rx noise")
    ac = load(r["rx_ac.txt"], 3, "rx ac")
    f, sv = nz[:, 0], nz[:, 1]
    vrms = math.sqrt(float(np.trapezoid(sv ** 2, f)))
    # small-signal gain from the slicer input to its output at 100 MHz
    gain = float(np.interp(1e8, ac[:, 0], ac[:, 1] / ac[:, 2]))
    slope_out = gain * fig["rx_slope_v_per_ns"] * 1e9
    j1 = vrms / slope_out
    j2 = rx_stage2_noise()
    fig["rx_jitter_ps"] = math.hypot(j1, j2) * 1e12
    log("rx noise: slicer %.3g V rms at o1, gain %.2f, %.3f ps; second inverter %.3f ps (o1 slope %.2f V/ns)"
        % (vrms, gain, j1 * 1e12, j2 * 1e12, RX_O1_SLOPE[0] * 1e-9))


def rx_stage2_noise():
    """The second inverter's share: its devices (Xs2n, Xs2p) and its load (Xs3n, Xs3p, the keeper Rh) copied
    from the cell, driven at its trip point by an ideal source; rms output noise over (its gain x the slicer
    output's slope measured in the transient)."""
    m = re.search(r"^\s*\.subckt\s+ref_rx\s.*?^\s*\.ends", _net_text, re.M | re.I | re.S)
    if not m:
        die("ref_rx subckt not found for the stage-2 noise deck")
    body = m.group(0)
    lines = []
    for name in ("Xs2n", "Xs2p", "Xs3n", "Xs3p", "Xrh"):
        mm = re.search(r"^%s\s.*$" % name, body, re.M)
        if not mm:
            die("ref_rx: device %s not found for the stage-2 noise deck" % name)
        lines.append(mm.group(0).split("$")[0])
    # any other element on o2 (a load capacitor) comes along too
    for mm in re.finditer(r"^(X\w+)\s+(.*)$", body, re.M):
        nodes = mm.group(2).split("$")[0].split()
        if mm.group(1) not in ("Xs2n", "Xs2p", "Xs3n", "Xs3p", "Xrh") and "o2" in nodes[:2]:
            lines.append(mm.group(0).split("$")[0])
    deck = "* ref_rx second inverter noise\n" + header() + "\n".join(lines) + """
Vdd vdd 0 {vdd}
Vss vss 0 0
Va a 0 %.6f
Vi o1 0 dc 0.9 ac 1
Cl ck 0 20f
""" % fig.get("_rx_vm", VDD / 2) + ctl("""
dc Vi 0.3 1.5 0.001
wrdata rx_s2dc.txt v(o2)
""")
    r = ngspice("rx_s2dc", deck, ["rx_s2dc.txt"])
    a = load(r["rx_s2dc.txt"], 2, "rx stage 2 dc")
    c = crossings(a[:, 0], a[:, 1] - a[:, 0], 0.0, False)
    if len(c) != 1:
        die("rx stage 2: trip point not found")
    deck2 = deck.replace("Vi o1 0 dc 0.9 ac 1", "Vi o1 0 dc %.6f ac 1" % c[0])
    deck2 = deck2[:deck2.index(".control")] + ctl("""
op
noise v(o2) Vi dec 20 10k 10G
setplot noise1
wrdata rx_s2nz.txt onoise_spectrum
ac dec 20 10k 10G
wrdata rx_s2ac.txt vm(o2)
""")
    r = ngspice("rx_s2nz", deck2, ["rx_s2nz.txt", "rx_s2ac.txt"])
    nz = load(r["rx_s2nz.txt"], 2, "rx stage 2 noise")
    ac = load(r["rx_s2ac.txt"], 2, "rx stage 2 ac")
    vrms = math.sqrt(float(np.trapezoid(nz[:, 1] ** 2, nz[:, 0])))
    gain = float(np.interp(1e8, ac[:, 0], ac[:, 1]))
    return vrms / (gain * RX_O1_SLOPE[0])


# ---------------------------------------------------------------- bbpd
PD_CK = """
* ck as from ref_rx: an ideal edge through an inverter of ref_rx's output size, 20 fF of other loads
Xckn ck cki 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1
Xckp ck cki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=1
Cck ck 0 20f
"""
PD_DRV = """
* div_p / div_n as from the divider: ideal edges through inverters, 2 fF of wire each
Xdpn dp dpi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1
Xdpp dp dpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 mult=1
Xdnn dn dni 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1
Xdnp dn dni vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 mult=1
Cwp dp 0 2f
Cwn dn 0 2f
"""
# first ck rising edge (ideal source). A run starts from its operating point and every source is flat before
# its first edge, so nothing moves before it: 0.5 ns (2 ns before the design review's V3 work, which cut the
# flat start; 3000 steps of 0.5 ps a run)
T_CK0 = 0.5e-9
T_REF = 10e-9


def pwl_clock(name, node, edges_rise, period, t_end, invert):
    """Square wave with given rising times (of the ideal source), 50 % duty, 30 ps edges."""
    lo, hi = ("%.4f" % VDD, "0") if invert else ("0", "%.4f" % VDD)
    tr = 30e-12
    pts = [(0.0, lo)]
    for t0 in edges_rise:
        pts += [(t0, lo), (t0 + tr, hi), (t0 + period / 2, hi), (t0 + period / 2 + tr, lo)]
    # times must increase: points past the run's end are dropped and the last level is held to the end
    pts = [p for p in pts if p[0] < t_end]
    pts.append((t_end, pts[-1][1]))
    pts = ["%.6e %s" % p for p in pts]
    body = "\n+ ".join(" ".join(pts[i:i + 4]) for i in range(0, len(pts), 4))
    return "%s %s 0 pwl(\n+ %s )\n" % (name, node, body)


# The time step of the detector's runs: 0.5 ps from 0.2 ns before each ck edge (rising and falling) to 0.8 ns
# after a rising edge (the latch's decision, 0.30 ns after it at most in the threshold search at ss, the SR
# latch and the master) and to 0.5 ns after a falling edge (the slave and bb, 0.16 ns at ss); in between,
# where every source is flat and the circuit has settled, the step is set by the truncation error alone, up
# to the run's length / 50 (ngspice's `nostepsizelimit`). ngspice has no step limit that changes with time:
# the run stops at each window's edge (`stop when time > t` puts a breakpoint there), the variable is set or
# unset, and `resume` takes the new limit. The first step after a switch to 0.5 ps is at most a tenth of the
# coarse step, in the flat part. Until the design review's V3 work every run was at 0.5 ps throughout (8 of
# every 10 ns flat); its signoff sim runs gave the same figures both ways but for bbpd_tau at ss (28.21 ->
# 28.06 ps: one decision delay a 0.5 ps step earlier), the threshold (0.003 ps at most) and the hysteresis
# (0.006 ps at most).
FINE_BEFORE = 0.2e-9
FINE_AFTER_RISE = 0.8e-9
FINE_AFTER_FALL = 0.5e-9
PLAN_STOPS = [0]


def step_plan(t_end, ck_rise):
    """The control lines of one run: tran at 0.5 ps, with stops that switch the step limit between 0.5 ps
    (around each ck edge) and the truncation error's own choice (in between). Sets PLAN_STOPS[0] to the number
    of stops the run must meet."""
    wins = []
    for r in ck_rise:
        wins.append((r - FINE_BEFORE, r + FINE_AFTER_RISE))
        wins.append((r + T_REF / 2 - FINE_BEFORE, r + T_REF / 2 + FINE_AFTER_FALL))
    wins.sort()
    merged = []
    for a, b in wins:
        a, b = max(a, 0.0), min(b, t_end)
        if a >= b:
            continue
        if merged and a <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    if not merged or merged[0][0] > T_CK0:
        die("step plan: the run does not start at 0.5 ps")
    merged[0][0] = 0.0  # from the operating point to the first window: flat, and as short as T_CK0
    # switch times after 0: fine -> coarse at each window's end, coarse -> fine at the next one's start
    switches = []
    for a, b in merged:
        if a > 0.0:
            switches.append((a, "unset"))
        if b < t_end:
            switches.append((b, "set"))
    lines = ["unset nostepsizelimit"]
    if switches:
        lines.append("stop when time > %.6e" % switches[0][0])
    lines.append("tran 0.5p %.6e" % t_end)
    for k, (t, how) in enumerate(switches):
        lines.append("delete all")
        lines.append("%s nostepsizelimit" % how)
        if k + 1 < len(switches):
            lines.append("stop when time > %.6e" % switches[k + 1][0])
        lines.append("resume")
    PLAN_STOPS[0] = len(switches)
    return "\n".join(lines)


def pd_cycles(tag, dts, whole=False):
    """One run, one decision a reference cycle; dts: divider-edge offsets (ideal sources) a cycle.

    The run ends 0.5 ns after the last cycle's bb is read (2 ns after its ck fall), every source flat from its
    ck fall and divider fall to there (until the design review's V3 work it ran 2 ns further, to 0.5 ns before
    the next ck edge: 4000 steps of 0.5 ps that no figure read);
    with whole=True it runs on to 1.5 ns past the next ck edge (the current is read over whole cycles). Up to
    its end a run is the same either way (the same sources, first step and 0.5 ps windows; only the cap on the
    coarse step between the windows, the run's length / 50, differs).
    Returns per cycle (measured delta at vdd/2, bb after the next ck fall) and the run's waveforms."""
    n = len(dts)
    t_end = T_CK0 + n * T_REF + (1.5e-9 if whole else -2.5e-9)
    ck_rise = [T_CK0 + k * T_REF for k in range(n + 1)]
    dp_rise = [T_CK0 + k * T_REF + dts[k] for k in range(n)]
    # the ck source is inverted by the inverter: the ideal source falls where ck should rise
    deck = "* bbpd cycles\n" + header() + PD_CK + PD_DRV + """
Vdd vdd 0 {vdd}
Vp vddp 0 {vdd}
Xpd ck dp dn bb vddp 0 bbpd
""" + pwl_clock("Vck", "cki", ck_rise, T_REF, t_end, True) \
        + pwl_clock("Vdp", "dpi", dp_rise, T_REF, t_end, True) \
        + pwl_clock("Vdn", "dni", dp_rise, T_REF, t_end, False) + ctl("""
save v(ck) v(dp) v(dn) v(bb) i(vp) v(xpd.outp) v(xpd.outn)
""" + step_plan(t_end, ck_rise) + """
let ip = -i(Vp)
wrdata pd_%s.txt v(ck) v(dp) v(dn) v(bb) ip v(xpd.outp) v(xpd.outn)
""" % tag)
    r = ngspice("pd_" + tag, deck, ["pd_%s.txt" % tag])
    met = open(os.path.join(DIR, "blk_pd_%s.log" % tag)).read().count("condition met: stop")
    if met != PLAN_STOPS[0]:
        die("bbpd %s: %d of the step plan's %d stops were met (log blk_pd_%s.log)" % (tag, met, PLAN_STOPS[0], tag))
    a = load(r["pd_%s.txt" % tag], 8, "bbpd " + tag)
    t, ck, dp, dn, bb, ip, op, on = (a[:, k] for k in range(8))
    if t[-1] < t_end * 0.999:
        die("bbpd %s transient ended at %g s" % (tag, t[-1]))
    half = VDD / 2
    ckr = crossings(t, ck, half, True)
    ckf = crossings(t, ck, half, False)
    dpr = crossings(t, dp, half, True)
    bbr = np.sort(np.concatenate([crossings(t, bb, half, True), crossings(t, bb, half, False)]))
    out = []
    for k in range(n):
        c = ckr[np.abs(ckr - (T_CK0 + k * T_REF)) < 1e-9]
        d = dpr[np.abs(dpr - (T_CK0 + k * T_REF + dts[k])) < 1e-9]
        fl = ckf[(ckf > T_CK0 + k * T_REF) & (ckf < T_CK0 + (k + 1) * T_REF)]
        if len(c) != 1 or len(d) != 1 or len(fl) != 1:
            die("bbpd %s: cycle %d edges not found" % (tag, k))
        tb = fl[0] + 2e-9
        bbv = float(np.interp(tb, t, bb))
        if min(bbv, VDD - bbv) > 0.1 * VDD:
            die("bbpd %s: bb at %.3f V, not a logic level" % (tag, bbv))
        out.append((d[0] - c[0], 1 if bbv > half else 0, fl[0]))
    return out, (t, ck, bb, ip, ckf, bbr, op, on, ckr)


def bbpd_checks():
    # calibration: the driver delays, so that the edges land where they are asked for
    base, _ = pd_cycles("cal", [0.0, 0.0])
    skew = base[1][0]  # measured delta with the ideal sources aligned
    targets = [-50e-12, 50e-12, -5e-12, 5e-12, -50e-12, 50e-12]
    dts = [x - skew for x in targets]
    for it in range(4):  # at most four runs: correct each edge by its measured error
        res, wav = pd_cycles("correct", dts, whole=True)
        err = [r0[0] - tg for r0, tg in zip(res, targets)]
        if max(abs(e) for e in err) <= 0.2e-12:
            break
        dts = [d - e for d, e in zip(dts, err)]
    ok = 1
    for (dm, bbv, _), tg in zip(res, targets):
        if abs(dm - tg) > 0.2e-12:
            die("bbpd: divider edge at %.2f ps, asked %.2f ps" % (dm * 1e12, tg * 1e12))
        want = 1 if dm < 0 else 0
        log("bbpd: divider edge %+.2f ps -> bb %d (want %d)" % (dm * 1e12, bbv, want))
        if bbv != want:
            ok = 0
    fig["bbpd_correct"] = ok
    t, ck, bb, ip, ckf, bbr = wav[:6]
    # current over the last four cycles (decisions alternate there)
    t0, t1 = T_CK0 + 2 * T_REF, T_CK0 + 6 * T_REF
    sel = (t >= t0) & (t <= t1)
    fig["bbpd_i_ma"] = float(np.trapezoid(ip[sel], t[sel]) / (t1 - t0)) * 1e3
    # clock to bb: each bb transition after the ck fall that launched it
    d = []
    for x in bbr:
        f = ckf[(ckf < x) & (ckf > x - 2e-9)]
        if len(f) == 1:
            d.append(x - f[0])
    if len(d) < 3:
        die("bbpd: only %d bb transitions" % len(d))
    fig["bbpd_clk_to_bb_ns"] = float(np.mean(d)) * 1e9
    # threshold, after each decision: each run has four cycles, a divider edge 50 ps late (decision 0), a
    # probe, one 50 ps early (decision 1), a probe; each probe is a bisection of its own (0.16 ps).
    # The probes follow a whole cycle, as in the loop: the first cycle after the operating point differs.
    # The search runs on the asked edge times; the figure is the measured edge time (divider at vdd/2 minus
    # ck at vdd/2) midway between the last probes on either side, since the latch's kickback moves the
    # divider's crossing near the ck edge (1 to 3 ps off the asked time, ss to ff, in this design).
    # The bisection starts from +-10 ps with 7 steps: where both probes' thresholds lie within +-10 ps (asked
    # edge times 0.08 to 4.30 ps at ff to ss in the signoff sim runs of the design review's V3 work) its runs
    # are the last 7 of the search from +-40 ps with 9 steps (whose 2nd and 3rd steps, at +-20 and +-10 ps,
    # can only narrow it to the same +-10 ps half), the same final 0.16 ps bracket and the same figures. Where
    # a probe finds no side of its own within +-10 ps, the whole search from +-40 ps runs as before.

    def thr_search(edge, steps):
        lo, hi = [-edge, -edge], [edge, edge]
        m_lo, m_hi = [None, None], [None, None]
        near = [None, None]
        for _ in range(steps):
            mid = [(a + b) / 2 for a, b in zip(lo, hi)]
            r1, w1 = pd_cycles("thr", [50e-12 - skew, mid[0] - skew, -50e-12 - skew, mid[1] - skew])
            if r1[0][1] != 0 or r1[2][1] != 1:
                die("bbpd threshold run: a 50 ps edge was decided wrongly")
            for h in (0, 1):
                if r1[2 * h + 1][1] == 1:
                    lo[h], m_lo[h] = mid[h], r1[2 * h + 1][0]
                else:
                    hi[h], m_hi[h] = mid[h], r1[2 * h + 1][0]
                near[h] = decision_delay(w1, 2 * h + 1)
        return lo, hi, m_lo, m_hi, near

    lo, hi, m_lo, m_hi, near = thr_search(10e-12, 7)
    if None in m_lo or None in m_hi:
        log("bbpd threshold: a probe has no side within +-10 ps; the search from +-40 ps")
        lo, hi, m_lo, m_hi, near = thr_search(40e-12, 9)
    if None in m_lo or None in m_hi:
        die("bbpd threshold: the search did not find both sides within +-40 ps")
    thr_h = [(a + b) / 2 for a, b in zip(lo, hi)]  # asked coordinates, for the tau runs
    thr_m = [(a + b) / 2 for a, b in zip(m_lo, m_hi)]
    log("bbpd threshold, asked edge times: %.2f ps after a 0 decision, %.2f ps after a 1"
        % (thr_h[0] * 1e12, thr_h[1] * 1e12))
    thr_h_asked = thr_h
    thr_h = thr_m
    thr = (thr_h[0] + thr_h[1]) / 2
    fig["bbpd_threshold_ps"] = thr * 1e12
    fig["bbpd_hysteresis_ps"] = (thr_h[1] - thr_h[0]) * 1e12
    log("bbpd threshold: %.2f ps after a 0 decision, %.2f ps after a 1" % (thr_h[0] * 1e12, thr_h[1] * 1e12))
    # regeneration time constant: decision delay = t0 - tau ln|divider edge - threshold|, fitted on each
    # side of the threshold over runs 0.5 to 8 ps from it; the larger of the two is reported. Each run is a
    # cycle that decides the other way (50 ps), then the probe, measured from the threshold after that decision
    taus = []
    for sgn in (-1, 1):
        h = 0 if sgn < 0 else 1  # an early probe follows a late (0) decision, a late probe an early (1) one
        x, y = [], []
        for off in (0.5e-12, 1e-12, 2e-12, 4e-12, 8e-12):
            r1, w1 = pd_cycles("tau", [(50e-12 if h == 0 else -50e-12) - skew,
                                       thr_h_asked[h] + sgn * off - skew])
            if r1[0][1] != h or r1[1][1] != (1 if sgn < 0 else 0):
                die("bbpd tau run: decided wrongly (%s)" % [q[1] for q in r1])
            x.append(math.log(off))  # same coordinates as the bisection, so its calibration error cancels
            y.append(decision_delay(w1, 1))
        slope = np.polyfit(np.array(x), np.array(y), 1)[0]
        if slope >= 0:
            die("bbpd tau: the decision delay does not grow towards the threshold")
        taus.append(-slope)
        log("bbpd tau, divider %s: %s -> %.1f ps" % ("early" if sgn < 0 else "late", ", ".join(
            "(%.2f ps, %.1f ps)" % (math.exp(a) * 1e12, b * 1e12) for a, b in zip(x, y)), -slope * 1e12))
    fig["bbpd_tau_ps"] = max(taus) * 1e12
    log("bbpd: decision delay nearest the threshold %.1f ps (after a 0), %.1f ps (after a 1)"
        % (near[0] * 1e12, near[1] * 1e12))


def decision_delay(wav, k):
    """Cycle k's ck rising edge (vdd/2) to |outp - outn| = vdd/2."""
    tt, op, on, ckr = wav[0], wav[6], wav[7], wav[8]
    dif = np.abs(op - on)
    idx = np.where((tt > ckr[k]) & (tt < ckr[k] + T_REF / 2) & (dif >= VDD / 2))[0]
    if len(idx) == 0:
        die("bbpd: the latch did not resolve in cycle %d" % k)
    return tt[idx[0]] - ckr[k]


VCM = [None]


def pd_vcm():
    """Input level where the detector's front inverters sit at vdd/2 (their trip point): the static tests'
    common mode (a DC sweep of both inputs together, ck low)."""
    deck = "* bbpd input trip level\n" + header() + PD_CK + """
Vdd vdd 0 {vdd}
Vck cki 0 {vdd}
Vcm dp 0 0.9
Ecm dn 0 dp 0 1
Xpd ck dp dn bb vdd 0 bbpd
""" + ctl("""
dc Vcm 0.3 1.5 0.002
wrdata pd_vcm.txt v(xpd.ia)
""")
    r = ngspice("pd_vcm", deck, ["pd_vcm.txt"])
    a = load(r["pd_vcm.txt"], 2, "bbpd vcm")
    c = crossings(a[:, 0], a[:, 1], VDD / 2, False)
    if len(c) != 1:
        die("bbpd: front inverter trip level not found")
    VCM[0] = float(c[0])
    log("bbpd static common mode (front inverter trip) %.4f V" % VCM[0])


# One decision of the static test, in the search's control section: static inputs vcm +- vd/2, ck rises at
# 0.1 ns (at 1 ns until the design review's V3 work; the run starts from its operating point with ck low, so
# nothing moves before the edge) and stays high. With static mid-level inputs the latch is slow (its input pair sits near threshold):
# the decision is the sign of outp - outn at the end of a 1.1 ns run (1 ns after the ck edge; 3 ns until the
# design review's V3 work), which must be at least vdd/4; a run that has not reached vdd/4 there is run again
# for 11.1 ns (11 ns after the ck edge), as every run of this test once was; one that has not reached it by
# then fails the bench. With ck held high
# and static inputs a latch that has reached vdd/4 has regenerated and holds its decision: at tt and ss the
# bench printed the same figures, bbpd_offset_mv among them, as with a 12 ns ngspice run a decision (own
# runs of issue 6 on its work tree).
PDS_DECIDE = """   alter vip dc = vcm + vd / 2
   alter vin dc = vcm - vd / 2
   tran 2p 1.1n 0 2p
   let dd = v(xpd.outp)[length(time) - 1] - v(xpd.outn)[length(time) - 1]
   meas tran ck_lo max v(ck) from=0 to=0.09n
   meas tran ck_hi min v(ck) from=0.6n to=1.1n
   let tend = time[length(time) - 1]
   if abs(dd) < %(quarter).6f
    tran 2p 11.1n 0 2p
    let dd = v(xpd.outp)[length(time) - 1] - v(xpd.outn)[length(time) - 1]
    meas tran ck_lo max v(ck) from=0 to=0.09n
    meas tran ck_hi min v(ck) from=0.6n to=11.1n
    let tend = time[length(time) - 1]
   end
   echo DECIDE
   print vd dd ck_lo ck_hi tend"""


def bbpd_offset():
    """Static offset: a bisection of vd (14 steps from +-30 mV) in one ngspice run, its control section
    altering the two input sources between decisions (one circuit, one draw of mismatch). The run prints
    each decision; the search is replayed here on them, and each vd the run used is checked against it."""
    lo, hi, steps = -30e-3, 30e-3, 14
    quarter = VDD / 4
    decide = PDS_DECIDE % {"quarter": quarter}
    deck = "* bbpd static input: the offset search in one run\n" + header() + PD_CK + """
.option reltol=1e-5 vntol=1e-9 abstol=1e-15
Vdd vdd 0 {vdd}
Vp vddp 0 {vdd}
Vip dp 0 %.9e
Vin dn 0 %.9e
Xpd ck dp dn bb vddp 0 bbpd
Vck cki 0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0 12.1n 0)
""" % (VCM[0], VCM[0]) + ctl("""set numdgt=15
save v(ck) v(xpd.outp) v(xpd.outn)
setplot const
let vcm = %(vcm).9e
let lo = %(lo).9e
let hi = %(hi).9e
let vd = 0
let dd = 0
let k = 0
let vd = lo
%(decide)s
let vd = hi
%(decide)s
while k < %(steps)d
   let vd = (lo + hi) / 2
%(decide)s
   let k = k + 1
   if dd > 0
    let hi = vd
   else
    let lo = vd
   end
end
""" % {"vcm": VCM[0], "lo": lo, "hi": hi, "decide": decide, "steps": steps})
    r = ngspice("pds_off", deck, [])
    blocks = re.split(r"^DECIDE\s*$", r["_text"], flags=re.M)[1:]
    if len(blocks) != steps + 2:
        die("bbpd offset: the run made %d decisions, not %d (log blk_pds_off.log)" % (len(blocks), steps + 2))
    dec = []
    for n, b in enumerate(blocks):
        v = {}
        for k in ("vd", "dd", "ck_lo", "ck_hi", "tend"):
            m = re.search(r"^\s*(?:\w+\.)?%s\s*=\s*([-+0-9.eE]+)\s*$" % k, b, re.M)
            if not m:
                die("bbpd offset: decision %d printed no %s (log blk_pds_off.log)" % (n + 1, k))
            v[k] = float(m.group(1))
        if v["tend"] < 1.099e-9:
            die("bbpd static: decision %d: transient ended at %g s" % (n + 1, v["tend"]))
        if not (v["ck_lo"] < 0.1 * VDD and v["ck_hi"] > 0.9 * VDD):
            die("bbpd static: decision %d: ck did not rise once" % (n + 1))
        if abs(v["dd"]) < quarter:
            die("bbpd static: latch did not resolve in 11 ns (vd = %g, outp - outn = %.3f V)" % (v["vd"], v["dd"]))
        dec.append((v["vd"], 1 if v["dd"] > 0 else 0))

    def asked(vd, want):
        if abs(vd - want) > 1e-12 + 1e-9 * abs(want):
            die("bbpd offset: the run decided at vd %.9e V where the search asks %.9e V" % (vd, want))

    asked(dec[0][0], lo)
    asked(dec[1][0], hi)
    if dec[0][1] != 0 or dec[1][1] != 1:
        die("bbpd offset: the decision does not flip within +-30 mV")
    for vd, q in dec[2:]:
        mid = (lo + hi) / 2
        asked(vd, mid)
        if q == 1:
            hi = mid
        else:
            lo = mid
    fig["bbpd_offset_mv"] = (lo + hi) / 2 * 1e3


def main():
    mm_header()
    log("corner %s, vdd %.3f V, header %s, netlist %s, mismatch seed %s"
        % (CORNER or "?", VDD, HDR, NET, MM_SEED if MM_SEED is not None else "off"))
    on = bias_op()
    bias_start(on)
    n1 = rx_run()
    n2 = rx_powerup()
    log("rx edges without reference: %d after the stop, %d after power-up" % (n1, n2))
    fig["rx_edges_no_ref"] = n1 + n2
    rx_noise()
    bbpd_checks()
    pd_vcm()
    bbpd_offset()
    order = ["bias_i_dco_ua", "bias_i_cml_ua", "bias_vbf_v", "bias_i_ma", "bias_i_off_ua", "bias_starts",
             "rx_duty_pct", "rx_i_ma", "rx_slope_v_per_ns", "rx_jitter_ps", "rx_edges_no_ref",
             "bbpd_i_ma", "bbpd_correct", "bbpd_threshold_ps", "bbpd_hysteresis_ps", "bbpd_tau_ps",
             "bbpd_clk_to_bb_ns",
             "bbpd_offset_mv"]
    for k in order:
        if k not in fig or not np.isfinite(fig[k]):
            die("figure %s was not measured" % k)
    for k in order:
        v = fig[k]
        print("%s = %s" % (k, ("%d" % v) if k in ("bias_starts", "rx_edges_no_ref", "bbpd_correct")
                             else ("%.4g" % v)))
    log("%d ngspice runs" % _runs)


if __name__ == "__main__":
    main()
