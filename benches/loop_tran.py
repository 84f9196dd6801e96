#!/usr/bin/env python3
"""loop_tran: the corner's whole transistor loop, with the product's logic in co-simulation.

What it runs, in order, all in $SIGNOFF_DIR and all at the corner of $SIGNOFF_HEADER, every run at one
fixed step (STEP) with the KLU solver:
 1. builds the logic (rtl/baoret_logic.sv and its modules, behind benches/cosim/baoret_cosim.sv with the
    bench's register writer) with Verilator through `ngspice vlnggen`;
 2. picks the band: the transistor DCO with its bias, buffers, receiver and loads (dividers and detector
    behavioural), codes held by sources, the coarse code stepped through a few bands at fine 128 in 10 ns
    windows; the band nearest 3.2 GHz is the preset coarse code;
 3. settles the DCO there (the first loop's review, C): one run from power-up at fine 128 for T_SETTLE,
    long enough for the fine bank's slow memory (review B: ~70 ns through the bank's bias resistors, then
    ~0.2 us through vbf); the run ends on the full state of the circuit (every node's voltage and every
    inductor's current at one instant of the oscillation);
 4. reads the fine gain after settling: from that state, the fine code stepped by GAIN_STEP codes and held
    T_GAIN; k_dco_khz is the settled frequency change a code (k_dco_early_khz, read 3-9.5 ns after the
    step, is printed beside it); the fine preset puts the settled DCO on 3.2 GHz;
 5. the loop: the whole deck (pll_top: every block in transistors, the spine replaced by its input load,
    the product's logic in d_cosim) restarted (uic, each node's voltage as .ic, each inductor's current as
    its ic) from the state of 3 or 4, whichever is nearer the fine preset, with the code lines stepped to
    the presets at 40 ps. The dividers and the detector, stand-ins in 2-4, start from rest. The logic
    starts from rst_n: the bench's register writer (in the wrapper, not the product) programs through the
    register port CTRL with enable 0, MCOARSE and MFINE (the presets), WIN, LTHR, LOLTHR (the lock window,
    below), T0 and T1 (the gear times, below) and CTRL with preset_start, the current code IB_CODE and
    enable; the gears' Kp and Ki (GEAR0-2) are the register defaults, not written. The sequencer runs RESET -> BIAS (64 cycles) -> DCO_START (16)
    -> ALIGN (div8 held by the logic's div_rst for two cycles and released on a reference edge, two more
    for the fine word's crossing) -> GEAR0..2 -> LOCKED (rtl/seq.sv; preset_start skips the band search).
    The logic's fast (the DCO's mirror-gate filter bypass, 1 = closed; design review, Review of the loop at
    every corner, T2) drives pll_top's fast through the same bridge as its other lines, in the loop run
    from rst_n on; the runs of 2-4 hold it at 0 (the bypass open, as the product runs from band search
    on), and the bench checks that the logic has it at 0 when the loop starts.
    Stand-ins, all for the start-up that the stored oscillating state has already made: pll_top's bias_en
    and dco_en are held on by the deck whatever the logic's bias_en and dco_en are; the deck holds the
    code lines at the presets and the current code at IB_CODE until the loop starts, then hands them to
    the logic (the bench checks that the logic's lines are those levels, and bias_en and dco_en 1, by
    then); the logic's first N_FAST edges come from a 1 GHz clock of the bench's (the writes, BIAS and
    most of DCO_START in 88 ns in place of 0.9 us: nothing in the deck follows the logic then but the
    filter's bypass, div8 being held from rst_n), then the
    receiver's ref_clk from T_SW (the bench checks that DCO_START ends on the reference). The loop starts
    at the load edge (ALIGN's last: hold falls on it); the phase error there is the one the product's
    ALIGN leaves (the divider restarted on a reference edge), not one set by the bench. The DCO has sat at
    the presets about 0.2 us by then (the preset run of before, folded in); f_preset_ghz is its frequency
    over the 20 ns before the load edge. The run stops three lock windows after the lock flag rises, or
    STOP_CYCLES after T_SW.

The lock window and the gear times are register settings of the bench, not the product's defaults, to
keep the run short (stand-ins for the pending list; the model is fed the same settings): WIN =
LOCK_WINDOW = 16 decisions in place of 128, with LTHR and LOLTHR scaled by the square root of the window
(24 -> 8, 96 -> 34), and T0 = GEAR0_CYCLES = 240, T1 = GEAR1_CYCLES = 64 in place of 255 and 160 (the
gears' Kp and Ki stay the defaults; see GEAR0_CYCLES for how the model chose them). The flag cannot rise
before 240 + 64 + 2 x 16 = 336 decisions after the load edge. `power_mw` is still read over the last
POWER_WINDOW = 32 reference cycles, all of them inside the three held windows.

It prints `locked` (1 when the lock flag rises and then stays up with lol 0 for three lock windows, the
phase error over them within LOCK_WINDOW_PS: the first loop's review, A), `lock_time_us` (from the load
edge to the lock flag), `power_mw` (vdda + vddd over the run's last POWER_WINDOW reference cycles, in
lock; spine excluded; nan when the flag is not up), and, for the record, `phase_error0_ns` (the divider's edge before the
reference's at the load edge: negative when the divider is late), `final_phase_error_ps` (the largest
|error| over the three windows after the flag, or over the run's last three windows when it did not
rise), `preset_coarse`, `preset_fine`, `f_preset_ghz`, `k_dco_khz`, `k_dco_early_khz`,
`settle_drift_khz` (the settled frequency's change over the last SETTLE_CHECK of 3, at fine 128),
`preset_drift_khz` (the same over the PRESET_CHECK before the load edge, at the presets),
`rx_drift_fs_per_cycle` (the reference edge's drift a cycle against the source over the RX_EDGES edges
from the load edge), `lock_window_decisions`, `power_end_mw` (the supplies over the run's last
POWER_WINDOW cycles, locked or not) and `p_<block>_mw` (each block over that window). It writes cycles.csv in the run
folder: one row a reference cycle from the load edge (cycle 0), `cycle,bb,gear,coarse,fine,lock,lol,
phase_ps` (bb the detector's output half a cycle after the edge, which is the previous edge's decision
(see detector_offset), the logic's outputs just before the
next edge, gear from the sequencer's state, fine its integer fine word, phase_ps the divider edge minus
the reference edge), so that the model can be run from this bench's own measurements; and trace.csv (the
edges by time from div8's release in ALIGN, for tools/plots.py). Last, `detector_offset_ps` (the
detector's threshold as this run's decisions show it, the error at which its decision flips) with
`detector_offset_misses` (decisions off that threshold), and the model (model/lock.py, which mirrors the
logic: model/logic.py) for the same start from this bench's own measurements and that threshold, at the
product's gears and this run's window (see model_run): `lock_time_model_us`, `lock_time_error_pct`
(|model - this run| over this run's lock time; nan when this run did not lock), `lock_windows` and
`lock_windows_model` (lock windows from gear 2's first cycle to the flag), and `fine_rms_diff_codes`,
the rms difference of the integer fine codes of the model's trace and cycles.csv over their common
`fine_rms_cycles` cycles.

Options (for debugging and for the step comparison, never used by the sign-off): --behavioural
cell,cell,... replaces those cells by benches/behavioural/<cell>.spice in the runs; --stop-us N ends
the loop run at N us; --step-ps P runs every simulation at P ps in place of STEP.
"""
import argparse
import glob
import importlib.util
import os
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicelib import ROOT, TRUNK, die, edges, read_raw, run_ngspice, signoff_env, subckts, trunk_include  # noqa: E402

