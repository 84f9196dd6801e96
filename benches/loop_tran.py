#!/usr/bin/env python3
"""loop_tran: the corner's whole transistor loop, with the logic in co-simulation.

What it runs, in order, all in $SIGNOFF_DIR and all at the corner of $SIGNOFF_HEADER:
 1. builds the logic (rtl/ behind benches/cosim/baoret_cosim.sv) with Verilator through `ngspice vlnggen`;
 2. measures the preset: the transistor DCO with its bias, buffers and loads (dividers and detector
    behavioural), codes held by sources, the coarse code stepped through a few bands at fine mid-code
    (128); the band nearest 3.2 GHz is the preset coarse code; after T_SETTLE at that band and fine 128
    (where the band search of the architecture leaves the loop) the fine code that puts the DCO on
    3.2 GHz is the fine preset (settled again at that code if it is more than 6 codes away);
 3. sets the phase error: one short run of the whole deck to the first comparison after the presets
    are in the bank gives the reference's phase shift that makes the divider edge there 1 ns early;
 4. runs the whole deck (pll_top: every block in transistors, the spine replaced by its input load, the
    logic in d_cosim) with that shift until one lock window after the lock flag rises (at most
    STOP_CYCLES), checks the 1 ns there, and measures lock, lock time and power.

It prints `locked` (1 when the lock flag is up from its rise to the end, lol stays 0 over that last lock
window, and the phase error over it is within LOCK_WINDOW_PS), `lock_time_us` (from the edge where
the loop starts to the lock flag), `power_mw` (vdda + vddd over the last lock window, in lock; spine
excluded; nan when the flag is not up), and, for the record, `phase_error0_ns`, `preset_coarse`,
`preset_fine`, `f_preset_ghz`, `lock_window_decisions`, `final_phase_error_ps` (the largest over the
last window), `power_end_mw` (the supplies over the run's last lock window, locked or not) and
`p_<block>_mw` (each block over that window). The lock window is shortened from 128 decisions to 32
to keep the run short (thresholds 12 and 24, see GEARS; the 25 minutes a corner is not met yet, see
signoff/pending). `lock_time_error_pct` needs the model, which is not built yet: not printed.

Options (for debugging, never used by the sign-off): --behavioural cell,cell,... replaces those cells by
benches/behavioural/<cell>.spice; --stop-us N ends the main run at N us.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicelib import ROOT, die, edges, read_raw, run_ngspice, signoff_env, subckts  # noqa: E402

BENCH = "loop_tran"
STEP = 6.25e-12            # trap, 50 steps a 3.2 GHz cycle
F_REF = 100e6
T_REF = 1.0 / F_REF
T_DIVREL = 15e-9           # div8 released: the DCO has started; ck200 runs from here
T_RSTN = 25e-9             # logic out of reset: presets loaded (the loop holds, see cosim_deck)
T_ALIGN = 65e-9            # div8 reset again (the architecture's ALIGN), the codes now at the presets
T_ALIGN_REL = 75e-9        # and released; its first edge comes about 10 ns later
K0 = 10                    # the phase error is set at the 10th reference edge after T_RSTN; the loop
                           # acts on the detector from there
T_RAMP0, T_RAMP1 = 70e-9, 115e-9   # the reference's phase moves to its preset here (the loop holds)
STOP_CYCLES = 320          # at most this many reference cycles after the loop starts; the run ends
                           # one lock window after the lock flag rises. The gears' earliest lock is
                           # about 200 decisions after the start; 320 leaves room for two more
                           # windows and the one after the flag, and ends an unlocked run (locked
                           # = 0, a figure) inside the bench's time-out
PHASE_ERR0 = 1e-9          # the divider edge 1 ns before the reference edge there
LOCK_WINDOW = 32           # decisions (shortened from 128; the cosim wrapper's default)
LOCK_WINDOW_PS = 15.0      # |phase error| over the last lock window must stay inside this (the first
                           # loop's review, finding A: 50 ps let a slow swing pass as lock)
FINE_MIN_PRESET, FINE_MAX_PRESET = 16, 239   # a preset stays away from the rails
IB_CODE = 4                # DCO current code while the register block is not built
SPINE_CIN = 20e-15         # the spine's input load on ck800 in place of the spine: an estimate of its tap
                           # driver's gates and the wire to them, rounded up
# The gears for this run (the cosim wrapper's parameters; Kp = 2^KP / 4 LSB, Ki = 2^KI / 256 LSB):
# gear 0, Kp 32 and Ki 1/32 for 96 decisions (the first 10 are the hold while the phase error is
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
RTL = ["pi_filter.sv", "fine_dec.sv", "dsm.sv", "lock_detect.sv", "baoret_logic.sv"]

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
    srcs = [os.path.join(ROOT, "rtl", f) for f in RTL]
    for s in srcs:
        if not os.path.isfile(s):
            die(BENCH, f"missing {s}")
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


def deck_head(env, cells_path, title):
    v = env["vdd"]
    return f"""* {title}
