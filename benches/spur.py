#!/usr/bin/env python3
"""spur: the detector-and-bank bench (specification, row ref_spur: at most -40 dBc at every corner;
architecture, Budgets: reference spur, Sigma-Delta dither -66 dBc, code-update injection and detector
kickback -55 dBc).

The tank's disturbance at f_ref while the fine bank follows the locked loop's code sequence and the
transistor detector decides on every reference edge, read from the tank's own zero crossings and turned
into a spur with the fine gain measured in the same bench. Everything at the corner of $SIGNOFF_HEADER with
the cells of $SIGNOFF_NETLIST, in $SIGNOFF_DIR, one ngspice at a time, one thread, trap at one fixed step
STEP in every run (1/1600 of the reference period: 50 steps a 3.2 GHz cycle), ngspice's default solver:
KLU stops on a restart's .ic ("KLU mode cannot create a new element"), and on the runs from power-up it
gave the same figures at tt without being faster (bands 11 s and settle 29 s with it, 13 s and 24 s
without, in two runs of this bench on the shared machine). There are no noise sources: the transients are
deterministic, and so is the model's seeded sequence.

The DCO runs at the product's current code, CTRL's ib field of rtl/regs.sv's register defaults (0), as the
loop and noise benches run it (dco_step and loop_tran still run code 4). In order:

 1. "bands": the DCO with its loads (cells/pll_top.spice less the dividers and the detector, dco_buf's
    output loaded with div2_tspc's clock input; the bias, the receiver and the reference running), from
    power-up at fine 128, the coarse code stepped through SWEEP (the first held 40 ns and read over its
    last 20, each next one 10 ns, read 3-9.5 ns after its step). The band is the coarse code where 3.2 GHz
    falls by interpolating 1/f^2 (linear in the bank's capacitance) between the swept codes either side.
 2. "settle": from power-up at that band and fine 128 for T_SETTLE. Until T_HOLD two settling aids hold
    the fine bank's slow nodes (design review of the first loop, B) at the levels they settle to: vbf at
    its operating-point level (the dco_step bench's hold: in steady oscillation nothing draws dc from vbf)
    and each inner node tied to vbf through 10 kOhm beside its 59 kOhm, so that it settles in ~10 ns
    rather than ~55 ns (its dc level, too, is vbf's in steady oscillation); both are let go over 1 ns.
    f_128 is the last F_WIN; the run ends on the circuit's full state (every node's voltage, every
    inductor's current) and gives the receiver's edge phase.
 3. "gain_early" and "gain", restarts from that state: a step of GAIN_STEP codes toward 3.2 GHz read 3-9.5
    ns after it (k_fine_early_khz, as loop_tran reads its early gain) places the lock code; then a step to
    that code (or the GAIN_STEP step where the lock code is within MIN_GAIN_STEP of 128) held T_GAIN:
    k_fine_khz is the settled change a code, its last F_WIN against f_128. The run ends on a second state.
 4. The locked code sequence, from the model (model/lock.py, with the logic mirrored in model/logic.py):
    the register defaults' gears, window and thresholds, the presets at the band and at the lock code
    n_lock, a DCO of the measured fine gain with 3.2 GHz half a code above n_lock, so that the locked
    word's fraction sits near 8/16, where the first-order Sigma-Delta's pattern (0101 on ck200) puts all of
    its power at f_ref. The detector's noise is a seeded Gaussian of DET_SIGMA (seed MODEL_SEED); the loop
    must lock under the model's held-lock rule, and the sequence is taken from LOCK_MARGIN cycles after
    the flag's rise. The word of each logic edge (the receiver's rising edges, their phase from 2) is
    captured on the ck200 edge T_CAPTURE after it (the middle of the model's 10-15 ns), ck200's edges
    falling T_CAPTURE - 10 ns after each logic edge and 5 ns apart; on each of them rtl/dsm.sv's
    accumulator steps (model.logic.SigmaDelta, replayed on the model's words) and the integer's lines go
    through rtl/fine_dec.sv's registered mapping (clocked through Icarus, the DCO bench's fine_table): every
    line takes its level T_CQ after its ck200 edge, in a T_EDGE ramp.
 5. "main" (benches/spur.sp): pll_top whole, every block in transistors, restarted from the state of 2 or 3,
    whichever holds the code nearer n_lock; the dividers and the detector start from rest, div8 released
    at 5 ns; the code lines follow the sequence from its first capture edge. The first N_DISCARD
    reference cycles are discarded (the dividers' start), then N_WINDOW whole cycles are measured.

Measurement over the window, on the zero crossings of v(tp) - v(tn) (cubic-interpolated, dco.crossings): the
instantaneous frequency over whole periods (crossings two apart, at each period's middle), resampled at
GRID points a reference period, less a slow trend (the slow part of the last code step, still arriving: a
cubic fitted to the frequency with the capacitance part below taken out, so that it follows the settling
and not the sequence's own swings), and its component at f_ref, Delta f1, as narrow-band FM:
20 log10(Delta f1 / (2 f_ref)) dBc.
(The phase with its least-squares line removed is not used: the sequence's integer steps of 1 LSB walk
the phase by ~9 mrad a cycle, against a spur of a few hundred urad, and the walk leaks into the phase's
f_ref component. On one main run's tank at tt (an earlier version of this bench, run by signoff sim on
this issue's work tree), over five windows of 10 to 16 cycles and trends of degree 1 to 5, the phase's
component spread from -66.7 to -86.5 dBc; the frequency's from -72.0 to -76.3, within 0.6 dB in each
window, its spread over windows being the sequence's own: the fraction moves between 7 and 10.)
The capacitance part is the same component of -k_fine x the units the schedule switches (integer + fd,
each at the middle of its edge); the integer's lines hold whole reference periods, so their share is
nil and this is the Sigma-Delta's dither. Prints:
  ref_spur_dbc       the worse of spur_window_dbc and spur_bound_dbc
  spur_window_dbc    the window's measured component
  spur_sd_dbc        the capacitance part of the driven sequence over the window
  spur_code_dbc      the rest: the measured component less the capacitance part (as complex amplitudes):
                     the code lines' charge injection and the bank's memory, the detector's kickback and
                     the dividers' load on the tank, and the gain's own departure from k_fine at f_ref
  spur_sd_worst_dbc  the capacitance part of the worst fraction, fd 0101 on the same edges at the
                     measured gain (the architecture's -66 dBc line)
  spur_bound_dbc     |worst fraction's capacitance part| + |rest|: the locked loop held at the worst
                     fraction
and, for the record, k_fine_khz, k_fine_early_khz, band, fine_code (n_lock), frac_16 (8), n_ref_cycles,
f_dco_ghz (the window's mean), settle_drift_khz (the frequency with the capacitance part taken out, last 20
ns of the window against its first), f_128_ghz, divider_lag_ps (div_p's first rising edge in the window
less the receiver's: the divider is not aligned to the reference, the detector decides whichever way the
start left it), ib_code, step_ps. Writes spur_trace.csv (the window's frequency, its trend and the units
driven, on the resampled grid). Any ngspice error, a missing vector, a window without steady oscillation
or with the fixed step not kept, a model run that does not lock, or an unparsed line exits non-zero.

Option (for the step comparison, never used by the sign-off): --step-ps P runs every run at P ps (P must
divide the reference period).
"""
import argparse
import os
import shutil
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import spicelib  # noqa: E402
import dco  # noqa: E402  (fine_table, crossings, window_freq, check_step: the DCO bench's readers)
import loop  # noqa: E402  (read_regs, settings_from_regs: the register defaults as the loop bench reads them)
from model import lock  # noqa: E402
from model.logic import SigmaDelta  # noqa: E402