BENCH = "loop_tran"
STEP = 15e-12              # trap, 21 steps a 3.2 GHz cycle; every run of the bench at this one step, so
                           # that trap's period error (about (2 pi / 21)^2 / 12 = 0.8 %) is common to the
                           # presets and the loop. Since xtrtol 7 (below) the step, not the error control,
                           # sets the time points: 600 ns of the loop run's deck at tt (own runs, 25 Dec, one
                           # core each) took 61,291 points and 239 s at 10 ps, 49,274 and 207 s at 12.5,
                           # 41,198 and 175 s at 15, 31,401 and 149 s at 20. The bench at 15 ps (own signoff
                           # sim runs, 25 Dec, six at once) locked at 3.681, 4.481 and 3.361 us at tt, ss and
                           # ff (3.681 at tt and ff at 10 ps in the CI run of 45960ef) in 27-33 minutes a
                           # corner; at 20 ps it ran 22-32 minutes but the model was 47.6 % off at tt (the
                           # preset band 26 against 29 at 10 ps, by the trap's warping): not taken
F_REF = 100e6
T_REF = 1.0 / F_REF
# Settling (review C; each a whole number of reference periods, so that the reference's phase carries
# from one run to the next):
T_SETTLE = 800e-9          # from power-up at the band and fine 128: four of vbf's ~0.2 us after the bank's
                           # ~70 ns; settle_drift_khz shows what is left
SETTLE_CHECK = 90e-9       # the drift is read between two 20 ns windows this far apart at the run's end
GAIN_STEP = 32             # the fine step that the gain is read from (two thermometer groups)
T_GAIN = 400e-9            # the step held this long (two of vbf's time constants) before it is read
F_WIN = 20e-9              # the frequency windows at each run's end
PRESET_CHECK = 60e-9       # in the loop run, the drift at the presets is read between two windows this far
                           # apart before the load edge
# The loop run, its times from the restart (t = 0):
T_RSTN = 2.5e-9            # rst_n low from the start (d_cosim's inputs start at 0: a fall at t > 0 is not
                           # seen as an edge) until here: the logic's flops reset on the fast clock's first
                           # two edges
F_FAST = 1e9               # the bench's fast clock for the logic's first N_FAST edges (see main's docstring)
N_FAST = 88                # the writes, BIAS and part of DCO_START on it (DCO_START ends on the 92nd edge)
T_FAST0 = 0.5e-9           # its first rising edge
T_SW = 89e-9               # from here the logic takes the receiver's ref_clk (the fast clock ended at 88 ns;
                           # ref_clk is low here, its edges follow the reference's rising zero crossings)
STOP_CYCLES = 545          # the run ends three lock windows after the flag rises, or this many reference
                           # cycles after T_SW if it has not risen by then: the loop starts about 17 cycles
                           # after T_SW, and the bench's gears' earliest flag is 240 + 64 + 2 x 16 = 336
                           # decisions after that; the model's latest over the runs of GEAR0_CYCLES' margin
                           # grid was 464 at the gears before issue 33, and 17 + 464 + 3 x 16 + 16 = 545
                           # leaves the three held windows and one more (at issue 33's gears that grid's
                           # runs flag by then in 1134 of 1215: see GEAR0_CYCLES)