.include {env['header']}
.include {cells_path}
.include {os.path.join(ROOT, 'cells', 'pll_top.spice')}
.option method=trap
Vdda vdda 0 {v}
Vddd vddd 0 {v}
Ven en 0 {v}
Vib0 ib0 0 {v if IB_CODE & 1 else 0}
Vib1 ib1 0 {v if IB_CODE & 2 else 0}
Vib2 ib2 0 {v if IB_CODE & 4 else 0}
Vdivrst div_rst 0 pwl(0 {v} {T_DIVREL} {v} {T_DIVREL + 20e-12} 0 {T_ALIGN} 0 {T_ALIGN + 20e-12} {v}
+ {T_ALIGN_REL} {v} {T_ALIGN_REL + 20e-12} 0)
* the 3.2 GHz load (200 fF a side) and the spine's input load on the 800 MHz node
Cop out_p 0 200f
Con out_n 0 200f
Cspine ck800 0 {SPINE_CIN}
* a 50 ps kick starts the tank at once
Ikick 0 xt.tp pulse(0 0.5m 0 10p 10p 50p 1)
Xt vdda vddd 0 ref_in out_p out_n ck800 en div_rst bb ref_clk ck200 s0 s1 s2 s3
+ {' '.join(CODE_LINES)} ib0 ib1 ib2 pll_top
"""


def ref_source(phase_shift):
    """The reference: 100 MHz sine, 0.8 V peak-to-peak, from 50 Ohm, with 2 pF at the pin.
    Its phase is moved by phase_shift seconds (later) during [T_RAMP0, T_RAMP1] along a smooth step, so
    everything before T_RAMP0 is the same whatever the shift; the loop holds through the ramp."""
    u = f"((time - {T_RAMP0}) / {T_RAMP1 - T_RAMP0})"
    step = f"(time < {T_RAMP0} ? 0 : (time > {T_RAMP1} ? 1 : 3 * {u} * {u} - 2 * {u} * {u} * {u}))"
    return (f"Bref ref_src 0 V = 0.4 * sin(2 * pi * {F_REF} * (time - {phase_shift} * {step}))\n"
            "Rs ref_src ref_in 50\nCpin ref_in 0 2p\n")


# Cells whose slow nodes (bias and coupling networks, the banks' plates and inner nodes) are carried
# from the settling run into the loop runs as initial conditions, by their instance names in pll_top.
# (dco_buf's and ref_rx's own coupling networks settle within nanoseconds and are left out: forcing
# their inverters' nodes gave inconsistent starting states and "timestep too small".)
# The coil's nodes and the tank (tied to it through inductors, shorts at dc) are left out as well:
# levels forced at both ends of an inductor gave "timestep too small" at the first time point.
SLOW = {"xbias": "bias", "xcore": "dco_core", "xcoarse": "dco_coarse", "xfine": "dco_fine", "xcml": "cml_buf"}
TOP_NETS = ["vbf", "ibias_dco", "ibias_cml"]
# the preset runs measure only the DCO: the dividers and the detector there are behavioural stand-ins
PRESET_STANDINS = ["div2_tspc", "div8", "bbpd"]
T_SETTLE = 1.5e-6          # the DCO runs this long at the preset band before its slow nodes are read


def inner_nodes(cell_text):
    """The internal nodes of one subcircuit (not its ports), from its element lines."""
    joined = []
    for ln in cell_text.splitlines():
        ln = ln.split("$")[0].split(";")[0].rstrip()
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        elif ln.strip() and not ln.lstrip().startswith("*"):
            joined.append(ln.strip())
    ports, nodes = set(), set()
    for ln in joined:
        tok = re.sub(r"\s*=\s*", "=", ln).split()
        if tok[0].lower() == ".subckt":
            ports = {t.lower() for t in tok[2:] if "=" not in t}
        elif tok[0][0] in "xX":
            pos = []
            for t in tok[1:]:
                if "=" in t:
                    break
                pos.append(t)
            nodes.update(t.lower() for t in pos[:-1])
        elif tok[0][0] in "rRcClLvViIbBdD":
            nodes.update(t.lower() for t in tok[1:3])
    return sorted(nodes - ports - {"0", "gnd"})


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


def measure_preset(env, fast_cells_path, cell_texts, rundir):
    """The preset, measured on the transistor DCO (its bias, buffers and loads in transistors; the
    dividers and detector behavioural, as they do not load the tank): the band nearest 3.2 GHz at fine
    128, then, after T_SETTLE at that band, the settled frequency, the fine gain and the slow nodes."""
    v = env["vdd"]

    def sweep(codes, name, t0, win, node_means=()):
        """codes: (coarse, fine) pairs; the first held until t0, each next one for win."""
        starts = [0.0] + [t0 + i * win for i in range(len(codes) - 1)]
        ends = [t0] + [t0 + (i + 1) * win for i in range(len(codes) - 1)]
        lines = [deck_head(env, fast_cells_path, f"loop_tran preset sweep {name}"), ref_source(0.0),
                 ".option klu"] + code_sources(v, codes, starts)
        meas = []
        for i, n in enumerate(node_means):
            meas.append(f"meas tran n{i} avg v({n}) from={t0 - 10e-9} to={t0 - 0.1e-9}")
            meas.append(f"meas tran p{i} pp v({n}) from={t0 - 10e-9} to={t0 - 0.1e-9}")
        raw = os.path.join(rundir, f"preset_{name}.raw")
        saves = " ".join(["v(xt.tp)", "v(xt.tn)"] + [f"v({n})" for n in node_means])
        lines.append(f".control\nset num_threads=1\nset filetype=binary\nsave {saves}\n"
                     f"tran {STEP} {ends[-1]} 0 {STEP}\n" + "\n".join(meas) +
                     f"\nwrite {raw} v(xt.tp) v(xt.tn)\n.endc\n.end\n")
        deck = os.path.join(rundir, f"preset_{name}.sp")
        open(deck, "w").write("\n".join(lines))
        log = run_ngspice(BENCH, deck, deck.replace(".sp", ".log"))
        d = read_raw(BENCH, raw)
        zc = edges(d["time"], d["v(xt.tp)"] - d["v(xt.tn)"], 0.0, rising=True)
        freqs = []
        for i, c in enumerate(codes):
            # the first window: its last 10 ns; the others: skip 3 ns of settling and the last 0.5 ns
            lo = t0 - 10e-9 if i == 0 else starts[i] + 3e-9
            z = zc[(zc > lo) & (zc < ends[i] - 0.5e-9)]
            if len(z) < 5:
                die(BENCH, f"no oscillation at coarse {c[0]} fine {c[1]} in preset sweep {name} (see {deck})")
            freqs.append((len(z) - 1) / (z[-1] - z[0]))
        means = {}
        for i, n in enumerate(node_means):
            m = re.search(rf"^n{i}\s*=\s*([-+0-9.eE]+)", log, re.M)
            p = re.search(rf"^p{i}\s*=\s*([-+0-9.eE]+)", log, re.M)
            if not m or not p:
                die(BENCH, f"the mean or swing of v({n}) was not measured in preset sweep {name}")
            # a node that swings rail to rail (a gate's output) has no settled level to carry
            if float(p.group(1)) < 0.5 * v:
                means[n] = float(m.group(1))
        return np.array(freqs), means

    first = [0, 16, 32, 48, 63]
    f1, _ = sweep([(first[0], 128)] + [(c, 128) for c in first[1:]], "a", 40e-9, 10e-9)
    print(f"loop_tran: preset sweep a: {dict(zip(first, np.round(f1 / 1e9, 4)))}", file=sys.stderr)
    order = np.argsort(f1)
    c_est = int(round(np.interp(3.2e9, f1[order], np.array(first)[order])))
    second = sorted({min(63, max(0, c_est + d)) for d in (-2, -1, 0, 1, 2)})
    f2, _ = sweep([(c, 128) for c in second], "b", 40e-9, 10e-9)
    print(f"loop_tran: preset sweep b: {dict(zip(second, np.round(f2 / 1e9, 4)))}", file=sys.stderr)
    i = int(np.argmin(abs(f2 - 3.2e9)))
    pc = second[i]
    # settle at (pc, pf), read the slow nodes and the settled frequency, then the fine gain around pf;
    # the first settling run is at fine 128, where the band search leaves the loop (the sweep's 10 ns
    # windows read the DCO before its start-up drift, about 20 codes at tt, so a code taken from them
    # missed by that much and cost a second run); the settling run is made again (at most twice more)
    # until the code it finds is within 6 of the one it settled at: the slow nodes' levels depend on
    # the code
    nodes = [f"xt.{n}" for n in TOP_NETS]
    for inst, cell in SLOW.items():
        nodes += [f"xt.{inst}.{n}" for n in inner_nodes(cell_texts[cell])]
    pf = 128
    for attempt in range(3):
        lo, hi = max(0, pf - 32), min(255, pf + 32)
        f3, means = sweep([(pc, pf), (pc, lo), (pc, hi)], f"settle{attempt}", T_SETTLE, 10e-9, nodes)
        kdco = (f3[1] - f3[2]) / (hi - lo)
        if not kdco > 0:
            die(BENCH, f"the fine bank does not lower the frequency in band {pc}: {f3}")
        new_pf = min(FINE_MAX_PRESET, max(FINE_MIN_PRESET, int(round(pf + (f3[0] - 3.2e9) / kdco))))
        print(f"loop_tran: band {pc} settled at fine {pf}: fine {pf}/{lo}/{hi} -> {np.round(f3 / 1e9, 5)} GHz, "
              f"{kdco / 1e3:.1f} kHz a code, fine for 3.2 GHz {new_pf}; {len(means)} slow nodes", file=sys.stderr)
        settled_at, f_at = pf, f3[0]
        pf = new_pf
        if abs(pf - settled_at) <= 6:
            break
    f_pre = float(f_at - (pf - settled_at) * kdco)
    return pc, pf, f_pre, kdco, means


def cosim_deck(env, cells_path, so, rundir, name, preset, ic, phase_shift, stop, save_all):
    v = env["vdd"]
    pc, pf = preset
    half = v / 2
    lines = [deck_head(env, cells_path, f"loop_tran {name}"), ref_source(phase_shift)]
    # the slow nodes start where the settling run left them (see measure_preset); ngspice's KLU solver
    # can't take .ic, so these runs keep the default solver
    lines += [f".ic v({n}) = {val:.6g}" for n, val in ic.items()]
    lines.append(f"Vrstn rst_n 0 pwl(0 0 {T_RSTN} 0 {T_RSTN + 20e-12} {v})")
    for k in range(6):
        lines.append(f"Vpc{k} pc{k} 0 {v if (pc >> k) & 1 else 0}")
    for k in range(8):
        lines.append(f"Vpf{k} pf{k} 0 {v if (pf >> k) & 1 else 0}")
    # Until the K0-th reference edge the logic sees an alternating decision, not the detector's: the
    # loop holds its codes (the proportional step dithers, the integral nets zero) while the phase error
    # is set, so that the short alignment runs and this run agree up to that edge.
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
    din_analog = ["ref_clk", "ck200", "rst_n", "bbl"] + [f"pc{k}" for k in range(6)] + [f"pf{k}" for k in range(8)]
    # d_cosim takes its vectors most significant bit first
    lines.append(f"Ain [{' '.join(reversed(din_analog))}] [{' '.join('d_' + n for n in reversed(DIN))}] bin")
    lines.append(f"Alogic [{' '.join('d_' + n for n in reversed(DIN))}] "
                 f"[{' '.join('q_' + n for n in reversed(DOUT))}] logic")
    lines.append(f"Aout [{' '.join('q_' + n for n in DOUT)}] [{' '.join(DOUT)}] bout")
    lines.append(f".model bin adc_bridge(in_low = {half} in_high = {half} rise_delay = 1p fall_delay = 1p)")
    lines.append(f".model bout dac_bridge(out_low = 0 out_high = {v} t_rise = 30p t_fall = 30p)")
    lines.append(f'.model logic d_cosim simulation = "{so}" delay = 50p')
    # the logic's status outputs go nowhere in pll_top: give them a load so they are nodes
    for n in ["lock", "lol", "cal_fail", "gear0", "gear1"] + [f"fi{k}" for k in range(8)]:
        lines.append(f"Rld_{n} {n} 0 1meg")
    raw = os.path.join(rundir, f"{name}.raw")
    vecs = "v(ref_clk) v(xt.div_p) v(lock) v(lol) v(gear0) v(gear1) v(bb) i(vdda) i(vddd) " + \
        " ".join(f"v.xt.vs_{b}#branch" for b in BLOCKS) + " " + \
        " ".join(f"v(fi{k})" for k in range(8)) + " " + " ".join(f"v(c{k})" for k in range(6))
    if not save_all:
        vecs = "v(ref_clk) v(xt.div_p)"
    if save_all:
        # stop one lock window after the lock flag rises (or at `stop` if it never does)
        run = f"""stop when v(lock) > {half}