BENCH = "spur"
dco.BENCH = BENCH

F_REF = 100e6
T_REF = 1.0 / F_REF
F_OUT = 3.2e9
STEP = 6.25e-12         # 1/1600 of the reference period; 50 steps a 3.2 GHz cycle (the kit notes' step for
                        # frequency): trap's period error is common to every run and code. Against 3.125 ps
                        # at tt (a signoff sim run of this bench and a run with --step-ps 3.125, both on
                        # this work tree): ref_spur -66.16 against -65.94 dBc, the window's -74.45
                        # against -74.51, the worst fraction's -66.67 against -66.76, k_fine 145.6 against
                        # 144.2 kHz (the lock code 146 against 168: trap's period error moves the band by
                        # 3.2 MHz); the rest -90.9 against -86.9 dBc: below about -87 dBc is all that this
                        # step resolves of it
# 1. bands
SWEEP = [32, 0, 16, 48, 63]
T_SWEEP0 = 40e-9
T_SWEEPW = 10e-9        # each next code read 3-9.5 ns after its step: on the drawn block's extraction, merged with
                        # its resistors one a line, the step from 32 to 0 at ff reads band 0 3.4363 GHz there
                        # against 3.4419 settled (0.16 %, under one band's step; an own run of the sweep's step)
# 2. settle
T_SETTLE = 160e-9       # 16 reference periods: 50 ns after the aids are let go (the amplitude they held
                        # down a little is back within 20 ns)
