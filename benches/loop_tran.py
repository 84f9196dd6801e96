#!/usr/bin/env python3
"""loop_tran: the corner's whole transistor loop, with the logic in co-simulation.

What it runs, in order, all in $SIGNOFF_DIR and all at the corner of $SIGNOFF_HEADER, every run at one
fixed step (STEP):
 1. builds the logic (rtl/ behind benches/cosim/baoret_cosim.sv) with Verilator through `ngspice vlnggen`;
 2. picks the band: the transistor DCO with its bias, buffers, receiver and loads (dividers and detector
    behavioural), codes held by sources, the coarse code stepped through a few bands at fine 128 in 10 ns
    windows; the band nearest 3.2 GHz is the preset coarse code;
 3. settles the DCO there (the first loop's review, C): one run from power-up at fine 128 (where the band
    search leaves the loop) for T_SETTLE, long enough for the fine bank's slow memory (review B: ~70 ns
    through the bank's bias resistors, then ~0.2 us through vbf); the run ends on the full state of the
    circuit (every node's voltage and every inductor's current at one instant of the oscillation);
 4. reads the fine gain after settling: from that state, the fine code stepped by GAIN_STEP codes and held
    T_GAIN; k_dco_khz is the settled frequency change a code (k_dco_early_khz, read 3-9.5 ns after the
    step as the first loop's bench did, is printed beside it); the fine preset puts the settled DCO on
    3.2 GHz;
 5. from the state of 3, the DCO held at the presets for T_PRESET: f_preset_ghz is its settled frequency,
    and the run ends on the state the loop starts from;
 6. the loop: the whole deck (pll_top: every block in transistors, the spine replaced by its input load,
    the logic in d_cosim) restarted from that state (uic, each node's voltage as .ic, each inductor's
    current as its ic); the dividers and the detector, stand-ins in 3-5, start from rest and div8 is reset
    and released at T_DIVREL. The code lines stay at the presets until the loop starts. One short run
    (align0) gives the phase error at the K0-th reference edge with the reference unshifted; the main run
    shifts the reference so that the divider edge there is PHASE_ERR0 early. The receiver starts the main
    run in the settled state that belongs to the shifted reference (its periodic state from the end of 5,
    taken one shift earlier), so its coupling network does not move the reference edge after the error is
    set (review F); rx_drift_fs_per_cycle measures that. The main run stops three lock windows after the
    lock flag rises, or at STOP_CYCLES.

It prints `locked` (1 when the lock flag rises and then stays up with lol 0 for three lock windows, the
phase error over them within LOCK_WINDOW_PS: the first loop's review, A), `lock_time_us` (from the edge
where the loop starts to the lock flag), `power_mw` (vdda + vddd over the last lock window, in lock;
spine excluded; nan when the flag is not up), and, for the record, `phase_error0_ns`,
`final_phase_error_ps` (the largest |error| over the three windows after the flag, or over the run's last
three windows when it did not rise), `preset_coarse`, `preset_fine`, `f_preset_ghz`, `k_dco_khz`,
`k_dco_early_khz`, `settle_drift_khz` (the settled frequency's change over the last SETTLE_CHECK of 3, at
fine 128), `preset_drift_khz` (the same over the end of 5, at the presets), `rx_drift_fs_per_cycle`
(the reference edge's drift a cycle against the source over the RX_EDGES edges from the one where the
error is set), `lock_window_decisions`, `power_end_mw` (the supplies over the run's last lock window,
locked or not) and `p_<block>_mw` (each block over that window). It writes cycles.csv in the run folder:
one row a reference cycle from the edge where the loop starts (cycle 0), `cycle,bb,gear,coarse,fine,lock,
lol,phase_ps` (bb the detector's output half a cycle after the edge, the logic's outputs just before the
next edge, fine its integer fine word, phase_ps the divider edge minus the reference edge), so that the
model can be run from this bench's own measurements; and trace.csv (the same edges by time, for
tools/plots.py). Last, `lock_time_model_us`, the model's lock time (model/lock.py) for the same start from
this bench's own measurements (see model_lock_time), and `lock_time_error_pct`, |model - this run| over
this run's lock time (nan when this run did not lock).

Options (for debugging and for the step comparison, never used by the sign-off): --behavioural
cell,cell,... replaces those cells by benches/behavioural/<cell>.spice in the loop runs; --stop-us N ends
the main run at N us; --step-ps P runs every simulation at P ps in place of STEP.
"""
import argparse
import glob
import os
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicelib import ROOT, die, edges, read_raw, run_ngspice, signoff_env, subckts  # noqa: E402

BENCH = "loop_tran"
STEP = 10e-12              # trap, 32 steps a 3.2 GHz cycle; every run of the bench at this one step, so
                           # that trap's period error (about 0.9 % at this step, 0.3 % more than at
                           # 6.25 ps) is common to the presets and the loop. Against 6.25 ps (50 steps,
                           # the kit notes' step for frequency; two runs of this bench at tt in run
                           # folders, one at each step, both ended at 300 cycles before their third
                           # held window was over) it moved the lock time by one lock window (2.39 to
                           # 2.07 us, the preset one band lower: 27/175 to 26/111) and the largest
                           # phase error after the flag by 0.4 ps (6.67 to 6.26 ps), and cut the bench
                           # from about 40 to 21 minutes on the loaded machine
F_REF = 100e6
T_REF = 1.0 / F_REF
# Settling (review C; each a whole number of reference periods, so that the reference's phase carries
# from one run to the next):
T_SETTLE = 800e-9          # from power-up at the band and fine 128: four of vbf's ~0.2 us after the bank's
                           # ~70 ns; settle_drift_khz shows what is left