HELD_WINDOWS = 3           # the flag held with lol 0 and the phase inside LOCK_WINDOW_PS this many windows
RX_EDGES = 16              # reference edges over which the receiver's drift is read, from the loop's start
LOCK_WINDOW = 16           # decisions, written to WIN (the register's default is 128; see below)
POWER_WINDOW = 32          # reference cycles at the run's end over which power_mw and p_<block>_mw are read
GEAR0_CYCLES = 240         # written to T0 (the register's default is 255) and
GEAR1_CYCLES = 64          # T1 (default 160): the gear times of this bench, a stand-in chosen with the model
                           # (model/lock.py from presets, as model_run, at the gears' default Kp and Ki and
                           # this window; runs of a script on the model, not kept): over ALIGN's range
                           # (-1.0 to +2.5 ns, 15 errors), captures of 10, 12.5 and 15 ns, fine gains of
                           # 0.75, 1 and 1.33 times 133.5 kHz (every corner's measured gain is 133-134 kHz,
                           # loop_tran's 133.2 at tt among them), a slow part of 0 or 0.05 of a step in 100
                           # or 250 ns (measured: 0.015 at tt) and presets 1 code either side of 3.2 GHz, all
                           # 1215 runs lock (latest flag at decision 464, median 368); 224/64 locks all too
                           # (latest 544), 208/64 misses 4 and 192/64 16 (gear 0 ends before ALIGN's late
                           # errors are pulled in). With a slow part of 0.1 and presets 2 codes off, 240/64
                           # misses 1 of 1215 and 224/64 6 (the product's 255/160 at WIN 32: none, latest
                           # 639). That grid was run at the gears before issue 33. At issue 33's (GEAR1 Kp 8,
                           # Ki 1/4; GEAR2 Kp 3/8, Ki 1/32 LSB), the same grid of 1215 runs (26 Dec, an own
                           # script, not kept) locks 1187 at 240/64 within 1000 decisions, 1134 of them
                           # within STOP_CYCLES, and all 1215 at the product's 255/160 (latest flag 639).
                           # The bench's own starts lock at 240/64 at tt, ss and ff (failures 121); at
                           # 255/160 its runs took 76-91 minutes a corner (pending loop_tran-standins)
LOCK_WINDOW_PS = 15.0      # |phase error| over the held windows must stay inside this (the first
                           # loop's review, finding A: 50 ps let a slow swing pass as lock)
FINE_MIN_PRESET, FINE_MAX_PRESET = 16, 239   # a preset stays away from the rails
IB_CODE = 4                # the DCO current code, written to CTRL (the code every transistor loop has run)
SPINE_CIN = 20e-15         # the spine's input load on ck800 in place of the spine: an estimate of its tap
                           # driver's gates and the wire to them, rounded up
# The gears' Kp and Ki are the product's: the register defaults of rtl/regs.sv (GEAR0-2), which the
# wrapper does not write. The gear times are shortened to GEAR0_CYCLES and GEAR1_CYCLES by the registers
# T0 and T1, and the lock window from the default 128 decisions to LOCK_WINDOW by the register WIN, to
# keep the run short (register settings, not the product's defaults: stand-ins). In lock the decisions
# are noise-like, so |sum e| over a window grows as its square root: LTHR and LOLTHR are written as their
# defaults scaled by sqrt(LOCK_WINDOW / 128) (24 -> 8, 96 -> 34: the same sigmas of random decisions over
# the shorter window).
# the blocks' supply sense sources in pll_top, and the budget names they are printed under: vs_core feeds
# the dco block's vdd, which only the core's DAC and drivers take (the pair's current comes through the
# DAC), so the DCO core's power is still read there and printed as dco_core's
BLOCKS = {"core": "dco_core", "buf": "dco_buf", "d2a": "div2a", "d2b": "div2b", "d8": "div8", "rx": "ref_rx",
          "pd": "bbpd", "bias": "bias", "cml": "cml_buf"}

# d_cosim vectors, bit 0 first, as benches/cosim/baoret_cosim.sv documents them
DIN = (["lclk", "ck200", "rst_n", "bb"] + [f"s{k}" for k in range(4)] + [f"pc{k}" for k in range(6)]
       + [f"pf{k}" for k in range(8)])
DOUT = ([f"c{k}" for k in range(6)] + [f"ft{k}" for k in range(15)] + [f"fb{k}" for k in range(4)]
        + ["fd", "lock", "lol", "cal_fail", "div_rst", "bias_en", "dco_en"] + [f"ib{k}" for k in range(3)]
        + [f"st{k}" for k in range(4)] + [f"fi{k}" for k in range(8)] + ["loop", "fast"])
CODE_LINES = ([f"c{k}" for k in range(6)] + [f"ft{k}" for k in range(15)] + [f"fb{k}" for k in range(4)]
              + ["fd"])
# the logic's lines that the deck holds at the stored state's levels until the loop starts
HANDED = CODE_LINES + [f"ib{k}" for k in range(3)]
# the sequencer's states (rtl/seq.sv), as STATUS0 reads them
S_DCO_START, S_ALIGN, S_GEAR0, S_LOCKED = 2, 4, 5, 8


def product_settings():
    """The product's settings: rtl/regs.sv's register defaults (read as the loop bench reads them), with
    the lock window, thresholds and gear times this bench writes.
    -> (model.logic.Settings, {WIN, LTHR, LOLTHR, T0, T1})"""
    spec = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    regs = loop.read_regs()
    st, _, _ = loop.settings_from_regs(regs)
    scale = np.sqrt(LOCK_WINDOW / st.lock_window)
    writes = {"WIN": LOCK_WINDOW, "LTHR": int(round(st.lock_thr * scale)), "LOLTHR": int(round(st.lol_thr * scale)),
              "T0": GEAR0_CYCLES, "T1": GEAR1_CYCLES}
    st.lock_window, st.lock_thr, st.lol_thr = writes["WIN"], writes["LTHR"], writes["LOLTHR"]
    st.gear0_cycles, st.gear1_cycles = writes["T0"], writes["T1"]
    return st, writes


def build_logic(rundir, writes):
    """Verilator through ngspice's vlnggen: a shared library that d_cosim loads (the writer's values as
    the wrapper's parameters)."""
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            die(BENCH, f"{tool} is not on PATH")
    d = os.path.join(rundir, "cosim")
    os.makedirs(d, exist_ok=True)
    # vlnggen names the library after the first file ending in .v: give it the wrapper under that name
    top = os.path.join(d, "baoret_cosim.v")
    shutil.copy(os.path.join(ROOT, "benches", "cosim", "baoret_cosim.sv"), top)
    # every module under rtl/: the product's logic, under its top baoret_logic
    srcs = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not srcs:
        die(BENCH, "no logic under rtl/")
    log = os.path.join(d, "vlnggen.log")
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "vlnggen", "--", "-sv", "-Wno-fatal", "--top-module", "baoret_cosim"]
                            + [f"-G{k}={val}" for k, val in dict(writes, IB=IB_CODE).items()] + [top] + srcs, cwd=d, stdout=fh, stderr=subprocess.STDOUT).returncode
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