T_HOLD = 110e-9         # vbf held at its operating-point level, the inner nodes tied to it, until here
G_HOLD = 1e-2           # vbf's hold: 100 Ohm to Chold
G_TIE = 1e-4            # each inner node tied to vbf through 10 kOhm beside its 59 kOhm: ~10 ns, not ~55 ns
C_HOLD = "10n"
F_WIN = 20e-9
T_END = 50e-12          # a window ends this long before its run (whose last step is a short one)
# 3. gain
GAIN_STEP = 32          # the early read's step: two thermometer groups
MIN_GAIN_STEP = 16      # the settled step goes to the lock code when that is at least this far from 128
T_GAIN = 160e-9         # the step held this long: its late part, through vbf, ~0.2 us (review B)
# 4. the sequence
DET_SIGMA = 0.5e-12     # the detector's input noise in the model, rms a decision
MODEL_SEED = 1
MODEL_CYCLES = 2000
LOCK_MARGIN = 128       # cycles after the flag's rise where the sequence starts (one lock window)
T_CAPTURE = 12.5e-9
T_CK200 = 5e-9
T_CQ = 300e-12          # clock to q of the bank's line flops
T_EDGE = 100e-12        # a line's edge (a minimum flop into ~25 fF of unit gates and wire)
FRAC = 8                # the locked word's fraction, in 1/16
# 5. main (div8 released 5 ns after the restart: benches/spur.sp)
N_DISCARD = 3
N_WINDOW = 16
GRID = 64               # resampling points a reference period
DETREND = 3             # degree of the polynomial taken out of the window's frequency
SPINE_CIN = 20e-15

FT = [f"ft{k}" for k in range(15)]
FB = [f"fb{k}" for k in range(4)]
CC = [f"c{k}" for k in range(6)]
IB = [f"ib{k}" for k in range(3)]
LINES = CC + FT + FB + ["fd"]
# nets held by sources in every deck, and the digital nets the DCO runs leave idle: not part of a state
DRIVEN = {"vdda", "vddd", "en", "fast", "div_rst", "ref_src", "vhold"} | set(IB) | set(LINES)
IDLE = {"bb", "ck200", "s0", "s1", "s2", "s3", "ck800"}
# pll_top's instances that the DCO runs leave out
DIGITAL = ("xd2a", "xd2b", "xd8", "xpd")


def die(msg):
    spicelib.die(BENCH, msg)


def log(msg):
    print(f"{BENCH}: {msg}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- decks
def dco_subckt():
    """cells/pll_top.spice less the dividers and the detector, as subckt pll_dco (same ports, same inner
    names, so that a state of it restarts pll_top); dco_buf's output carries div2_tspc's clock input."""
    path = os.path.join(ROOT, "cells", "pll_top.spice")
    if not os.path.isfile(path):
        die(f"missing {path}")
    joined = []
    for ln in open(path):
        ln = ln.rstrip("\n")
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:].strip()
        else:
            joined.append(ln)
    out, dropped = [], []
    for ln in joined:
        w = ln.split()
        if w and w[0].lower() == ".subckt" and w[1] == "pll_top":
            w[1] = "pll_dco"
            ln = " ".join(w)
        if w and w[0].lower() in DIGITAL:
            dropped.append(w[0].lower())
            continue
        if w and w[0].lower() == ".ends":
            out.append("* div2_tspc's clock input and its wire on ck3g2 (dco_buf's comment: about 8 fF + 2 fF)")
            out.append("Cd2a ck3g2 vss 10f")
            ln = ".ends pll_dco"
        out.append(ln)
    if sorted(dropped) != sorted(DIGITAL):
        die(f"cells/pll_top.spice: expected instances {', '.join(DIGITAL)}, found {', '.join(dropped)}")
    return "\n".join(out) + "\n"


def pwl_line(name, changes, vdd, tstop):
    """A code line with T_EDGE edges (spicelib.pwl_bsource: a B-source's pwl sets no breakpoints, so the
    fixed step stays fixed)."""
    return spicelib.pwl_bsource(name, changes, vdd, tstop, T_EDGE, 6)


def code_bits(coarse, fine, fd, fine_lines):
    ft, fb = fine_lines[fine]
    bits = {f"c{k}": (coarse >> k) & 1 for k in range(6)}
    bits.update({f"ft{k}": ft[k] for k in range(15)})
    bits.update({f"fb{k}": fb[k] for k in range(4)})
    bits["fd"] = fd
    return bits


def code_sources(env, schedule, fine_lines, tstop, ib):
    """schedule: [(t, coarse, fine, fd)] in time order; the lines' sources and the current code's."""
    vdd = env["vdd"]
    changes = {n: [] for n in LINES}
    for t, c, f, d in schedule:
        for n, b in code_bits(c, f, d, fine_lines).items():
            changes[n].append((t, b))
    out = [f"V{n} {n} 0 dc {vdd if (ib >> k) & 1 else 0}" for k, n in enumerate(IB)]
    out += [pwl_line(n, changes[n], vdd, tstop) for n in LINES]
    return "\n".join(out) + "\n"