SETTLE_CHECK = 90e-9       # the drift is read between two 20 ns windows this far apart at the run's end
GAIN_STEP = 32             # the fine step that the gain is read from (two thermometer groups)
T_GAIN = 400e-9            # the step held this long (two of vbf's time constants) before it is read
T_PRESET = 300e-9          # the DCO at its presets before the loop starts: the few codes from 128 settle
F_WIN = 20e-9              # the frequency windows at each run's end
# The loop runs, their time from the restart (t = 0):
T_DIVREL = 5e-9            # div8 reset from the restart, released here: ck200 runs from here
T_RSTN = 10e-9             # logic out of reset: presets loaded; it holds (alternating decisions, the
                           # codes at the presets) until the K0-th reference edge
K0 = 6                     # the phase error is set at the K0-th reference edge after T_RSTN; the loop
                           # acts on the detector and drives the code lines from there
STOP_CYCLES = 300          # the main run ends three lock windows after the flag rises, or this many
                           # reference cycles after the loop starts if it has not risen by then: the
                           # gears' earliest flag is 96 + 50 + 2 x 32 = 210 decisions; 300 leaves it
                           # nearly three windows more
HELD_WINDOWS = 3           # the flag held with lol 0 and the phase inside LOCK_WINDOW_PS this many windows
PHASE_ERR0 = 1e-9          # the divider edge 1 ns before the reference edge there
RX_EDGES = 16              # reference edges over which the receiver's drift is read, from K0
LOCK_WINDOW = 32           # decisions (shortened from 128; the cosim wrapper's default)
LOCK_WINDOW_PS = 15.0      # |phase error| over the held windows must stay inside this (the first
                           # loop's review, finding A: 50 ps let a slow swing pass as lock)
FINE_MIN_PRESET, FINE_MAX_PRESET = 16, 239   # a preset stays away from the rails
IB_CODE = 4                # DCO current code while the register block is not built
SPINE_CIN = 20e-15         # the spine's input load on ck800 in place of the spine: an estimate of its tap
                           # driver's gates and the wire to them, rounded up
# The gears for this run (the cosim wrapper's parameters; Kp = 2^KP / 4 LSB, Ki = 2^KI / 256 LSB):
# gear 0, Kp 32 and Ki 1/32 for 96 decisions (the first K0 = 6 are the hold while the phase error is
# set), pulls the 1 ns error in at about 14 ps a decision in about 75 decisions and leaves its own
# limit cycle, about (D + 1/2) * 32 LSB = 35 ps, with 20 decisions to spare; its Ki winds I by at most
# 2.5 codes on the way. Gear 1, Kp 8 and Ki 1/4 for 50, takes that 35 ps out at 3.4 ps a decision and
# the preset's frequency error (a few codes) out of I within about 20 decisions. Gear 2, Kp 1 and
# Ki 1/32, is the last gear. Gears 1 and 2 keep Kp/Ki = 32: with a sign detector whose gain follows
# its own limit cycle (K_bb about 1/(Kp * K_T)) the crossover stays put and the zero moves with
# Ki/Kp, so the damping is kept across the shift (the first loop's review, finding A: Kp 1/4, Ki 1/32
# in gear 2 swung for microseconds, and Kp 2 in gear 1 could not hold the preset's 3-code error). Ki2
# = 1/32 is the least that tracks the 12 MHz drift of design review R10 in the logic bench. Chosen
# with a per-cycle sketch of the loop (tools/gear_sketch.py: sign detector, latency 2 to 4 cycles,
# preset up to 7 codes either side, detector noise 0.3 to 2 ps): lock within 273 decisions of load in
# 9 cases of 10 (median 241), where the earlier gears 0 and 1 (Kp 32 and 2, Ki 1/64 and 1/16, 80 and
# 60 decisions) with this gear 2 had medians of 427 to 729 and more than a tenth of the cases unlocked
# after 500. The model of the architecture designs them next. The lock window is shortened from 128
# decisions to 32. In lock the decisions are noise-like, so |sum e| over a window grows as its square root:
# the thresholds scale from 24 and 48 (2.1 and 4.2 sigma of 128 random decisions) to 12 and 24 (the
# same sigmas of 32).
GEARS = {"KP0": 7, "KI0": 3, "GEAR0_CYCLES": 96, "KP1": 5, "KI1": 6, "GEAR1_CYCLES": 50,
         "KP2": 2, "KI2": 3, "LOCK_WINDOW": 32, "LOCK_THR": 12, "LOL_THR": 24}
# the blocks' supply sense sources in pll_top, and the budget names they are printed under
BLOCKS = {"core": "dco_core", "buf": "dco_buf", "d2a": "div2a", "d2b": "div2b", "d8": "div8", "rx": "ref_rx",
          "pd": "bbpd", "bias": "bias", "cml": "cml_buf"}

# d_cosim vectors, bit 0 first, as benches/cosim/baoret_cosim.sv documents them
DIN = (["ref_clk", "ck200", "rst_n", "bb"] + [f"pc{k}" for k in range(6)] + [f"pf{k}" for k in range(8)])
DOUT = ([f"c{k}" for k in range(6)] + [f"ft{k}" for k in range(15)] + [f"fb{k}" for k in range(4)]
        + ["fd", "lock", "lol", "cal_fail", "gear0", "gear1"] + [f"fi{k}" for k in range(8)])
CODE_LINES = ([f"c{k}" for k in range(6)] + [f"ft{k}" for k in range(15)] + [f"fb{k}" for k in range(4)]
              + ["fd"])


def build_logic(rundir):
    """Verilator through ngspice's vlnggen: a shared library that d_cosim loads."""
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            die(BENCH, f"{tool} is not on PATH")
    d = os.path.join(rundir, "cosim")
    os.makedirs(d, exist_ok=True)
    # vlnggen names the library after the first file ending in .v: give it the wrapper under that name
    top = os.path.join(d, "baoret_cosim.v")
    shutil.copy(os.path.join(ROOT, "benches", "cosim", "baoret_cosim.sv"), top)
    # every module under rtl/ (the wrapper takes the ones it instantiates)
    srcs = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not srcs:
        die(BENCH, "no logic under rtl/")
    log = os.path.join(d, "vlnggen.log")
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "vlnggen", "--", "-sv", "-Wno-fatal", "--top-module", "baoret_cosim"]
                            + [f"-G{k}={val}" for k, val in GEARS.items()] + [top] + srcs, cwd=d, stdout=fh, stderr=subprocess.STDOUT).returncode
    so = os.path.join(d, "baoret_cosim.so")
    if rc != 0 or not os.path.isfile(so):
        die(BENCH, f"vlnggen did not build {so} (see {log})")
    return so


