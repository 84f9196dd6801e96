#!/usr/bin/env python3
"""div8_states: div8 from every power-up state and its release from reset (design review, R1), transistors,
one corner or crossing.

The clock: a trapezoid with 180 ps linear edges (10-90 % in 144 ps), no sharper than div2_tspc's ck800 edges
where they are slowest (its rise at ss, -40 C, 1.71 V: 142.6 ps 10-90 %, fall 82.2 ps; 116.8 and 63.7 ps at
ff, -40 C, 1.71 V; own signoff sim runs of divchain_dco, issue 32), first rising edge at 1 ns, 24 rising
edges, at each of FREQS: 800 MHz and 900 MHz, above the highest ck800 the band search can visit: its
fastest trial is band 0 at fine 128, 3.5235 GHz at ff (1.89 V, -40 C, the fastest corner; the loop bench's
band run at current code 0, own signoff sim run of issue 32), so ck800 at 880.9 MHz.
At each frequency, seventeen ngspice transients, one copy of div8 each, run one after another:
  - copies 0..15 start in Johnson state s = 0..15 (s3 s2 s1 s0), set by .ic on each flop's three storage
    nodes (master m, mb; slave sn) with rst held low; the reset synchroniser starts released (master ab = 1,
    a = 0; slave x = 1, r = 0) and the ck200 flop at 0 (m4 = 0, mb4 = 1, cs = 1). The state is read from the
    ports s0..s3 a quarter period before every rising edge.
    edges_to_ring: the number of rising edges until the state is one of the 8 ring states (0 if it starts
    there); then the next 16 edges must each step to the ring's next state (0000 0001 0011 0111 1111 1110
    1100 1000). A copy fails if its first reading is not the state it was set to, if it is not in the ring
    within the run, if it leaves or skips along the ring in those 16 edges, or if div_p != ~s3 or
    div_n != s3 at any reading.
  - copy 16 starts in the unused state 0101; its clock stands high from edge 1 to the fall after edge 3
    (edges 2 and 3 left out) and rst is high from just after edge 1 to just after that fall.
    reset_async_ok: 1 if s = 0000, div_p = 1 and div_n = 0 1 ns after rst rose, with no clock edge since
    before rst rose (assertion without a clock, with the slaves open).
    reset_release_edges: rising edges from the first clock edge after rst falls (edge 0, the synchroniser's
    release) to the edge that makes div_p rise. 8 expected: div_p falls on the 4th edge after release and
    first rises on the 8th, one reference period; -1 when div_p never rises after the release.
Figures (stdout, `name = number`), the worst over FREQS: states (16), max_edges_to_ring (<= 4 required),
states_failed (start states that fail at any of FREQS; 0 required), reset_release_edges (the one farthest
from 8; 8 expected), reset_async_ok (1 only if it holds at every frequency). Each frequency's figures and
each copy's path go to stderr.
Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD (else the header's `.param vdd=`), works in SIGNOFF_DIR.
Exits non-zero when ngspice errors or the waveform does not cover the run.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicelib import run_ngspice  # noqa: E402

RING = [0b0000, 0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000]
FREQS = (800e6, 900e6)  # the nominal ck800, and above the highest the band search visits (header)
TR = 180e-12            # clock edges, 0-100 %: 144 ps 10-90 %, no sharper than div2_tspc's (header)
T_FIRST = 1.0e-9        # first rising clock edge
N_EDGES = 24            # rising edges simulated
T_RST = 50e-12          # rst's own edges


# ngspice messages that mean the run is not to be trusted ("gmin stepping failed" followed by another
# method that completes is not among them; an operating point that fails outright is)
BAD = ("Error", "error:", "Timestep too small", "singular", "aborted", "iteration limit", "op failed",
       "non-existent node", "interrupted")
BAD_RE = re.compile("|".join(re.escape(b) for b in BAD))


def fail(msg):
    print("div8_states: " + msg, file=sys.stderr)
    sys.exit(1)


def supply(hdr):
    v = os.environ.get("SIGNOFF_VDD")
    if v:
        return float(v)
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", open(hdr).read(), re.M | re.I)
    if not m:
        fail("no SIGNOFF_VDD and no `.param vdd=` in the header")
    return float(m.group(1))


def run_freq(f, hdr, net, wdir, vdd):
    """The seventeen copies at clock frequency f: (max edges to the ring, failed start states,
    release edges, async reset ok)."""
    T = 1.0 / f
    tag = "%dmhz" % round(f / 1e6)
    tstop = T_FIRST + (N_EDGES + 0.5) * T
    tstep = T / 50                        # 50 steps a cycle (trap)
    edges = [T_FIRST + k * T for k in range(N_EDGES)]
    # the reset copy: rst rises just after edge 1's ramp, falls just after the ramp of the fall after edge 3
    rst_on = edges[1] + TR / 2 + 25e-12
    rst_off = edges[3] + T / 2 + TR / 2 + 25e-12
    # the common clock: low at t = 0, rising edges centred on T_FIRST + k T
    ck_all = "pulse(0 %.4f %.4e %.4e %.4e %.4e %.4e)" % (vdd, T_FIRST - TR / 2, TR, TR, T / 2 - TR, T)
    # the reset copy's clock: the same, but held high from edge 1 to the fall after edge 3 (edges 2 and 3
    # missing), so that rst rises while the clock stands still with the slaves open
    pts = [(0.0, 0.0)]
    for k, e in enumerate(edges):
        if k not in (2, 3):
            pts += [(e - TR / 2, 0.0), (e + TR / 2, vdd)]
        if k not in (1, 2):
            pts += [(e + T / 2 - TR / 2, vdd), (e + T / 2 + TR / 2, 0.0)]
    ck_rst = "pwl(" + " ".join("%.5e %.4f" % p for p in pts) + ")"
    vecs = ["v(ck)", "v(rst)", "v(s0)", "v(s1)", "v(s2)", "v(s3)", "v(dp)", "v(dn)"]
    waves = []
    for c in range(17):
        s = c if c < 16 else 0b0101
        deck = os.path.join(wdir, "div8_states_%s_%02d.sp" % (tag, c))
        wave = os.path.join(wdir, "div8_states_%s_%02d.txt" % (tag, c))
        log = os.path.join(wdir, "div8_states_%s_%02d.log" % (tag, c))
        rst = ("pwl(0 0 %.4e 0 %.4e %.4f %.4e %.4f %.4e 0)" %
               (rst_on, rst_on + T_RST, vdd, rst_off, vdd, rst_off + T_RST)) if c == 16 else "0"
        lines = ["* div8_states copy %d at %s: start %s%s" % (c, tag, format(s, "04b"),
                                                          ", reset check" if c == 16 else ""),
                 ".include " + hdr, ".include " + net,
                 "Vdd vdd 0 %.4f" % vdd,
                 "Vck ck 0 " + (ck_rst if c == 16 else ck_all),
                 "Vrst rst 0 " + rst,
                 "X1 ck rst dp dn s0 s1 s2 s3 ck200 vdd 0 div8"]
        ics = []
        for k in range(4):
            b = (s >> k) & 1
            hi, lo = (vdd, 0.0) if b else (0.0, vdd)
            ics += ["v(x1.m%d)=%.4f" % (k, hi), "v(x1.mb%d)=%.4f" % (k, lo), "v(x1.sn%d)=%.4f" % (k, lo)]
        ics += ["v(x1.ab)=%.4f" % vdd, "v(x1.a)=0", "v(x1.x)=%.4f" % vdd, "v(x1.r)=0", "v(x1.m4)=0",
                "v(x1.mb4)=%.4f" % vdd, "v(x1.cs)=%.4f" % vdd]
        for i in range(0, len(ics), 6):
            lines.append(".ic " + " ".join(ics[i:i + 6]))
        lines += [".options method=trap",
                  ".control", "set num_threads=1",
                  "tran %.4e %.4e 0 %.4e" % (tstep, tstop, tstep),
                  "set wr_singlescale", "wrdata %s %s" % (wave, " ".join(vecs)),
                  ".endc", ".end"]
        with open(deck, "w") as fh:
            fh.write("\n".join(lines) + "\n")
        run_ngspice("div8", deck, log, bad=BAD_RE)
        try:
            d = np.loadtxt(wave)
        except Exception as e:  # noqa: BLE001
            fail("cannot read %s: %s" % (wave, e))
        if d.ndim != 2 or d.shape[1] != 1 + len(vecs) or d[-1, 0] < tstop * 0.999:
            fail("waveform %s does not cover the run" % wave)
        waves.append(d)
    half = vdd / 2

    def at(c, name, tt):
        d = waves[c]
        return float(np.interp(tt, d[:, 0], d[:, 1 + vecs.index(name)]))

    # reading j: the state after j edges, taken 0.25 T before edge j (edge 0 = the first)
    reads = [e - 0.25 * T for e in edges]

    def state(c, tt):
        return sum((at(c, "v(s%d)" % k, tt) > half) << k for k in range(4))

    worst = 0
    failed = set()
    for c in range(16):
        seq = [state(c, tt) for tt in reads]
        bad = []
        if seq[0] != c:
            bad.append("first reading %s, set %s" % (format(seq[0], "04b"), format(c, "04b")))
        n = next((j for j, s in enumerate(seq) if s in RING), None)
        if n is None:
            bad.append("never in the ring")
            n_used = N_EDGES
        else:
            n_used = n
            if n + 16 >= len(seq):
                bad.append("too few edges after joining the ring")
            else:
                for j in range(n, n + 16):
                    if seq[j + 1] != RING[(RING.index(seq[j]) + 1) % 8]:
                        bad.append("edge %d: %s -> %s" % (j + 1, format(seq[j], "04b"), format(seq[j + 1], "04b")))
                        break
        for tt in reads:
            s3 = at(c, "v(s3)", tt) > half
            if (at(c, "v(dp)", tt) > half) == s3 or (at(c, "v(dn)", tt) > half) != s3:
                bad.append("div_p/div_n disagree with s3 at %.2f ns" % (tt * 1e9))
                break
        worst = max(worst, n_used)
        if bad:
            failed.add(c)
        print("div8_states: %s: start %s: in ring after %s edges, path %s%s" %
              (tag, format(c, "04b"), n, " ".join(format(s, "04b") for s in seq[:n_used + 3]),
               ("; FAIL: " + "; ".join(bad)) if bad else ""), file=sys.stderr)
    # reset copy: rst rises with its clock held high since edge 1 (no clock until edge 4)
    c = 16
    t_chk = rst_on + 1.0e-9
    async_ok = 1 if (state(c, t_chk) == 0 and at(c, "v(dp)", t_chk) > half and at(c, "v(dn)", t_chk) < half) else 0
    print("div8_states: %s: reset check: state %s, div_p %.2f V, div_n %.2f V at %.2f ns, 1 ns after rst rose "
          "with the clock standing high" % (tag, format(state(c, t_chk), "04b"), at(c, "v(dp)", t_chk),
                                           at(c, "v(dn)", t_chk), t_chk * 1e9), file=sys.stderr)
    k0 = next(k for k, e in enumerate(edges) if e > rst_off + T_RST)
    d = waves[c]
    t = d[:, 0]
    dp = d[:, 1 + vecs.index("v(dp)")]
    idx = np.where((dp[:-1] < half) & (dp[1:] >= half) & (t[:-1] > edges[k0]))[0]
    if len(idx) == 0:
        rel = -1
        print("div8_states: %s: reset check: div_p never rises after release" % tag, file=sys.stderr)
    else:
        trise = t[idx[0]]
        k1 = max(k for k, e in enumerate(edges) if e < trise)
        rel = k1 - k0
        print("div8_states: %s: reset check: release edge at %.3f ns, div_p rises at %.3f ns after edge at "
              "%.3f ns" % (tag, edges[k0] * 1e9, trise * 1e9, edges[k1] * 1e9), file=sys.stderr)
    print("div8_states: %s: max_edges_to_ring %d, states_failed %d, reset_release_edges %d, reset_async_ok %d"
          % (tag, worst, len(failed), rel, async_ok), file=sys.stderr)
    return worst, failed, rel, async_ok


def main():
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(k):
            fail("env %s is not set" % k)
    hdr, net, wdir = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = supply(hdr)
    res = [run_freq(f, hdr, net, wdir, vdd) for f in FREQS]
    worst = max(r[0] for r in res)
    failed = set().union(*(r[1] for r in res))
    rels = [r[2] for r in res]
    rel = -1 if -1 in rels else max(rels, key=lambda n: abs(n - 8))
    print("states = 16")
    print("max_edges_to_ring = %d" % worst)
    print("states_failed = %d" % len(failed))
    print("reset_release_edges = %d" % rel)
    print("reset_async_ok = %d" % min(r[3] for r in res))
    return 0


if __name__ == "__main__":
    sys.exit(main())