tran {STEP} {stop} 0 {STEP}
let tl = time[length(time) - 1]
if tl < {stop - 1e-9}
  delete all
  let tend = tl + {(LOCK_WINDOW + 1) * T_REF}
  stop when time > $&tend
  resume
end"""
    else:
        run = f"tran {STEP} {stop} 0 {STEP}"
    lines.append(f""".control
set num_threads=1
set filetype=binary
save {vecs}
{run}
write {raw} {vecs}
.endc
.end
""")
    deck = os.path.join(rundir, f"{name}.sp")
    open(deck, "w").write("\n".join(lines))
    run_ngspice(BENCH, deck, deck.replace(".sp", ".log"), stops=2 if save_all else 0)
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


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--behavioural", default="")
    ap.add_argument("--stop-us", type=float, default=None)
    args = ap.parse_args()
    env = signoff_env(BENCH)
    rundir = env["dir"]
    behavioural = [c for c in args.behavioural.split(",") if c]
    v = env["vdd"]

    cells_path = os.path.join(rundir, "cells.spice")
    text = cells_text(env, behavioural)
    open(cells_path, "w").write(text)
    fast_cells_path = os.path.join(rundir, "cells_preset.spice")
    open(fast_cells_path, "w").write(cells_text(env, sorted(set(behavioural) | set(PRESET_STANDINS))))
    cell_texts = subckts(text)
    missing = [c for c in SLOW.values() if c not in cell_texts]
    if missing:
        die(BENCH, f"cells missing from the netlist: {missing}")
    so = build_logic(rundir)

    pc, pf, f_preset, kdco, ic = measure_preset(env, fast_cells_path, cell_texts, rundir)
    print(f"loop_tran: preset coarse {pc} fine {pf} at {f_preset / 1e9:.5f} GHz", file=sys.stderr)

    # Set the phase error at the K0-th reference edge after reset release. One short run with the
    # reference unshifted measures the error there; everything before T_RAMP0 is the same whatever the
    # shift, and the loop holds through the ramp, so the shift that turns that error into -1 ns holds
    # in the main run to within a few ps (the hold's alternating codes switch on the moved reference's
    # edges: 0.6 to 1.6 ps in the runs of this bench that checked it with a second short run). The main
    # run's own error at that edge is the figure printed, and it must be within 5 ps of 1 ns.
    t_k0_nominal = T_RSTN + K0 * T_REF

    def k0_error(d, shift, name):
        tr, err = phase_errors(d, v)
        k = np.nonzero(tr > t_k0_nominal + shift - T_REF / 2)[0]
        if len(k) == 0 or len(err) == 0:
            die(BENCH, f"no reference or divider edge near {(t_k0_nominal + shift) * 1e9:.1f} ns in {name}")
        return err[k[0]]

    d = cosim_deck(env, cells_path, so, rundir, "align0", (pc, pf), ic, 0.0, t_k0_nominal + 6e-9,
                   save_all=False)
    err_a = k0_error(d, 0.0, "align0")
    # a later reference makes the divider edge earlier against it
    shift = err_a + PHASE_ERR0
    shift = (shift + T_REF / 2) % T_REF - T_REF / 2
    # the K0-th edge must stay after the ramp
    if T_RSTN + K0 * T_REF + shift < T_RAMP1 + T_REF / 4:
        shift += T_REF
    print(f"loop_tran: align0: error {err_a * 1e12:.1f} ps with no shift; shift {shift * 1e12:.1f} ps",
          file=sys.stderr)

    stop = args.stop_us * 1e-6 if args.stop_us else T_RSTN + (K0 + STOP_CYCLES) * T_REF
    d = cosim_deck(env, cells_path, so, rundir, "main", (pc, pf), ic, shift, stop, save_all=True)
    err0 = k0_error(d, shift, "main")
    print(f"loop_tran: main: error {err0 * 1e12:.1f} ps at the edge where the loop starts", file=sys.stderr)
    if abs(err0 + PHASE_ERR0) > 5e-12:
        die(BENCH, f"the phase error where the loop starts is {err0 * 1e12:.1f} ps, not "
                   f"{-PHASE_ERR0 * 1e12:.0f} ps within 5 ps")
    phase_error0 = -err0  # divider early by this much
    t = d["time"]
    lock = d["v(lock)"] > v / 2
    lol = d["v(lol)"] > v / 2
    up = np.nonzero(lock)[0]
    print(f"loop_tran: lol at the end {int(lol[-1])}", file=sys.stderr)
    tr, err = phase_errors(d, v)
    # what the loop did, for the log and the plots: one row a reference edge
    fine = sum((d[f"v(fi{k})"] > v / 2).astype(int) << k for k in range(8))
    coarse = sum((d[f"v(c{k})"] > v / 2).astype(int) << k for k in range(6))
    with open(os.path.join(rundir, "trace.csv"), "w") as fh:
        fh.write("t_ns,phase_error_ps,fine_int,coarse,lock\n")
        for x, e in zip(tr, err):
            i = min(np.searchsorted(t, x), len(t) - 1)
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
    last = tr > t[-1] - LOCK_WINDOW * T_REF
    final_err = float(np.max(abs(err[last]))) * 1e12 if np.any(last) else float("nan")
    if len(up) == 0:
        locked, lock_time, p = 0, float("nan"), float("nan")
    else:
        lock_time = (t[up[0]] - (T_RSTN + K0 * T_REF + shift)) * 1e6
        # the flag stays up from its rise to the end (one lock window), and lol stays 0 over that window
        held = bool(np.all(lock[up[0]:]))
        lol_free = not bool(np.any(lol[w]))
        locked = int(held and lol_free and final_err <= LOCK_WINDOW_PS)
        # power in lock: the last window is in lock when the flag is up at the end
        p = p_end if lock[-1] else float("nan")
    print(f"locked = {locked}")
    print(f"lock_time_us = {lock_time:.4f}")
    print(f"power_mw = {p:.3f}")
    print(f"phase_error0_ns = {phase_error0 * 1e9:.4f}")
    print(f"final_phase_error_ps = {final_err:.2f}")
    print(f"preset_coarse = {pc}")
    print(f"preset_fine = {pf}")
    print(f"f_preset_ghz = {f_preset / 1e9:.5f}")
    print(f"lock_window_decisions = {LOCK_WINDOW}")
    print(f"power_end_mw = {p_end:.3f}")
    for label, pb in block_p.items():
        print(f"p_{label}_mw = {pb:.3f}")


if __name__ == "__main__":
    main()