def cells_text(env, behavioural):
    """The cells as the sign-off gives them, with any cells swapped for their behavioural stand-ins."""
    text = open(env["netlist"]).read()
    if not behavioural:
        return text
    blocks = subckts(text)
    out = [b for n, b in blocks.items() if n not in behavioural]
    for cell in behavioural:
        path = os.path.join(ROOT, "benches", "behavioural", cell + ".spice")
        if not os.path.isfile(path):
            die(BENCH, f"no behavioural stand-in {path}")
        out.append(open(path).read())
    return "\n".join(out)


def code_sources(v, codes, starts):
    """PWL sources for the code lines: codes is a list of (coarse, fine) held from each start time."""
    levels = {}
    for c, f in codes:
        bits = {f"c{b}": (c >> b) & 1 for b in range(6)}
        bits.update({f"ft{k}": int(k < f >> 4) for k in range(15)})
        bits.update({f"fb{k}": (f >> k) & 1 for k in range(4)})
        bits["fd"] = 0
        for n, b in bits.items():
            levels.setdefault(n, []).append(v if b else 0)
    out = []
    for n in CODE_LINES:
        lvl = levels[n]
        pts = [f"0 {lvl[0]}"] + [f"{starts[i] - 20e-12:.5e} {lvl[i - 1]} {starts[i]:.5e} {lvl[i]}"
                                 for i in range(1, len(codes))]
        out.append(f"V{n} {n} 0 pwl({' '.join(pts)})")
    return out
def deck_head(env, cells_path, title, step, restart):
    """The deck's common part. restart: the run starts from a stored state (no kick)."""
    v = env["vdd"]
    kick = "" if restart else "* a 50 ps kick starts the tank at once\nIkick 0 xt.tp pulse(0 0.5m 0 10p 10p 50p 1)\n"
    return f"""* {title}
.include {env['header']}
.include {cells_path}
.include {os.path.join(ROOT, 'cells', 'pll_top.spice')}
.option method=trap
* every run at the one step {step * 1e12:g} ps
Vdda vdda 0 {v}
Vddd vddd 0 {v}
Ven en 0 {v}
Vib0 ib0 0 {v if IB_CODE & 1 else 0}
Vib1 ib1 0 {v if IB_CODE & 2 else 0}
Vib2 ib2 0 {v if IB_CODE & 4 else 0}
Vdivrst div_rst 0 pwl(0 {v} {T_DIVREL} {v} {T_DIVREL + 20e-12} 0)
* the 3.2 GHz load (200 fF a side) and the spine's input load on the 800 MHz node
Cop out_p 0 200f
Con out_n 0 200f
Cspine ck800 0 {SPINE_CIN}
{kick}Xt vdda vddd 0 ref_in out_p out_n ck800 en div_rst bb ref_clk ck200 s0 s1 s2 s3
+ {' '.join(CODE_LINES)} ib0 ib1 ib2 pll_top
"""


def ref_source(phase_shift):
    """The reference: 100 MHz sine, 0.8 V peak-to-peak, from 50 Ohm, with 2 pF at the pin, later by
    phase_shift. Every run lasts a whole number of reference periods, so a run restarted from another's
    end finds the reference where that run left it."""
    return (f"Bref ref_src 0 V = 0.4 * sin(2 * pi * {F_REF} * (time - {phase_shift:.6e}))\n"
            "Rs ref_src ref_in 50\nCpin ref_in 0 2p\n")


# The loop runs restart from a state stored at the end of a run whose dividers and detector are
# behavioural stand-ins (they do not load the tank, and cost a third of the time): their nodes, and the
# nets they drive, are left out of the state; in the loop runs they start from rest and div8 is reset.
PRESET_STANDINS = ["div2_tspc", "div8", "bbpd"]
STANDIN_NETS = {"ck1g6", "ck1g6b", "ck800", "ck800b", "div_p", "div_n", "s0", "s1", "s2", "s3", "ck200", "bb"}
# nets held by sources in every deck: not part of the state
DRIVEN = {"vdda", "vddd", "en", "ib0", "ib1", "ib2", "div_rst", "ref_src"} | {n for n in CODE_LINES}
# the receiver's part of the state: taken one phase shift earlier in its settled cycle (see main)
RX_NETS = ("ref_in", "ref_clk", "xt.xrx.", "xt.vd_rx")


def top_instances():
    """pll_top's instances: {instance name: cell}."""
    joined = []
    for ln in open(os.path.join(ROOT, "cells", "pll_top.spice")):
        ln = ln.rstrip()
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        elif ln and not ln.startswith("*"):
            joined.append(ln)
    return {ln.split()[0].lower(): ln.split()[-1] for ln in joined if ln[0] in "xX"}


def state_of(d, standin_insts, k=-1):
    """The circuit's state at sample k of a run saved with `save all`: node voltages (no device-internal
    nodes, none of the stand-ins' nodes or the nets they drive, none held by sources) and inductor
    currents."""
    nodes, inductors = {}, {}
    for name, a in d.items():
        if name.startswith("i(l."):
            inductors[name[2:-1]] = float(a[k])
        elif name.startswith("v(") and "#" not in name and not name.startswith("v(m."):
            n = name[2:-1]
            parts = n.split(".")
            if n in DRIVEN or n in STANDIN_NETS:
                continue
            if parts[0] == "xt" and len(parts) == 2 and parts[1] in STANDIN_NETS:
                continue
            if parts[0] == "xt" and len(parts) > 2 and parts[1] in standin_insts:
                continue
            nodes[n] = float(a[k])
    if not inductors or "xt.tp" not in nodes:
        die(BENCH, "the stored state has no tank or no inductor current")
    return nodes, inductors