def fine_nodes(env):
    """The fine bank's inner nodes (xfine.fp, xfine.fn of the dco block) as pll_dco's instance xt names them,
    from whichever netlist the sign-off gives: the schematic's xt.xdco.xfine.fp or the extraction's
    xt.xdco.xfine_fp (spicelib.inner_net)."""
    cells = spicelib.parse_subckts(open(env["netlist"]).read())
    try:
        return tuple("xt.xdco." + spicelib.inner_net(cells, "dco", f"xfine.{n}") for n in ("fp", "fn"))
    except KeyError as e:
        die(f"the netlist's dco block: {e}")


def env_include(env):
    return (f".include {env['header']}\n.include {env['netlist']}\n" + spicelib.trunk_include(BENCH) +
            f".include {os.path.join(ROOT, 'cells', 'pll_top.spice')}\n")


def ic_text(env, state, code, fine_lines, ib):
    """.ic of the stored nodes and of every source-held net at its first level (with uic a net without an
    .ic starts at 0 V, and a supply or line stepping from there would kick every device on it), and the
    control lines that give each inductor its current."""
    vdd = env["vdd"]
    nodes, inductors = state
    lv = dict(nodes)
    lv.update({"vdda": vdd, "vddd": vdd, "en": vdd, "fast": 0.0, "div_rst": vdd, "ref_src": 0.0})
    lv.update({n: (vdd if (ib >> k) & 1 else 0.0) for k, n in enumerate(IB)})
    lv.update({n: vdd * b for n, b in code_bits(*code, 0, fine_lines).items()})
    ics = "\n".join(f".ic v({n}) = {v:.9g}" for n, v in sorted(lv.items())) + "\n"
    alters = "\n".join(f"alter @{n}[ic] = {v:.9g}" for n, v in sorted(inductors.items()))
    return ics, alters


def dco_deck(env, name, schedule, fine_lines, tstop, ib, step, hold=False, state=None, save=None,
             t_from=0.0):
    """A run of the DCO with its loads (pll_dco). state: restart from (nodes, inductors) with uic; the
    schedule's first code must be the state's. save: None (the tank and ref_clk) or "all"."""
    vdd = env["vdd"]
    lines = [f"* spur bench: {name}", env_include(env), dco_subckt(), ".option method=trap",
             f"Vdda vdda 0 {vdd}", f"Vddd vddd 0 {vdd}", f"Ven en 0 {vdd}", "Vfast fast 0 0",
             f"Vdivrst div_rst 0 {vdd}",
             "Bref ref_src 0 V = 0.4 * sin(2 * pi * 100e6 * time)", "Rs ref_src ref_in 50", "Cpin ref_in 0 2p",
             "Cop out_p 0 200f", "Con out_n 0 200f", f"Cspine ck800 0 {SPINE_CIN}"]
    lines += [f"R{n} {n} 0 1meg" for n in sorted(IDLE)]
    lines.append(code_sources(env, schedule, fine_lines, tstop, ib))
    lines.append("Xt vdda vddd 0 ref_in out_p out_n ck800 en en fast div_rst bb ref_clk ck200 s0 s1 s2 s3\n+ "
                 + " ".join(LINES) + " ib0 ib1 ib2 pll_dco")
    alters = ""
    if state is None:
        lines.append("* start-up kick across the tank\nIkick 0 xt.tp pulse(0 0.5m 0 10p 10p 50p 1)")
    else:
        ics, alters = ic_text(env, state, schedule[0][1:3], fine_lines, ib)
        lines.append(ics)
    if hold:
        fp, fn = fine_nodes(env)
        g = f"pwl(time, 0, 1, {T_HOLD:.6e}, 1, {T_HOLD + 1e-9:.6e}, 0, {tstop + 1e-6:.6e}, 0)"
        lines.append("* settling aids, let go over 1 ns at T_HOLD: vbf held at its operating-point level (Chold\n"
                     "* charges to it in the operating point), and the fine bank's inner nodes tied to vbf\n"
                     f"Bhold xt.vbf vhold I = {G_HOLD} * {g} * (v(xt.vbf) - v(vhold))\nChold vhold 0 {C_HOLD}\n"
                     f"Btiep {fp} xt.vbf I = {G_TIE} * {g} * (v({fp}) - v(xt.vbf))\n"
                     f"Btien {fn} xt.vbf I = {G_TIE} * {g} * (v({fn}) - v(xt.vbf))")
    raw = f"{name}.raw"
    vecs = "all" if save == "all" else "v(xt.tp) v(xt.tn) v(ref_clk)"
    uic = " uic" if state is not None else ""
    lines.append(f""".control
set num_threads=1
set filetype=binary
save {vecs}
{alters}
tran {step:.6e} {tstop:.6e} {t_from:.6e} {step:.6e}{uic}
write {raw}
.endc
.end
""")
    path = os.path.join(env["dir"], f"{name}.sp")
    open(path, "w").write("\n".join(lines))
    t0 = time.time()
    spicelib.run_ngspice(BENCH, path, os.path.join(env["dir"], f"{name}.log"))
    log(f"run {name}: {tstop * 1e9:.0f} ns in {time.time() - t0:.0f} s")
    d = spicelib.read_raw(BENCH, os.path.join(env["dir"], raw))
    for v in ("time", "v(xt.tp)", "v(xt.tn)", "v(ref_clk)"):
        if v not in d:
            die(f"{name}: vector {v} missing")
    if d["time"][-1] < tstop - step / 2:
        die(f"{name}: the transient ended at {d['time'][-1]:.4e} s, not {tstop:.4e} s")
    return d