TRUNK_STANDIN = False  # --behavioural dco_trunk: the trunks' stand-in is in the cells, not build/


def deck_head(env, cells_path, title, step, restart, logic=False):
    """The deck's common part. restart: the run starts from a stored state (no kick). logic: the logic
    drives div_rst, the current code and fast (the loop run); else the deck holds them (fast at 0)."""
    v = env["vdd"]
    kick = "" if restart else "* a 50 ps kick starts the tank at once\nIkick 0 xt.tp pulse(0 0.5m 0 10p 10p 50p 1)\n"
    held = "" if logic else (f"Vib0 ib0 0 {v if IB_CODE & 1 else 0}\nVib1 ib1 0 {v if IB_CODE & 2 else 0}\n"
                             f"Vib2 ib2 0 {v if IB_CODE & 4 else 0}\n"
                             f"Vdivrst div_rst 0 pwl(0 {v} {T_DIVREL} {v} {T_DIVREL + 20e-12} 0)\n"
                             "* the mirror-gate filter's bypass open (fast 0), as from band search on\n"
                             "Vfast fast 0 0\n")
    return f"""* {title}
.include {env['header']}
.include {cells_path}
{'' if TRUNK_STANDIN else trunk_include(BENCH)}.include {os.path.join(ROOT, 'cells', 'pll_top.spice')}
.option method=trap
* ngspice cuts trap's truncation tolerance from 7 to 1 in any deck with XSPICE A devices (every run here
* has them: the stand-in detector, the logic's bridges); xtrtol keeps the analog default in every run of
* the bench alike (review of the drawn DCO, V3: a 150 ns slice of the loop run at tt took 65.8 s in
* place of 92.7 s, 1 rejected time point in place of 3459; the tank read 3.1977 against 3.1993 GHz, a
* period error common to the preset runs and the loop, which all run at it)
.option xtrtol=7
* KLU: the same waveforms as the default solver (within 40 nV over a 76 ns run of the whole deck at tt)
* in 10 % less time
.options klu
* every run at the one step {step * 1e12:g} ps
Vdda vdda 0 {v}
Vddd vddd 0 {v}
* bias and DCO enabled: pll_top's bias_en and dco_en on en (in the loop run too, whatever the logic's
* bias_en and dco_en: a stand-in, since the run starts from the stored oscillating state; the bench checks
* that both are 1 when the loop starts)
Ven en 0 {v}
{held}* the 3.2 GHz load (200 fF a side) and the spine's input load on the 800 MHz node
Cop out_p 0 200f
Con out_n 0 200f
Cspine ck800 0 {SPINE_CIN}
{kick}Xt vdda vddd 0 ref_in out_p out_n ck800 en en fast div_rst bb ref_clk ck200 s0 s1 s2 s3
+ {' '.join(CODE_LINES)} ib0 ib1 ib2 pll_top
"""


def ref_source(phase_shift):
    """The reference: 100 MHz sine, 0.8 V peak-to-peak, from 50 Ohm, with 2 pF at the pin, later by
    phase_shift. Every run lasts a whole number of reference periods, so a run restarted from another's
    end finds the reference where that run left it."""
    return (f"Bref ref_src 0 V = 0.4 * sin(2 * pi * {F_REF} * (time - {phase_shift:.6e}))\n"
            "Rs ref_src ref_in 50\nCpin ref_in 0 2p\n")


# The loop run restarts from a state stored at the end of a run whose dividers and detector are
# behavioural stand-ins (they do not load the tank, and cost a third of the time): their nodes, and the
# nets they drive, are left out of the state; in the loop run they start from rest, div8 held by the
# logic's div_rst.
T_DIVREL = 5e-9            # div8's reset released here in the runs that hold it (2-4)
PRESET_STANDINS = ["div2_tspc", "div8", "bbpd"]
STANDIN_NETS = {"ck1g6", "ck1g6b", "ck800", "ck800b", "div_p", "div_n", "s0", "s1", "s2", "s3", "ck200", "bb"}
# nets held by sources in every deck: not part of the state
DRIVEN = {"vdda", "vddd", "en", "fast", "ib0", "ib1", "ib2", "div_rst", "ref_src"} | {n for n in CODE_LINES}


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
    lv = {"vdda": v, "vddd": v, "en": v, "fast": 0.0, "div_rst": v,
          "ref_src": 0.4 * np.sin(-2 * np.pi * F_REF * phase_shift)}
    lv.update({f"ib{b}": (v if IB_CODE >> b & 1 else 0.0) for b in range(3)})
    lv.update(code_levels(v, code))
    return lv


def ic_lines(nodes, inductors):
    """.ic lines for the nodes, and the control lines that give each inductor its current (with uic)."""
    ics = [f".ic v({n}) = {val:.9g}" for n, val in sorted(nodes.items())]
    # KLU sets an .ic through the node's own diagonal element, which a node touched only by sources (the
    # supplies, the stand-ins' supply nodes, the logic's inputs) lacks: 1 aF to ground gives every node one
    ics += [f"Cic{i} {n} 0 1e-18" for i, n in enumerate(sorted(nodes))]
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
    module's docstring, steps 2 to 4)."""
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
    # the loop starts from the state nearer the preset (fine 128, or the gain run's end); it holds the
    # DCO at the presets through the logic's start-up (see main)
    origin = settled if abs(pf - 128) <= abs(pf - x) else at_x
    return {"pc": pc, "pf": pf, "kdco": kdco, "kdco_early": kdco_early, "drift128": drift128,
            "origin": origin, "slow_frac": slow_frac, "slow_tau": slow_tau,
            "band_step": float(-np.polyfit(second, f2, 1)[0])}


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