def code_levels(v, code):
    """The code lines' levels for (coarse, fine), fd at 0."""
    c, f = code
    bits = {f"c{b}": (c >> b) & 1 for b in range(6)}
    bits.update({f"ft{k}": int(k < f >> 4) for k in range(15)})
    bits.update({f"fb{k}": (f >> k) & 1 for k in range(4)})
    bits["fd"] = 0
    return {n: (v if b else 0.0) for n, b in bits.items()}


def driven_levels(v, code, phase_shift):
    """The source-held nets at a restart's first instant: with uic every net without an .ic starts at
    0 V, and the devices' charges are taken from those levels, so a supply or a code line left out would
    step from 0 at the first time point and kick every device on it."""
    lv = {"vdda": v, "vddd": v, "en": v, "div_rst": v,
          "ref_src": 0.4 * np.sin(-2 * np.pi * F_REF * phase_shift)}
    lv.update({f"ib{b}": (v if IB_CODE >> b & 1 else 0.0) for b in range(3)})
    lv.update(code_levels(v, code))
    return lv


def ic_lines(nodes, inductors):
    """.ic lines for the nodes, and the control lines that give each inductor its current (with uic)."""
    ics = [f".ic v({n}) = {val:.9g}" for n, val in sorted(nodes.items())]
    alters = [f"alter @{n}[ic] = {val:.9g}" for n, val in sorted(inductors.items())]
    return ics, alters