def state_of(d, what, fp):
    """The circuit's state at the run's last point: node voltages (no device-internal nodes, none held by
    sources, none of the idle digital nets) and inductor currents."""
    nodes, inductors = {}, {}
    for name, a in d.items():
        if name.startswith("i(l."):
            inductors[name[2:-1]] = float(a[-1])
        elif name.startswith("v(") and "#" not in name and not name.startswith("v(m."):
            n = name[2:-1]
            if n in DRIVEN or n in IDLE:
                continue
            nodes[n] = float(a[-1])
    if not inductors or "xt.tp" not in nodes or fp not in nodes:
        die(f"{what}: the stored state has no tank, no fine bank or no inductor current")
    return nodes, inductors


def freq(d, t0, t1, step, what):
    t = d["time"]
    dco.check_step(t, t0, t1, step, what)
    tc = dco.crossings(t, d["v(xt.tp)"] - d["v(xt.tn)"])
    return dco.window_freq(tc, t0, t1, what)


# ---------------------------------------------------------------- 4. the locked sequence
def locked_sequence(pc, n_lock, k_fine, n_cycles):
    """The model's fine words (8.4) of n_cycles reference edges in lock, and the word before them.
    -> (words, word_before, settings, run)"""
    regs = loop.read_regs()
    st, _seq, _ib = loop.settings_from_regs(regs)
    st.preset_coarse, st.preset_fine = pc, n_lock
    dco_m = lock.Dco.from_preset(pc, n_lock, F_OUT + (FRAC / 16.0) * k_fine, k_fine)
    run = lock.simulate(dco_m, st, lock.Detector(sigma_s=DET_SIGMA), e0=0.0, n_cycles=MODEL_CYCLES,
                        seed=MODEL_SEED, t_capture=T_CAPTURE, start="preset", hold_cycles=0,
                        stop_after_lock=False)
    if not run.locked:
        die(f"the model did not lock from the presets ({pc}, {n_lock}) at the register defaults: "
            f"{getattr(run, 'why', '')}")
    k0 = run.lock_cycle + LOCK_MARGIN
    words = run.trace["fine"]
    if k0 + n_cycles > len(words):
        die(f"the model's run is {len(words)} cycles, the sequence needs {k0 + n_cycles}")
    if np.any(run.trace["gear"][k0:k0 + n_cycles] != 2) or np.any(run.trace["lock"][k0:k0 + n_cycles] != 1):
        die("the model's sequence leaves the last gear or lock")
    return [int(w) for w in words[k0:k0 + n_cycles]], int(words[k0 - 1]), st, run


def bank_schedule(words, word_before, t_edges, pc):
    """The dsm's ck200 side on the sequence: the word of logic edge k (at t_edges[k]) is captured on the
    ck200 edge T_CAPTURE after it; the Sigma-Delta steps on every ck200 edge. -> [(t_switch, coarse,
    integer, fd)] for the lines (t_switch: the edge's clock + T_CQ) and the accumulator's start."""
    # replay the Sigma-Delta from the word before the sequence, so its accumulator is in its pattern
    sd = SigmaDelta(word_before)
    for _ in range(64):
        sd.ck200(None)
    sched = []
    phi = T_CAPTURE - T_REF
    for k, t in enumerate(t_edges):
        new = word_before if k == 0 else words[k - 1]
        for m, w in ((0, new), (1, None)):
            sd.ck200(w)
            sched.append((t + phi + m * T_CK200 + T_CQ, pc, sd.held >> 4, sd.fd))
    return sched


# ---------------------------------------------------------------- 5. the spur
def fourier(t, x, t0, tw):
    """Complex amplitude of x at f_ref over [t0, t0 + tw) on the uniform grid (x sampled there)."""
    return 2.0 / len(x) * np.sum(x * np.exp(-2j * np.pi * F_REF * (t - t0)))


def cap_part(sched, tg, t0, tw, k_fine, units=False):
    """The f_ref component of -K_fine x the units a schedule switches (integer + fd), each switching at the
    middle of its edge: the capacitance part of the disturbance, on the grid tg."""
    ts = np.array([s[0] + T_EDGE / 2 for s in sched])
    us = np.array([s[2] + s[3] for s in sched], dtype=float)
    j = np.searchsorted(ts, tg, side="right") - 1
    if np.any(j < 0):
        die("main: the window starts before the first capture edge")
    ug = us[j]
    c = fourier(tg, -k_fine * (ug - ug.mean()), t0, tw)
    return (c, ug) if units else c