def loop_deck(env, cells_path, so, rundir, p, stop, step):
    """The loop run (step 5): the whole deck with the logic in d_cosim, from the stored state nearer the
    presets; see main's docstring."""
    v = env["vdd"]
    pc, pf = p["pc"], p["pf"]
    nodes0, inductors, code0 = p["origin"]
    half = v / 2
    lines = [deck_head(env, cells_path, "loop_tran main", step, True, logic=True), ref_source(0.0)]
    nodes = dict(nodes0)
    nodes.update(driven_levels(v, code0, 0.0))
    # the logic's outputs start at its flops' power-up values (0) until rst_n falls
    nodes["div_rst"] = 0.0
    nodes["rst_n"] = 0.0
    nodes.update({f"pc{k}": (v if (pc >> k) & 1 else 0.0) for k in range(6)})
    nodes.update({f"pf{k}": (v if (pf >> k) & 1 else 0.0) for k in range(8)})
    # the held levels of the logic's lines: the stored state's code, then the presets from 40 ps on (as a
    # restart of steps 3-4 steps its code), and the current code
    pre = {n: (lvl0, lvl1) for n, lvl0, lvl1 in
           ((n, code_levels(v, code0)[n], code_levels(v, (pc, pf))[n]) for n in CODE_LINES)}
    pre.update({f"ib{b}": ((v if IB_CODE >> b & 1 else 0.0),) * 2 for b in range(3)})
    nodes.update({f"pr_{n}": lv[0] for n, lv in pre.items()})
    ics, alters = ic_lines(nodes, inductors)
    lines += ics
    lines.append(f"Vrstn rst_n 0 pwl(0 0 {T_RSTN} 0 {T_RSTN + 20e-12} {v})")
    for k in range(6):
        lines.append(f"Vpc{k} pc{k} 0 {v if (pc >> k) & 1 else 0}")
    for k in range(8):
        lines.append(f"Vpf{k} pf{k} 0 {v if (pf >> k) & 1 else 0}")
    for n, (a, b) in pre.items():
        lines.append(f"Vpr_{n} pr_{n} 0 pwl(0 {a} 20p {a} 40p {b})")
    # the logic's clock: the bench's fast clock (N_FAST edges at F_FAST from T_FAST0), then from T_SW the
    # receiver's ref_clk (blended over 20 ps while the fast clock is low: a high ref_clk there is one
    # clean edge more in DCO_START)
    tf = 1.0 / F_FAST
    pts = ["0 0"]
    for k in range(N_FAST):
        t0 = T_FAST0 + k * tf
        pts.append(f"{t0:.5e} 0 {t0 + 20e-12:.5e} {v} {t0 + tf / 2:.5e} {v} {t0 + tf / 2 + 20e-12:.5e} 0")
    lines.append(f"Vfck fck 0 pwl({' '.join(pts)})")
    lines.append(f"Blclk lclk 0 V = v(fck) + (v(ref_clk) - v(fck)) * min(1, max(0, (time - {T_SW:.6e}) / 20p))")
    # the logic's lines: held at their levels until the loop starts (the logic's `loop` rises as the
    # sequencer lets the loop run), then handed to the logic's outputs over its 30 ps edge; the logic
    # has held the presets itself since ALIGN (checked in main)
    for n in HANDED:
        lines.append(f"B{n} {n} 0 V = v(pr_{n}) + (v(lg_{n}) - v(pr_{n})) * v(loop) / {v}")
    # how far the logic's lines are from the held ones (checked just before the hand-over)
    lines.append("Bmiss miss 0 V = " + " + ".join(f"abs(v(lg_{n}) - v(pr_{n}))" for n in HANDED))
    lines.append(f"Bvd vd 0 V = v(xt.tp) - v(xt.tn)")
    outs = [f"lg_{n}" if n in HANDED else n for n in DOUT]
    din_analog = ["lclk", "ck200", "rst_n", "bb"] + [f"s{k}" for k in range(4)] + \
                 [f"pc{k}" for k in range(6)] + [f"pf{k}" for k in range(8)]
    # d_cosim takes its vectors most significant bit first
    lines.append(f"Ain [{' '.join(reversed(din_analog))}] [{' '.join('d_' + n for n in reversed(DIN))}] bin")
    lines.append(f"Alogic [{' '.join('d_' + n for n in reversed(DIN))}] "
                 f"[{' '.join('q_' + n for n in reversed(DOUT))}] logic")
    lines.append(f"Aout [{' '.join('q_' + n for n in DOUT)}] [{' '.join(outs)}] bout")
    lines.append(f".model bin adc_bridge(in_low = {half} in_high = {half} rise_delay = 1p fall_delay = 1p)")
    lines.append(f".model bout dac_bridge(out_low = 0 out_high = {v} t_rise = 30p t_fall = 30p)")
    lines.append(f'.model logic d_cosim simulation = "{so}" delay = 50p')
    # the logic's outputs that go nowhere in pll_top: a load
    for n in outs:
        if n not in ("div_rst", "fast") + tuple(CODE_LINES):
            lines.append(f"Rld_{n} {n} 0 1meg")
    raw = os.path.join(rundir, "main.raw")
    vecs = ("v(ref_clk) v(xt.div_p) v(ck200) v(lock) v(lol) v(loop) v(div_rst) v(bias_en) v(dco_en) v(fast) v(bb) "
            "v(miss) v(vd) i(vdda) i(vddd) " + " ".join(f"v.xt.vs_{b}#branch" for b in BLOCKS) + " " +
            " ".join(f"v(fi{k})" for k in range(8)) + " " + " ".join(f"v(c{k})" for k in range(6)) + " " +
            " ".join(f"v(st{k})" for k in range(4)))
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
    deck = os.path.join(rundir, "main.sp")
    open(deck, "w").write("\n".join(lines))
    run_ngspice(BENCH, deck, deck.replace(".sp", ".log"), stops=2)
    d = read_raw(BENCH, raw)
    os.remove(raw)         # hundreds of MB; cycles.csv and trace.csv keep what the figures come from
    return d