def freq(t, vd, t0, t1, what):
    """The tank's frequency from its rising zero crossings in [t0, t1]."""
    zc = edges(t, vd, 0.0, rising=True)
    z = zc[(zc > t0) & (zc < t1)]
    if len(z) < 5:
        die(BENCH, f"no oscillation in {what} between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    return (len(z) - 1) / (z[-1] - z[0])


def measure_preset(env, fast_cells_path, standin_insts, rundir, step):
    """The band, the settled fine gain, the fine preset and the state the loop starts from (see the
    module's docstring, steps 2 to 5)."""
    v = env["vdd"]

    def run(name, codes, starts, tstop, state=None, keep=None, t_from=0.0):
        """codes held from each start; a restart (state: (nodes, inductors, code)) begins at the stored
        state's code, and its first code follows 40 ps later as a step of the lines. keep: None (the
        tank only), "all" or a list of vectors, saved from t_from on."""
        restart = state is not None
        if restart:
            codes, starts = [state[2]] + list(codes), [0.0, 40e-12] + list(starts[1:])
        lines = [deck_head(env, fast_cells_path, f"loop_tran {name}", step, restart), ref_source(0.0)]
        lines += code_sources(v, codes, starts)
        alters = []
        if restart:
            nodes = dict(state[0])
            nodes.update(driven_levels(v, state[2], 0.0))
            ics, alters = ic_lines(nodes, state[1])
            lines += ics
        raw = os.path.join(rundir, f"{name}.raw")
        uic = " uic" if restart else ""
        if keep is not None:
            vecs = "all" if keep == "all" else " ".join(keep)
            ctl = (f"save {vecs}\n" + "\n".join(alters) + f"\ntran {step} {tstop} {t_from:.6e} {step}{uic}\n"
                   f"write {raw}" + ("" if keep == "all" else f" {vecs}"))
        else:
            ctl = (f"save v(xt.tp) v(xt.tn)\n" + "\n".join(alters) +
                   f"\ntran {step} {tstop} 0 {step}{uic}\nwrite {raw} v(xt.tp) v(xt.tn)")
        lines.append(f".control\nset num_threads=1\nset filetype=binary\n{ctl}\n.endc\n.end\n")
        deck = os.path.join(rundir, f"{name}.sp")
        open(deck, "w").write("\n".join(lines))
        run_ngspice(BENCH, deck, deck.replace(".sp", ".log"))
        d = read_raw(BENCH, raw)
        if keep is not None:
            os.remove(raw)        # tens of MB; the state and the windows are taken from it here
        return d

    def sweep(codes, name):
        """codes: (coarse, fine) pairs; the first held 40 ns, each next one 10 ns; the frequency of each
        in its last 10 ns (the first) or 3 to 9.5 ns after its step."""
        t0, w = 40e-9, 10e-9
        starts = [0.0] + [t0 + i * w for i in range(len(codes) - 1)]
        ends = [t0] + [t0 + (i + 1) * w for i in range(len(codes) - 1)]
        d = run(name, codes, starts, ends[-1])
        t, vd = d["time"], d["v(xt.tp)"] - d["v(xt.tn)"]
        return np.array([freq(t, vd, t0 - w if i == 0 else starts[i] + 3e-9, ends[i] - 0.5e-9,
                              f"{name} at coarse {c[0]} fine {c[1]}") for i, c in enumerate(codes)])

    first = [0, 16, 32, 48, 63]
    f1 = sweep([(c, 128) for c in first], "preset_a")
    print(f"loop_tran: preset sweep a: {dict(zip(first, np.round(f1 / 1e9, 4)))}", file=sys.stderr)
    order = np.argsort(f1)
    c_est = int(round(np.interp(3.2e9, f1[order], np.array(first)[order])))
    second = sorted({min(63, max(0, c_est + d)) for d in (-2, -1, 0, 1, 2)})
    f2 = sweep([(c, 128) for c in second], "preset_b")
    print(f"loop_tran: preset sweep b: {dict(zip(second, np.round(f2 / 1e9, 4)))}", file=sys.stderr)
    pc = second[int(np.argmin(abs(f2 - 3.2e9)))]

    def end_freqs(d, tstop, what):
        t, vd = d["time"], d["v(xt.tp)"] - d["v(xt.tn)"]
        f_end = freq(t, vd, tstop - F_WIN, tstop, what)
        f_before = freq(t, vd, tstop - SETTLE_CHECK - F_WIN, tstop - SETTLE_CHECK, what)
        return f_end, f_end - f_before

    # 3: settle from power-up at (pc, 128) and keep the state
    t_check = SETTLE_CHECK + F_WIN + 1e-9
    d = run("settle", [(pc, 128)], [0.0], T_SETTLE, keep="all", t_from=T_SETTLE - t_check)
    f128, drift128 = end_freqs(d, T_SETTLE, "settle")
    settled = state_of(d, standin_insts) + ((pc, 128),)
    print(f"loop_tran: settled at band {pc} fine 128: {f128 / 1e9:.5f} GHz, {drift128 / 1e3:+.1f} kHz over the "
          f"last {SETTLE_CHECK * 1e9:.0f} ns; {len(settled[0])} nodes, {len(settled[1])} inductors", file=sys.stderr)
    # 4: the fine gain after settling, from a step toward 3.2 GHz (a higher code lowers the frequency)
    x = 128 + GAIN_STEP if f128 > 3.2e9 else 128 - GAIN_STEP
    # the state's own vectors from here on (the tank among them)
    keep = [f"v({n})" for n in settled[0]] + [f"{n}#branch" for n in settled[1]]
    d = run("gain", [(pc, x)], [0.0], T_GAIN, state=settled, keep=keep)
    at_x = state_of(d, standin_insts) + ((pc, x),)
    t, vd = d["time"], d["v(xt.tp)"] - d["v(xt.tn)"]
    f_x = freq(t, vd, T_GAIN - F_WIN, T_GAIN, "gain")
    f_x_early = freq(t, vd, 3e-9, 9.5e-9, "gain")
    kdco = (f128 - f_x) / (x - 128)
    kdco_early = (f128 - f_x_early) / (x - 128)
    # the step's slow part (review B) for the model: the share that comes after the early read, and the
    # time by which 63 % of it has come (10 ns windows)
    slow_frac = 1.0 - kdco_early / kdco
    mids = np.arange(10e-9, T_GAIN - 5e-9, 10e-9)
    f_w = np.array([freq(t, vd, m - 5e-9, m + 5e-9, "gain") for m in mids])
    target = f_x_early + (1 - np.exp(-1)) * (f_x - f_x_early)
    past = np.nonzero((f_w - target) * np.sign(f_x - f_x_early) >= 0)[0]
    slow_tau = float(mids[past[0]]) if len(past) and abs(slow_frac) > 0.02 else float("nan")
    if not kdco > 0:
        die(BENCH, f"the fine bank does not lower the frequency in band {pc}: {f128} at 128, {f_x} at {x}")
    pf = min(FINE_MAX_PRESET, max(FINE_MIN_PRESET, int(round(128 + (f128 - 3.2e9) / kdco))))
    print(f"loop_tran: fine {x} after {T_GAIN * 1e9:.0f} ns: {f_x / 1e9:.5f} GHz; gain {kdco / 1e3:.1f} kHz a code "
          f"settled, {kdco_early / 1e3:.1f} 3-9.5 ns after the step; fine preset {pf}", file=sys.stderr)
    # 5: the DCO at the presets, from the settled state; the loop starts from this run's end
    # from the settled state nearer the preset (fine 128, or the gain run's end)
    origin = settled if abs(pf - 128) <= abs(pf - x) else at_x
    d = run("preset", [(pc, pf)], [0.0], T_PRESET, state=origin, keep=keep, t_from=T_PRESET - t_check)
    f_pre, drift_pre = end_freqs(d, T_PRESET, "preset")
    start = state_of(d, standin_insts)
    # the receiver's settled cycle over the run's last period, for the shifted reference (see main)
    t = d["time"]
    last = t >= T_PRESET - T_REF - 2 * step
    rx = {"time": t[last] - T_PRESET}
    for n in start[0]:
        if n.startswith(RX_NETS):
            rx[n] = d[f"v({n})"][last]
    print(f"loop_tran: at the presets ({pc}, {pf}) {T_PRESET * 1e9:.0f} ns after fine {origin[2][1]}: "
          f"{f_pre / 1e9:.5f} GHz, "
          f"{drift_pre / 1e3:+.1f} kHz over the last {SETTLE_CHECK * 1e9:.0f} ns", file=sys.stderr)
    return {"pc": pc, "pf": pf, "f_preset": f_pre, "kdco": kdco, "kdco_early": kdco_early,
            "drift128": drift128, "drift_pre": drift_pre, "state": start, "rx": rx, "slow_frac": slow_frac,
            "slow_tau": slow_tau, "band_step": float(-np.polyfit(second, f2, 1)[0])}


def shifted_state(state, rx, shift):
    """The start state for a reference later by shift: the receiver's nodes as they were (shift mod T)
    before the end of its settled cycle, everything else as stored."""
    nodes, inductors = state
    back = shift % T_REF
    out = dict(nodes)
    for n, a in rx.items():
        if n != "time":
            out[n] = float(np.interp(-back, rx["time"], a))
    return out, inductors


def cosim_deck(env, cells_path, so, rundir, name, preset, state, phase_shift, stop, main_run, step):
    v = env["vdd"]
    pc, pf = preset
    half = v / 2
    lines = [deck_head(env, cells_path, f"loop_tran {name}", step, True), ref_source(phase_shift)]
    nodes = dict(state[0])
    nodes.update(driven_levels(v, preset, phase_shift))
    nodes["rst_n"] = 0.0
    nodes.update({f"pc{k}": (v if (pc >> k) & 1 else 0.0) for k in range(6)})
    nodes.update({f"pf{k}": (v if (pf >> k) & 1 else 0.0) for k in range(8)})
    ics, alters = ic_lines(nodes, state[1])
    lines += ics
    lines.append(f"Vrstn rst_n 0 pwl(0 0 {T_RSTN} 0 {T_RSTN + 20e-12} {v})")
    for k in range(6):
        lines.append(f"Vpc{k} pc{k} 0 {v if (pc >> k) & 1 else 0}")
    for k in range(8):
        lines.append(f"Vpf{k} pf{k} 0 {v if (pf >> k) & 1 else 0}")
    # Until the K0-th reference edge the logic sees an alternating decision, not the detector's (its
    # integral nets zero), and the code lines stay at the presets (the DCO as the preset run left it),
    # so that the short alignment run and this run agree up to that edge but for the reference's shift.
    # The alternation is a divide-by-two of ref_clk's falling edges, so it follows the reference's phase.
    t_k0 = T_RSTN + K0 * T_REF + phase_shift
    lines.append("Aalt [ref_clk] [d_rck] bin")
    lines.append("Ainv d_rck d_rckb inv1")
    lines.append("Atog d_altb d_rckb d_zero d_zero d_alt d_altb tff")
    lines.append("Azero d_zero zero")
    lines.append("Aaltout [d_alt] [alt] bout")
    lines.append(".model inv1 d_inverter(rise_delay = 1p fall_delay = 1p)")
    lines.append(".model tff d_dff(clk_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 1p fall_delay = 1p ic = 0)")
    lines.append(".model zero d_pulldown(load = 0)")
    lines.append(f"Bbbl bbl 0 V = time < {t_k0 - T_REF / 2} ? v(alt) : v(bb)")
    # the code lines: the presets' levels, handed to the logic's outputs over 30 ps at t_k0
    levels = {f"c{b}": (pc >> b) & 1 for b in range(6)}
    levels.update({f"ft{k}": int(k < pf >> 4) for k in range(15)})
    levels.update({f"fb{k}": (pf >> k) & 1 for k in range(4)})
    levels["fd"] = 0
    for n in CODE_LINES:
        lvl = v if levels[n] else 0
        lines.append(f"B{n} {n} 0 V = {lvl} + (v(lg_{n}) - {lvl}) * min(1, max(0, (time - {t_k0:.6e}) / 30p))")
    outs = [f"lg_{n}" if n in CODE_LINES else n for n in DOUT]
    din_analog = ["ref_clk", "ck200", "rst_n", "bbl"] + [f"pc{k}" for k in range(6)] + [f"pf{k}" for k in range(8)]
    # d_cosim takes its vectors most significant bit first
    lines.append(f"Ain [{' '.join(reversed(din_analog))}] [{' '.join('d_' + n for n in reversed(DIN))}] bin")
    lines.append(f"Alogic [{' '.join('d_' + n for n in reversed(DIN))}] "
                 f"[{' '.join('q_' + n for n in reversed(DOUT))}] logic")
    lines.append(f"Aout [{' '.join('q_' + n for n in DOUT)}] [{' '.join(outs)}] bout")
    lines.append(f".model bin adc_bridge(in_low = {half} in_high = {half} rise_delay = 1p fall_delay = 1p)")
    lines.append(f".model bout dac_bridge(out_low = 0 out_high = {v} t_rise = 30p t_fall = 30p)")
    lines.append(f'.model logic d_cosim simulation = "{so}" delay = 50p')
    # the logic's outputs go nowhere in pll_top but through the code lines' sources: give them a load
    for n in outs:
        if n not in CODE_LINES:
            lines.append(f"Rld_{n} {n} 0 1meg")
    raw = os.path.join(rundir, f"{name}.raw")
    if main_run:
        vecs = ("v(ref_clk) v(xt.div_p) v(lock) v(lol) v(gear0) v(gear1) v(bb) i(vdda) i(vddd) " +
                " ".join(f"v.xt.vs_{b}#branch" for b in BLOCKS) + " " +
                " ".join(f"v(fi{k})" for k in range(8)) + " " + " ".join(f"v(c{k})" for k in range(6)))
        # stop HELD_WINDOWS lock windows after the lock flag rises, or at `stop` if it has not risen by then
        tail = (HELD_WINDOWS * LOCK_WINDOW + 1) * T_REF
        run = f"""stop when v(lock) > {half}
stop when time > {stop:.6e}
tran {step} {stop + tail:.6e} 0 {step} uic
let tl = time[length(time) - 1]
if tl < {stop - 1e-9:.6e}
  delete all
  let tend = tl + {tail:.6e}
  stop when time > $&tend
  resume
end"""
    else:
        vecs = "v(ref_clk) v(xt.div_p) v(ck200) " + " ".join(f"v(lg_{n})" for n in CODE_LINES)
        run = f"tran {step} {stop} 0 {step} uic"
    lines.append(f""".control
set num_threads=1
set filetype=binary
save {vecs}
{chr(10).join(alters)}
{run}
write {raw} {vecs}
.endc
.end
""")
    deck = os.path.join(rundir, f"{name}.sp")
    open(deck, "w").write("\n".join(lines))
    run_ngspice(BENCH, deck, deck.replace(".sp", ".log"), stops=2 if main_run else 0)
    return read_raw(BENCH, raw)


def phase_errors(d, v):
    """Divider edge minus reference edge at each reference rising edge (negative: divider early)."""
    t = d["time"]
    tr = edges(t, d["v(ref_clk)"], v / 2)
    td = edges(t, d["v(xt.div_p)"], v / 2)
    if len(tr) == 0 or len(td) == 0:
        return tr, np.array([])
    err = np.array([td[np.argmin(abs(td - x))] - x for x in tr])
    return tr, err


def mean_power(t, i, v):
    """Mean of v * i over the samples (trapezoids), in mW."""
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0]) * v * 1e3)