def measure_spur(d, t0, tw, sched, k_fine, step, run_dir):
    """The f_ref component of the tank's instantaneous frequency over [t0, t0 + tw), and of the
    capacitance part of the driven sequence. -> dict of complex amplitudes (Hz) and the window's figures"""
    t = d["time"]
    dco.check_step(t, t0, t0 + tw, step, "main: window")
    tc = dco.crossings(t, d["v(xt.tp)"] - d["v(xt.tn)"])
    i0 = np.searchsorted(tc, t0) - 3
    i1 = np.searchsorted(tc, t0 + tw) + 3
    if i0 < 0 or i1 >= len(tc):
        die("main: the window is not inside the crossings")
    c = tc[i0:i1 + 1]
    hp = np.diff(c)
    pair = hp[:-1] + hp[1:]
    if len(c) < 100 or pair.max() > 1.02 * pair.min():
        die(f"main: no steady oscillation in the window ({len(c)} crossings, periods "
            f"{pair.min() * 1e12:.2f}-{pair.max() * 1e12:.2f} ps)")
    n_grid = GRID * int(round(tw / T_REF))
    tg = t0 + np.arange(n_grid) * (tw / n_grid)
    x = (tg - t0) / tw
    # instantaneous frequency over whole periods (crossings two apart), at each period's middle
    fi = 1.0 / (c[2:] - c[:-2])
    tm = 0.5 * (c[2:] + c[:-2])
    fg = np.interp(tg, tm, fi)
    # the capacitance part of the driven sequence, and the slow drift (the last code step's slow part,
    # still arriving): a cubic fitted to the frequency with the capacitance part taken out, so that the
    # trend follows the settling and not the sequence's own swings, taken out of the measured frequency
    c_sd, ug = cap_part(sched, tg, t0, tw, k_fine, units=True)
    fs = fg + k_fine * ug
    trend = np.polyval(np.polyfit(x, fs, DETREND), x)
    c_fm = fourier(tg, fg - trend, t0, tw)
    n_w = int(round(F_WIN / (tw / n_grid)))
    with open(os.path.join(run_dir, "spur_trace.csv"), "w") as fh:
        fh.write("t_ns,f_inst_hz,f_trend_hz,units\n")
        for a, f_, tr, u in zip(tg, fg, trend, ug):
            fh.write(f"{a * 1e9:.5f},{f_:.3f},{tr:.3f},{u:g}\n")
    log(f"window {t0 * 1e9:.2f}-{(t0 + tw) * 1e9:.2f} ns: f_ref component {abs(c_fm) / 1e3:.3f} kHz "
        f"({np.angle(c_fm, deg=True):.1f} deg), capacitance part {abs(c_sd) / 1e3:.3f} kHz "
        f"({np.angle(c_sd, deg=True):.1f} deg), rest {abs(c_fm - c_sd) / 1e3:.3f} kHz")
    return {"c_fm": c_fm, "c_sd": c_sd, "f_mean": fg.mean(), "drift": fs[-n_w:].mean() - fs[:n_w].mean()}


def dbc(delta_f1):
    """Narrow-band FM: a frequency deviation of amplitude delta_f1 at f_ref gives sidebands of
    (delta_f1 / (2 f_ref)) against the carrier."""
    return 20 * np.log10(abs(delta_f1) / (2 * F_REF))