def detector_offset(rows):
    """The detector's threshold as the loop ran it, from this run's own decisions (design review, Review of
    the loop at every corner, T10: the model fed the run's measured detector offset): over the cycles from
    gear 1's first on (where the error is small), the threshold o that best splits edge j's error into its
    decision, bb = 1 when e < o (the model's sign). Edge j's decision is cycles.csv's bb of row j + 1: the
    detector's retiming flop takes it on ref_clk's fall, about half a cycle after the edge, where the row
    reads bb. On the cycles of the own run at tt with every run at a 12.5 ps step (24 Dec, failures 102) the
    split was clean at -5.3 ps with 9 of 304 decisions off it, each within 0.4 ps of it, against 26 with
    the row's own bb. The error here is cycles.csv's (the divider's edge at xt.div_p minus
    the receiver's), so the offset holds the dividers' and the receiver's skew to the detector's inputs.
    -> (offset in s, decisions off the threshold, decisions used); nan when fewer than 32 are usable"""
    k = [j for j in range(len(rows) - 1) if rows[j][2] >= 1]
    if len(k) < 32:
        return float("nan"), 0, len(k)
    e = np.array([rows[j][7] for j in k])
    b = np.array([rows[j + 1][1] for j in k])
    cand = np.sort(e)
    cand = np.concatenate(([cand[0] - 1e-12], (cand[1:] + cand[:-1]) / 2, [cand[-1] + 1e-12]))
    miss = np.array([np.sum((e < o).astype(int) != b) for o in cand])
    best = np.nonzero(miss == miss.min())[0]
    # the middle of the best run of thresholds
    o = float(cand[best[len(best) // 2]])
    return o, int(miss.min()), len(k)


def model_run(p, st, e0, t_cap, offset_s=0.0):
    """The model (model/lock.py) for this run's start, from this run's own measurements: the band's
    settled frequency at the presets and fine gain, the other bands band_step apart (the sweep's slope;
    they matter only for a walk), the fine step's slow part and its time from the gain run, the measured
    capture delay, the product's gears with this run's window and thresholds, the phase error at the
    load edge, and the detector's threshold as this run's decisions show it (detector_offset). The
    detector there has no noise: the transient has none.
    -> model.lock.Run (its trace per cycle from the load edge)"""
    sys.path.insert(0, ROOT)
    from model.lock import Dco, Detector, simulate
    slow = {"slow_frac": p["slow_frac"]} if np.isfinite(p["slow_tau"]) else {}
    if slow:
        slow["slow_tau_s"] = p["slow_tau"]
    dco = Dco.from_preset(p["pc"], p["pf"], p["f_preset"], p["kdco"], band_step_hz=p["band_step"], **slow)
    st.preset_coarse, st.preset_fine = p["pc"], p["pf"]
    print(f"loop_tran: model: slow part {p['slow_frac']:+.3f} of a step in {p['slow_tau'] * 1e9:.0f} ns, "
          f"capture {t_cap * 1e9:.2f} ns, band step {p['band_step'] / 1e6:.2f} MHz, settings {st.as_dict()}",
          file=sys.stderr)
    return simulate(dco, st, Detector(offset_s=offset_s), e0=e0, n_cycles=STOP_CYCLES + 200, seed=1,
                    t_capture=min(max(t_cap, 10e-9), 15e-9), start="preset", hold_cycles=0)


def windows_to_lock(gear, lock):
    """Lock windows from gear 2's first cycle to the flag's rise (nan without a rise in gear 2)."""
    g2 = np.nonzero(np.asarray(gear) == 2)[0]
    up = np.nonzero(np.asarray(lock) > 0)[0]
    if len(g2) == 0 or len(up) == 0:
        return float("nan")
    return (up[0] - g2[0]) / LOCK_WINDOW


def main():
    """Step 5, the loop run: the whole deck (pll_top: every block in transistors, the spine replaced by
    its input load) restarted (uic) from the stored state nearer the presets, with the product's logic in
    d_cosim (benches/cosim/baoret_cosim.sv: rtl/baoret_logic.sv and the bench's register writer). The
    deck holds the code lines at the presets (from 40 ps) and the current code at IB_CODE until the loop
    starts, and pll_top's bias_en and dco_en on throughout (stand-ins for the start-up, which the stored
    state has already made); div8's reset and the filter's bypass (fast) are the logic's. rst_n pulses
    low; the writer programs CTRL (enable 0), MCOARSE, MFINE, WIN, LTHR, LOLTHR and CTRL (preset_start,
    the current code, enable), and the sequencer runs BIAS (64 cycles), DCO_START (16), ALIGN (div8 held
    two cycles and released on a reference edge, two more for the fine word's crossing) and the gears.
    The logic's first N_FAST edges come from a 1 GHz clock of the bench's (a stand-in: the writes and
    BIAS, when nothing in the deck follows the logic but the filter's bypass, in 80 ns in place of
    0.8 us), then the receiver's ref_clk from T_SW; the bench checks that DCO_START
    ended on the reference. The loop starts at the load edge (ALIGN's last, after which hold falls):
    lock_time_us counts from it, and phase_error0_ns is the error the product's ALIGN left there."""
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
    # pll_top's dco_trunk (the drawn trunks' resistance) comes from the layout's build file, not the cells,
    # unless --behavioural swaps it for its stand-in (which is then in the cells' text)
    global TRUNK_STANDIN
    TRUNK_STANDIN = "dco_trunk" in behavioural
    if not TRUNK_STANDIN:
        trunk_include(BENCH)
        cell_texts.update(subckts(open(TRUNK).read()))
    missing = [c for c in insts.values() if c not in cell_texts and c not in behavioural]
    if missing:
        die(BENCH, f"cells missing from the netlist: {missing}")
    # the state leaves out the preset runs' stand-ins' nodes; a cell swapped by --behavioural is the same
    # stand-in in the preset and loop runs, so its nodes (the receiver's coupling node among them) are kept
    standin_insts = {i for i, c in insts.items() if c in set(PRESET_STANDINS)}
    st, writes = product_settings()
    print(f"loop_tran: the product's settings with the bench's window: {st.as_dict()}", file=sys.stderr)
    so = build_logic(rundir, writes)

    p = measure_preset(env, fast_cells_path, standin_insts, rundir, step)
    pc, pf = p["pc"], p["pf"]

    stop = args.stop_us * 1e-6 if args.stop_us else T_SW + STOP_CYCLES * T_REF
    d = loop_deck(env, cells_path, so, rundir, p, stop, step)
    t = d["time"]

    def at(x):
        return min(np.searchsorted(t, x), len(t) - 1)

    def dig(name):
        return (d[f"v({name})"] > v / 2).astype(int)

    # the sequencer's start-up: DCO_START ended (div_rst's first fall) on the reference, and the loop
    # started (the logic's `loop` flag) after ALIGN
    drst = dig("div_rst")
    falls = np.nonzero(np.diff(drst) < 0)[0]
    loop_up = np.nonzero(dig("loop"))[0]
    if len(falls) == 0 or len(loop_up) == 0:
        die(BENCH, f"the sequencer did not reach the loop (div_rst falls {len(falls)}, loop flag "
                   f"{'up' if len(loop_up) else 'never up'}; see main.log)")
    if t[falls[0]] < T_SW:
        die(BENCH, f"DCO_START ended at {t[falls[0]] * 1e9:.1f} ns, on the bench's fast clock (before "
                   f"{T_SW * 1e9:.0f} ns): N_FAST is too many")
    t_loop = t[loop_up[0]]
    tr, err = phase_errors(d, v)
    # the load edge: ALIGN's last, two reference edges after the one that released div8 (div_rst's last
    # fall before the flag); hold falls on it and the first decision is the next edge
    rel = falls[t[falls] < t_loop]
    k_rel = np.nonzero(tr <= t[rel[-1]])[0]
    if len(k_rel) == 0 or k_rel[-1] + 3 >= len(err):
        die(BENCH, "no reference edge at div8's release in ALIGN")
    k0 = int(k_rel[-1]) + 2
    t_start = tr[k0]
    if not 10e-9 < t_loop - t_start <= 20e-9:
        die(BENCH, f"the logic's loop flag rose {(t_loop - t_start) * 1e9:.1f} ns after the load edge, not "
                   f"10-20 ns (the second ck200 edge after the first decision's edge)")
    # just after the hand-over (and at least 4 ns before the first decision's word reaches the bank) the
    # logic's own lines are the held ones (the presets, the current code), bias_en and dco_en are 1, fast is
    # 0 (the mirror-gate filter's bypass open), and the state is ALIGN after the load edge and GEAR0 after
    # the next
    i_chk = at(t_loop + 1e-9)
    if d["v(miss)"][i_chk] > v / 2:
        die(BENCH, f"the logic's lines differ from the presets ({pc}, {pf}) and current code {IB_CODE} at "
                   f"the hand-over ({d['v(miss)'][i_chk]:.2f} V of difference summed over the lines)")
    if not (dig("bias_en")[i_chk] and dig("dco_en")[i_chk]):
        die(BENCH, "bias_en or dco_en is 0 when the loop starts")
    fast = dig("fast")
    if fast[i_chk]:
        die(BENCH, "fast (the mirror-gate filter's bypass) is 1 when the loop starts")
    ups, downs = np.nonzero(np.diff(fast) > 0)[0], np.nonzero(np.diff(fast) < 0)[0]
    rose = ", ".join(f"{t[k] * 1e9:.1f}" for k in ups) or "no time"
    fell = ", ".join(f"{t[k] * 1e9:.1f}" for k in downs) or "no time"
    print(f"loop_tran: main: fast rose at {rose} ns and fell at {fell} ns", file=sys.stderr)
    state = sum(dig(f"st{b}") << b for b in range(4))
    s_load, s_first = int(state[at(t_start + 0.9 * T_REF)]), int(state[at(tr[k0 + 1] + 0.9 * T_REF)])
    if (s_load, s_first) != (S_ALIGN, S_GEAR0):
        die(BENCH, f"the sequencer's states after the load edge and the next are {s_load} and {s_first}, "
                   f"not ALIGN ({S_ALIGN}) and GEAR0 ({S_GEAR0})")
    err0 = err[k0]
    print(f"loop_tran: main: DCO_START ended at {t[falls[0]] * 1e9:.1f} ns, the loop's load edge at "
          f"{t_start * 1e9:.1f} ns, error {err0 * 1e12:.1f} ps there", file=sys.stderr)
    # the DCO at the presets, over the 20 ns before the load edge and PRESET_CHECK earlier (both windows
    # on the reference's clock: while the logic's fast clock runs, its edges shorten the steps and the
    # tank reads about 0.5 MHz faster, trap's period error being smaller)
    if t_start - PRESET_CHECK - F_WIN < T_SW + 1e-9:
        die(BENCH, f"the load edge at {t_start * 1e9:.1f} ns leaves no drift window after T_SW")
    f_pre = freq(t, d["v(vd)"], t_start - F_WIN, t_start, "main")
    p["f_preset"] = f_pre
    drift_pre = f_pre - freq(t, d["v(vd)"], t_start - PRESET_CHECK - F_WIN, t_start - PRESET_CHECK, "main")
    # the fine word's capture: the first ck200 rising edge 10 ns or more after a divider edge, two cycles
    # into the loop (the model's t_capture; in lock the divider's edge is the reference's)
    td = edges(t, d["v(xt.div_p)"], v / 2)
    tc = edges(t, d["v(ck200)"], v / 2)
    td = td[td > t_start + 2 * T_REF]
    if len(td) == 0 or not np.any(tc >= td[0] + 10e-9 - 0.5e-9):
        die(BENCH, "no divider edge and ck200 edge after it in the loop")
    t_cap = float(tc[tc >= td[0] + 10e-9 - 0.5e-9][0] - td[0])
    # the receiver: its edge against the source's (a straight line at T_REF a cycle) from the load edge on
    k = np.arange(k0, min(k0 + RX_EDGES, len(tr)))
    if len(k) < RX_EDGES:
        die(BENCH, "too few reference edges after the loop's start to read the receiver's drift")
    rx_drift = float(np.polyfit(k - k0, tr[k] - (k - k0) * T_REF, 1)[0])
    lock = d["v(lock)"] > v / 2
    lol = d["v(lol)"] > v / 2
    up = np.nonzero(lock & (t > t_start))[0]
    print(f"loop_tran: lol at the end {int(lol[-1])}", file=sys.stderr)

    fine = sum(dig(f"fi{b}") << b for b in range(8))
    coarse = sum(dig(f"c{b}") << b for b in range(6))
    gear = np.where(state == S_LOCKED, 2, np.clip(state - S_GEAR0, 0, 2))
    bb = dig("bb")
    # one row a reference edge from the load edge (cycle 0): what the model is run from
    rows = []
    with open(os.path.join(rundir, "cycles.csv"), "w") as fh:
        fh.write("cycle,bb,gear,coarse,fine,lock,lol,phase_ps\n")
        for j in range(k0, len(err)):
            if tr[j] + 0.9 * T_REF > t[-1]:
                break
            ib, il = at(tr[j] + T_REF / 2), at(tr[j] + 0.9 * T_REF)
            rows.append((j - k0, bb[ib], gear[il], coarse[il], fine[il], int(lock[il]), int(lol[il]), err[j]))
            fh.write(f"{j - k0},{bb[ib]},{gear[il]},{coarse[il]},{fine[il]},{int(lock[il])},{int(lol[il])},"
                     f"{err[j] * 1e12:.2f}\n")
    # the edges by time from div8's release in ALIGN (before it the divider stands still), for tools/plots.py
    with open(os.path.join(rundir, "trace.csv"), "w") as fh:
        fh.write("t_ns,phase_error_ps,fine_int,coarse,lock\n")
        for x, e in zip(tr[k0 - 2:], err[k0 - 2:]):
            i = at(x)
            fh.write(f"{x * 1e9:.3f},{e * 1e12:.2f},{fine[i]},{coarse[i]},{int(lock[i])}\n")
    # the supplies and each block over the run's last POWER_WINDOW cycles (currents out of the sources are
    # negative; the sense sources carry the current into each block: positive)
    w = t > t[-1] - POWER_WINDOW * T_REF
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
    print(f"phase_error0_ns = {-err0 * 1e9:.4f}")
    print(f"final_phase_error_ps = {final_err:.2f}")
    print(f"preset_coarse = {pc}")
    print(f"preset_fine = {pf}")
    print(f"f_preset_ghz = {f_pre / 1e9:.5f}")
    print(f"k_dco_khz = {p['kdco'] / 1e3:.2f}")
    print(f"k_dco_early_khz = {p['kdco_early'] / 1e3:.2f}")
    print(f"settle_drift_khz = {p['drift128'] / 1e3:.1f}")
    print(f"preset_drift_khz = {drift_pre / 1e3:.1f}")
    print(f"rx_drift_fs_per_cycle = {rx_drift * 1e15:.1f}")
    print(f"lock_window_decisions = {LOCK_WINDOW}")
    print(f"power_end_mw = {p_end:.3f}")
    for label, pb in block_p.items():
        print(f"p_{label}_mw = {pb:.3f}")
    offset, off_miss, off_n = detector_offset(rows)
    if not np.isfinite(offset):
        die(BENCH, f"too few cycles after gear 1's start ({off_n}) to read the detector's threshold")
    print(f"detector_offset_ps = {offset * 1e12:.2f}")
    print(f"detector_offset_misses = {off_miss}")
    print(f"loop_tran: the detector's threshold {offset * 1e12:+.2f} ps from {off_n} decisions, {off_miss} "
          f"off it", file=sys.stderr)
    run = model_run(p, st, err0, t_cap, offset)
    t_model = run.lock_time_s * 1e6 if run.locked else float("nan")
    if not run.locked:
        print(f"loop_tran: the model did not lock: {getattr(run, 'why', '')}", file=sys.stderr)
    err_pct = abs(t_model - lock_time) / lock_time * 100 if locked else float("nan")
    tr_m = run.trace
    n = min(len(rows), len(tr_m["fine"]))
    fine_rms = (float(np.sqrt(np.mean((np.array([r[4] for r in rows[:n]]) - (tr_m["fine"][:n] >> 4)) ** 2)))
                if n else float("nan"))
    print(f"lock_windows = {windows_to_lock([r[2] for r in rows], [r[5] for r in rows]):.2f}")
    print(f"lock_windows_model = {windows_to_lock(tr_m['gear'], tr_m['lock']):.2f}")
    print(f"fine_rms_diff_codes = {fine_rms:.2f}")
    print(f"fine_rms_cycles = {n}")
    print(f"lock_time_model_us = {t_model:.4f}")
    # two decimals: a figure a hair over the row's 25 % must not print as 25.0 and read as met
    print(f"lock_time_error_pct = {err_pct:.2f}")


if __name__ == "__main__":
    main()