def model_lock_time(p, phase_error0, t_cap):
    """The model's lock time (model/lock.py) for this run's start, from this run's own measurements: the
    band's settled frequency at the presets and fine gain, the other bands band_step apart (the sweep's
    slope; they matter only for a walk), the fine step's slow part and its time from the gain run, the
    measured capture delay, the same gears, hold and phase error. The detector there is a sign with no
    offset or noise (this bench does not measure them). In us; nan when the model does not lock."""
    sys.path.insert(0, ROOT)
    from model.lock import Dco, Detector, simulate
    from model.logic import Settings
    slow = {"slow_frac": p["slow_frac"]} if np.isfinite(p["slow_tau"]) else {}
    if slow:
        slow["slow_tau_s"] = p["slow_tau"]
    dco = Dco.from_preset(p["pc"], p["pf"], p["f_preset"], p["kdco"], band_step_hz=p["band_step"], **slow)
    s = Settings(**{k.lower(): val for k, val in GEARS.items()}, preset_coarse=p["pc"], preset_fine=p["pf"])
    run = simulate(dco, s, Detector(), e0=-phase_error0, n_cycles=K0 + STOP_CYCLES + 200, seed=1,
                   t_capture=min(max(t_cap, 10e-9), 15e-9), start="preset", hold_cycles=K0)
    print(f"loop_tran: model: slow part {p['slow_frac']:+.3f} of a step in {p['slow_tau'] * 1e9:.0f} ns, "
          f"capture {t_cap * 1e9:.2f} ns, band step {p['band_step'] / 1e6:.2f} MHz", file=sys.stderr)
    return run.lock_time_s * 1e6 if run.locked else float("nan")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--behavioural", default="")
    ap.add_argument("--stop-us", type=float, default=None)
    ap.add_argument("--step-ps", type=float, default=None)
    args = ap.parse_args()
    env = signoff_env(BENCH)
    rundir = env["dir"]
    behavioural = [c for c in args.behavioural.split(",") if c]
    step = args.step_ps * 1e-12 if args.step_ps else STEP
    v = env["vdd"]

    cells_path = os.path.join(rundir, "cells.spice")
    text = cells_text(env, behavioural)
    open(cells_path, "w").write(text)
    fast_cells_path = os.path.join(rundir, "cells_preset.spice")
    open(fast_cells_path, "w").write(cells_text(env, sorted(set(behavioural) | set(PRESET_STANDINS))))
    insts = top_instances()
    cell_texts = subckts(text)
    missing = [c for c in insts.values() if c not in cell_texts and c not in behavioural]
    if missing:
        die(BENCH, f"cells missing from the netlist: {missing}")
    # the state leaves out the preset runs' stand-ins' nodes; a cell swapped by --behavioural is the same
    # stand-in in the preset and loop runs, so its nodes (the receiver's coupling node among them) are kept
    standin_insts = {i for i, c in insts.items() if c in set(PRESET_STANDINS)}
    so = build_logic(rundir)

    p = measure_preset(env, fast_cells_path, standin_insts, rundir, step)
    pc, pf = p["pc"], p["pf"]

    # Set the phase error at the K0-th reference edge after reset release. The alignment run (reference
    # unshifted) measures the error there; up to that edge the DCO runs at the presets whatever the
    # shift, and the divider restarts at the same instant, so the shift that turns that error into -1 ns
    # holds in the main run (whose own error there is the figure printed, and must be within 5 ps of 1 ns).
    t_k0_nominal = T_RSTN + K0 * T_REF

    def k0_index(tr, shift, name):
        k = np.nonzero(tr > t_k0_nominal + shift - T_REF / 2)[0]
        if len(k) == 0:
            die(BENCH, f"no reference edge near {(t_k0_nominal + shift) * 1e9:.1f} ns in {name}")
        return int(k[0])

    d = cosim_deck(env, cells_path, so, rundir, "align0", (pc, pf), p["state"], 0.0, t_k0_nominal + 6e-9,
                   False, step)
    tr, err = phase_errors(d, v)
    if len(err) == 0:
        die(BENCH, "no divider edge in align0")
    err_a = err[k0_index(tr, 0.0, "align0")]
    # the logic has loaded the presets before the code lines are handed to it
    t = d["time"]
    i_sw = min(np.searchsorted(t, t_k0_nominal - 1e-9), len(t) - 1)
    lg = {n: int(d[f"v(lg_{n})"][i_sw] > v / 2) for n in CODE_LINES}
    lg_coarse = sum(lg[f"c{b}"] << b for b in range(6))
    lg_units = 16 * sum(lg[f"ft{k}"] for k in range(15)) + sum(lg[f"fb{k}"] << k for k in range(4))
    if lg_coarse != pc or abs(lg_units - pf) > 2 ** GEARS["KP0"] // 4 + 1:
        die(BENCH, f"the logic's code lines before the hand-over are coarse {lg_coarse}, fine {lg_units}, "
                   f"not the presets ({pc}, {pf}) within the hold's dither")
    # the fine word's capture: the first ck200 rising edge 10 ns or more after the divider's edge (the
    # model's t_capture; in lock the divider's edge is the reference's)
    td = edges(t, d["v(xt.div_p)"], v / 2)
    tc = edges(t, d["v(ck200)"], v / 2)
    td = td[td < t[-1] - 16e-9]
    if len(td) == 0:
        die(BENCH, "no divider edge 16 ns before the end of align0")
    t_cap = float(tc[tc >= td[-1] + 10e-9 - 0.5e-9][0] - td[-1])
    # a later reference makes the divider edge earlier against it
    shift = err_a + PHASE_ERR0
    shift = (shift + T_REF / 2) % T_REF - T_REF / 2
    print(f"loop_tran: align0: error {err_a * 1e12:.1f} ps with no shift; shift {shift * 1e12:.1f} ps",
          file=sys.stderr)

    stop = args.stop_us * 1e-6 if args.stop_us else t_k0_nominal + shift + STOP_CYCLES * T_REF
    d = cosim_deck(env, cells_path, so, rundir, "main", (pc, pf), shifted_state(p["state"], p["rx"], shift),
                   shift, stop, True, step)
    t = d["time"]
    tr, err = phase_errors(d, v)
    k0 = k0_index(tr, shift, "main")
    if k0 >= len(err):
        die(BENCH, "no divider edge where the loop starts in main")
    err0 = err[k0]
    t_start = tr[k0]               # the edge where the loop starts
    print(f"loop_tran: main: error {err0 * 1e12:.1f} ps at the edge where the loop starts", file=sys.stderr)
    if abs(err0 + PHASE_ERR0) > 5e-12:
        die(BENCH, f"the phase error where the loop starts is {err0 * 1e12:.1f} ps, not "
                   f"{-PHASE_ERR0 * 1e12:.0f} ps within 5 ps")
    phase_error0 = -err0  # divider early by this much
    # the receiver: its edge against the source's (a straight line at T_REF a cycle) from that edge on
    k = np.arange(k0, min(k0 + RX_EDGES, len(tr)))
    if len(k) < RX_EDGES:
        die(BENCH, "too few reference edges after the loop's start to read the receiver's drift")
    rx_drift = float(np.polyfit(k - k0, tr[k] - (k - k0) * T_REF, 1)[0])
    lock = d["v(lock)"] > v / 2
    lol = d["v(lol)"] > v / 2
    up = np.nonzero(lock)[0]
    print(f"loop_tran: lol at the end {int(lol[-1])}", file=sys.stderr)

    def at(x):
        return min(np.searchsorted(t, x), len(t) - 1)

    fine = sum((d[f"v(fi{b})"] > v / 2).astype(int) << b for b in range(8))
    coarse = sum((d[f"v(c{b})"] > v / 2).astype(int) << b for b in range(6))
    gear = (d["v(gear0)"] > v / 2).astype(int) + 2 * (d["v(gear1)"] > v / 2).astype(int)
    bb = (d["v(bb)"] > v / 2).astype(int)
    # one row a reference edge from the loop's start: what the model is run from
    with open(os.path.join(rundir, "cycles.csv"), "w") as fh:
        fh.write("cycle,bb,gear,coarse,fine,lock,lol,phase_ps\n")
        for j in range(k0, len(err)):
            if tr[j] + 0.9 * T_REF > t[-1]:
                break
            ib, il = at(tr[j] + T_REF / 2), at(tr[j] + 0.9 * T_REF)
            fh.write(f"{j - k0},{bb[ib]},{gear[il]},{coarse[il]},{fine[il]},{int(lock[il])},{int(lol[il])},"
                     f"{err[j] * 1e12:.2f}\n")
    # the same edges by time, for tools/plots.py
    with open(os.path.join(rundir, "trace.csv"), "w") as fh:
        fh.write("t_ns,phase_error_ps,fine_int,coarse,lock\n")
        for x, e in zip(tr, err):
            i = at(x)
            fh.write(f"{x * 1e9:.3f},{e * 1e12:.2f},{fine[i]},{coarse[i]},{int(lock[i])}\n")
    # the supplies and each block over the run's last lock window (currents out of the sources are
    # negative; the sense sources carry the current into each block: positive)
    w = t > t[-1] - LOCK_WINDOW * T_REF
    p_end = mean_power(t[w], -(d["i(vdda)"] + d["i(vddd)"])[w], v)
    block_p = {}
    for b, label in BLOCKS.items():
        key = f"i(v.xt.vs_{b})"
        if key not in d:
            die(BENCH, f"no current {key} in the main run")
        block_p[label] = mean_power(t[w], d[key][w], v)
    held = HELD_WINDOWS * LOCK_WINDOW * T_REF
    e_idx = np.arange(len(err))
    if len(up) == 0:
        locked, lock_time, pw = 0, float("nan"), float("nan")
        span = e_idx[(tr[:len(err)] > t[-1] - held) & (e_idx >= k0)]
    else:
        t_up = t[up[0]]
        lock_time = (t_up - t_start) * 1e6
        span = e_idx[(tr[:len(err)] >= t_up) & (tr[:len(err)] <= t_up + held)]
        after = t >= t_up
        # the flag stays up from its rise for HELD_WINDOWS windows, lol stays 0 over them, and the
        # run lasted that long
        long_enough = t[-1] >= t_up + held - T_REF
        flag_held = bool(np.all(lock[after]))
        lol_free = not bool(np.any(lol[after]))
        final = float(np.max(abs(err[span]))) * 1e12 if len(span) else float("inf")
        locked = int(long_enough and flag_held and lol_free and final <= LOCK_WINDOW_PS)
        # power in lock: the last window is in lock when the flag is up at the end
        pw = p_end if lock[-1] else float("nan")
    final_err = float(np.max(abs(err[span]))) * 1e12 if len(span) else float("nan")
    print(f"locked = {locked}")
    print(f"lock_time_us = {lock_time:.4f}")
    print(f"power_mw = {pw:.3f}")
    print(f"phase_error0_ns = {phase_error0 * 1e9:.4f}")
    print(f"final_phase_error_ps = {final_err:.2f}")
    print(f"preset_coarse = {pc}")
    print(f"preset_fine = {pf}")
    print(f"f_preset_ghz = {p['f_preset'] / 1e9:.5f}")
    print(f"k_dco_khz = {p['kdco'] / 1e3:.2f}")
    print(f"k_dco_early_khz = {p['kdco_early'] / 1e3:.2f}")
    print(f"settle_drift_khz = {p['drift128'] / 1e3:.1f}")
    print(f"preset_drift_khz = {p['drift_pre'] / 1e3:.1f}")
    print(f"rx_drift_fs_per_cycle = {rx_drift * 1e15:.1f}")
    print(f"lock_window_decisions = {LOCK_WINDOW}")
    print(f"power_end_mw = {p_end:.3f}")
    for label, pb in block_p.items():
        print(f"p_{label}_mw = {pb:.3f}")
    t_model = model_lock_time(p, phase_error0, t_cap)
    err_pct = abs(t_model - lock_time) / lock_time * 100 if locked else float("nan")
    print(f"lock_time_model_us = {t_model:.4f}")
    print(f"lock_time_error_pct = {err_pct:.1f}")


if __name__ == "__main__":
    main()