# ---------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--step-ps", type=float, default=None)
    args = ap.parse_args()
    step = STEP if args.step_ps is None else args.step_ps * 1e-12
    n_per = T_REF / step
    if abs(n_per - round(n_per)) > 1e-6:
        die(f"the step {step:.4e} s is not a whole fraction of the reference period")
    t_all = time.time()
    env = spicelib.signoff_env(BENCH)
    run_dir = env["dir"]
    cells = spicelib.subckts(open(env["netlist"]).read())
    for c in ("coil_pi", "dco", "dco_buf", "cml_buf", "bias", "ref_rx", "div2_tspc", "div8", "bbpd"):
        if c not in cells:
            die(f"the netlist has no subckt {c}")
    _st, _seq, ib = loop.settings_from_regs(loop.read_regs())
    fine_lines = dco.fine_table(run_dir)

    # 1. bands
    sched, t = [], 0.0
    reads = []
    for i, b in enumerate(SWEEP):
        seg = T_SWEEP0 if i == 0 else T_SWEEPW
        sched.append((t, b, 128, 0))
        reads.append((b, t + (seg - 20e-9 if i == 0 else 3e-9), t + seg - 0.5e-9))
        t += seg
    d = dco_deck(env, "spur_bands", sched, fine_lines, t, ib, step)
    fb_ = {b: freq(d, a, e, step, f"bands: band {b}") for b, a, e in reads}
    codes = sorted(fb_)
    inv = np.array([fb_[b] ** -2 for b in codes])
    if np.any(np.diff(inv) <= 0):
        die(f"bands: 1/f^2 does not rise with the coarse code: {fb_}")
    if not inv[0] <= F_OUT ** -2 <= inv[-1]:
        die(f"bands: 3.2 GHz is outside the swept bands {fb_}")
    pc = int(round(np.interp(F_OUT ** -2, inv, codes)))
    log("bands at fine 128: " + ", ".join(f"{b}: {fb_[b] / 1e9:.4f}" for b in codes) + f" GHz; band {pc}")

    # 2. settle
    d = dco_deck(env, "spur_settle", [(0.0, pc, 128, 0)], fine_lines, T_SETTLE, ib, step, hold=True,
                 save="all", t_from=T_SETTLE - 2 * F_WIN - 5e-9)
    f128 = freq(d, T_SETTLE - F_WIN - T_END, T_SETTLE - T_END, step, "settle")
    f128_b = freq(d, T_SETTLE - 2 * F_WIN - T_END, T_SETTLE - F_WIN - T_END, step, "settle")
    if T_SETTLE - 2 * F_WIN - T_END < T_HOLD + 1e-9:
        die("settle: the drift's first window overlaps the aids' release")
    rck = spicelib.edges(d["time"], d["v(ref_clk)"], env["vdd"] / 2, rising=True)
    if len(rck) < 2:
        die("settle: no reference-clock edges in the run's last 45 ns")
    theta = float(rck[-1] % T_REF)
    settled = state_of(d, "settle", fine_nodes(env)[0])
    os.remove(os.path.join(run_dir, "spur_settle.raw"))
    log(f"settled at band {pc} fine 128: {f128 / 1e9:.6f} GHz ({(f128 - f128_b) / 1e3:+.2f} kHz over the last "
        f"20 ns); the receiver's rising edges {theta * 1e9:.3f} ns into each reference period")

    # 3. gain: the early read of a GAIN_STEP step first, which places the settled step on the lock code
    x0 = 128 + GAIN_STEP if f128 > F_OUT else 128 - GAIN_STEP
    d = dco_deck(env, "spur_gain_early", [(0.0, pc, 128, 0), (40e-12, pc, x0, 0)], fine_lines, 10e-9, ib, step,
                 state=settled)
    k_early = (f128 - freq(d, 3e-9, 9.5e-9, step, "gain (early)")) / (x0 - 128)
    if not k_early > 0:
        die(f"gain: the fine bank does not lower the frequency (early read {k_early:.4g} Hz a code)")
    n_est = int(round(128 + (f128 - F_OUT) / k_early - FRAC / 16.0))
    x = n_est if abs(n_est - 128) >= MIN_GAIN_STEP else x0
    if not 0 <= x <= 255:
        die(f"gain: the step's code {x} is outside the fine range (band {pc})")
    d = dco_deck(env, "spur_gain", [(0.0, pc, 128, 0), (40e-12, pc, x, 0)], fine_lines, T_GAIN, ib, step,
                 state=settled, save="all", t_from=T_GAIN - F_WIN - 5e-9)
    f_x = freq(d, T_GAIN - F_WIN - T_END, T_GAIN - T_END, step, "gain")
    k_fine = (f128 - f_x) / (x - 128)
    at_x = state_of(d, "gain", fine_nodes(env)[0])
    os.remove(os.path.join(run_dir, "spur_gain.raw"))
    if not k_fine > 0:
        die(f"gain: the fine bank does not lower the frequency: {f128} Hz at 128, {f_x} Hz at {x}")
    u_star = 128 + (f128 - F_OUT) / k_fine
    n_lock = int(round(u_star - FRAC / 16.0))
    if not 16 <= n_lock <= 239:
        die(f"the lock code {n_lock} is within 16 codes of a rail (band {pc})")
    log(f"fine gain {k_fine / 1e3:.2f} kHz a code settled, from 128 to {x} ({k_early / 1e3:.2f} 3-9.5 ns after "
        f"a step to {x0}); 3.2 GHz at {u_star:.2f} units: the sequence locks at {n_lock} + {FRAC}/16")

    # 4. the sequence
    n_cyc = N_DISCARD + N_WINDOW + 2
    words, w_before, st, run = locked_sequence(pc, n_lock, k_fine, n_cyc)
    t_edges = theta + T_REF * np.arange(n_cyc)
    sched = bank_schedule(words, w_before, t_edges, pc)
    ints = [w >> 4 for w in words]
    fracs = [w & 15 for w in words]
    log(f"model: locked {run.lock_time_s * 1e6:.2f} us after the presets (register defaults "
        f"{st.as_dict()}); sequence integers {min(ints)}-{max(ints)}, fractions {min(fracs)}-{max(fracs)}/16, "
        f"fd high on {sum(s[3] for s in sched)} of {len(sched)} ck200 edges")

    # 5. main
    origin, code0 = (settled, 128) if abs(n_lock - 128) <= abs(n_lock - x) else (at_x, x)
    t_w0 = theta + N_DISCARD * T_REF
    tw = N_WINDOW * T_REF
    tstop = t_w0 + tw + 2e-9
    sched_all = [(0.0, pc, code0, 0)] + sched
    shutil.copy(os.path.join(HERE, "spur.sp"), os.path.join(run_dir, "spur.sp"))
    open(os.path.join(run_dir, "spur_env.inc"), "w").write(env_include(env))
    open(os.path.join(run_dir, "spur_codes.inc"), "w").write(code_sources(env, sched_all, fine_lines, tstop, ib))
    ics, alters = ic_text(env, origin, (pc, code0), fine_lines, ib)
    open(os.path.join(run_dir, "spur_state.inc"), "w").write(ics)
    open(os.path.join(run_dir, "spur_ctl.inc"), "w").write(f""".control
set num_threads=1
set filetype=binary
save v(xt.tp) v(xt.tn) v(ref_clk) v(xt.div_p) v(bb) v(ck200) v(fd) v(fb0)
{alters}
tran {step:.6e} {tstop:.6e} 0 {step:.6e} uic
write spur_main.raw
.endc
""")
    deck = os.path.join(run_dir, "spur.sp")
    t0 = time.time()
    spicelib.run_ngspice(BENCH, deck, os.path.join(run_dir, "spur.log"))
    log(f"run main: {tstop * 1e9:.0f} ns in {time.time() - t0:.0f} s")
    d = spicelib.read_raw(BENCH, os.path.join(run_dir, "spur_main.raw"))
    for v in ("time", "v(xt.tp)", "v(xt.tn)", "v(ref_clk)", "v(xt.div_p)", "v(bb)"):
        if v not in d:
            die(f"main: vector {v} missing")
    if d["time"][-1] < tstop - step / 2:
        die(f"main: the transient ended at {d['time'][-1]:.4e} s, not {tstop:.4e} s")
    # the detector ran: reference edges and divider edges in the window, bb decided
    tt = d["time"]
    m = (tt >= t_w0) & (tt < t_w0 + tw)
    n_rck = len(spicelib.edges(tt[m], d["v(ref_clk)"][m], env["vdd"] / 2, True))
    dp = spicelib.edges(tt[m], d["v(xt.div_p)"][m], env["vdd"] / 2, True)
    rk = spicelib.edges(tt[m], d["v(ref_clk)"][m], env["vdd"] / 2, True)
    if n_rck != N_WINDOW or len(dp) != N_WINDOW:
        die(f"main: {n_rck} reference and {len(dp)} divider rising edges in the window of {N_WINDOW} cycles")
    lag = ((dp[0] - rk[0] + T_REF / 2) % T_REF) - T_REF / 2
    r = measure_spur(d, t_w0, tw, sched, k_fine, step, run_dir)
    # the worst fraction's capacitance part: fd 0101 on the same ck200 edges, the integer held
    t_ck = np.array([sc[0] for sc in sched])
    worst_sched = [(tk, pc, n_lock, k % 2) for k, tk in enumerate(t_ck)]
    tg = t_w0 + np.arange(GRID * N_WINDOW) * (tw / (GRID * N_WINDOW))
    c_sdw = cap_part(worst_sched, tg, t_w0, tw, k_fine)
    rest = r["c_fm"] - r["c_sd"]
    bound = abs(c_sdw) + abs(rest)
    print(f"ref_spur_dbc = {max(dbc(r['c_fm']), dbc(bound)):.2f}")
    print(f"spur_window_dbc = {dbc(r['c_fm']):.2f}")
    print(f"spur_bound_dbc = {dbc(bound):.2f}")
    print(f"spur_sd_dbc = {dbc(r['c_sd']):.2f}")
    print(f"spur_sd_worst_dbc = {dbc(c_sdw):.2f}")
    print(f"spur_code_dbc = {dbc(rest):.2f}")
    print(f"k_fine_khz = {k_fine / 1e3:.3f}")
    print(f"k_fine_early_khz = {k_early / 1e3:.3f}")
    print(f"band = {pc}")
    print(f"fine_code = {n_lock}")
    print(f"frac_16 = {FRAC}")
    print(f"n_ref_cycles = {N_WINDOW}")
    print(f"f_dco_ghz = {r['f_mean'] / 1e9:.6f}")
    print(f"settle_drift_khz = {r['drift'] / 1e3:.2f}")
    print(f"f_128_ghz = {f128 / 1e9:.6f}")
    print(f"divider_lag_ps = {lag * 1e12:.1f}")
    print(f"ib_code = {ib}")
    print(f"step_ps = {step * 1e12:.4g}")
    log(f"done in {time.time() - t_all:.0f} s (corner {env['corner']})")


if __name__ == "__main__":
    main()
