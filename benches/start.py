#!/usr/bin/env python3
"""start: the bias cell's start and the oscillator's start from the supply (specification, The requirement:
1.8 V +-5 %, -40 to 125 C; architecture, Blocks: bias, with start-up; Logic: seq, BIAS and DCO_START).

The circuit is cells/pll_top.spice less the dividers, the detector and the receiver (subckt pll_osc, the
same instances and inner names): the bias cell with its real loads (on ibias_dco the drawn block's mirror
diode, its mirror-gate filter RF/CF with the bypass and the DAC's source gates; on ibias_cml the CML
buffer's diode and its 48-unit tail gates; on vbf the fine bank's two bias resistors), the coil, the drawn
trunks, the drawn block, the CML buffer with 200 fF a side and dco_buf with div2_tspc's clock input (10 fF)
on its output. Two 0 V sources in series with the bias cell's outputs read its currents. Everything at the
corner of $SIGNOFF_HEADER with the cells of $SIGNOFF_NETLIST (the drawn block from its extraction), in
$SIGNOFF_DIR, one ngspice at a time, one thread. The code lines, bias_en, dco_en and fast are the logic's
outputs: a line at 1 is tied to the supply as it ramps, a line at 0 to vss.

Run "bias" (four copies of pll_osc, each on its own supply; dco_en 0 and fast 1, the sequencer's BIAS
state; the code lines at 0), from 0 V everywhere (the operating point with every supply at 0 V):
  A  bias_en rising with the supply over 1 ns;
  B  bias_en rising with the supply over 1 us;
  C  bias_en rising with the supply over 100 us (its own transient, "bias_slow", with a longer largest step);
  D  the supply over 1 ns, bias_en stepped 1 us later, held low again from T_OFF_D for 0.5 us (a power-down)
     and returned.
A fifth copy on a steady supply and en gives the reference, its operating point. In each case, from 1.5 us
after en reaches its level (after each rise in D) for 0.5 us, the two output currents and vbf must lie within
5 % of the reference's. Both transients use Gear's rule: with trap a current through a source on a capacitive
node rang from step to step after en's edges, never damped (29.70 and 32.25 uA in turn at ss, -40 C, 1.89 V,
against the node voltages' 30.98 uA; own run of this run's deck).
Run "osc" (one copy): the supply over 1 ns with bias_en and fast (1, the bypass closed, as the sequencer holds
it through BIAS and DCO_START); dco_en rises when BIAS's 64 reference cycles end (640 ns) and the run ends
with DCO_START's 16 (800 ns), where AMP_CAL would start; band 31, fine 128, current code 0 (the register
default). The amplitude is read over the last 50 ns. Trap with a largest step of 50 ps (6.25 points a 3.2 GHz
cycle): at tt, 27 C, 1.8 V the tank's difference reached 0.5 V 4.95 ns after dco_en against 4.29 ns with 10
ps, and its smallest bin read 0.7992 against 0.8135 V (own runs of this run's deck); with the step left to the
truncation error alone the start came 55 ns late (the small growing swing is below the error's tolerance).

Prints:
  bias_starts         1 if every case of run "bias" is within 5 % of the reference in its windows
  bias_start_dev_pct  the largest deviation in those windows, % of the reference (record)
  bias_settle_us      the latest time, after en reaches its level, from which a case stays within 5 % of
                      the reference to the end of its window, or the window's end where it does not
                      (record; the BIAS state lasts 0.64 us)
  bias_i_dco_ua, bias_i_cml_ua, bias_vbf_v   the reference copy's operating point (record)
  osc_amp_v           the tank's differential amplitude (v(tp) - v(tn)): the smallest half peak-to-peak of
                      the fifty 1 ns bins of 750-800 ns
  osc_i_dco_ua        the bias cell's ibias_dco current in the osc run over the same window (record)
Any ngspice error, missing vector, short waveform or unparsed line exits non-zero. Writes start_bias.txt,
start_bias_slow.txt and start_osc.txt (the waveforms read) in $SIGNOFF_DIR.

Stand-ins (pending start-standins): bias_en and fast rise with the supply, and dco_en at a fixed time (the
logic's reset and its reference clock are not run); the code lines sit at band 31 and fine 128 from the
start (the logic's lines during DCO_START are the start code and dsm's reset value, pending preset-bank).
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import spicelib  # noqa: E402

BENCH = "start"

CELLS = ("bias", "dco", "cml_buf", "coil_pi", "dco_buf")
# pll_top's instances that these runs leave out (the receiver, the dividers and the detector)
LEFT_OUT = ("xd2a", "xd2b", "xd8", "xrx", "xpd")
CC = [f"c{k}" for k in range(6)]
FT = [f"ft{k}" for k in range(15)]
FB = [f"fb{k}" for k in range(4)]
IB = [f"ib{k}" for k in range(3)]
# pll_top's ports, in its order
PORTS = (["vdda", "vddd", "vss", "ref_in", "out_p", "out_n", "ck800", "bias_en", "dco_en", "fast", "div_rst",
          "bb", "ref_clk", "ck200", "s0", "s1", "s2", "s3"] + CC + FT + FB + ["fd"] + IB)

# run "bias"
RAMP = {"a": 1e-9, "b": 1e-6, "c": 100e-6, "d": 1e-9}
T_EN_D = 1e-6          # D: en 1 us after the supply
T_OFF_D = 3.2e-6       # D: power-down from here (after its first window) ...
T_BACK_D = 3.7e-6      # ... to here
T_EDGE = 1e-9          # en's edges in D
T_READ = 1.5e-6        # each window starts this long after en reaches its level
W_READ = 0.5e-6        # and lasts this long
TOL = 0.05
TMAX_BIAS = 20e-9     # the largest step of cases A, B and D: 25 points in a window
TMAX_SLOW = 100e-9    # and of case C
# run "osc"
BAND, FINE, IB_CODE = 31, 128, 0
T_REF = 10e-9
T_DCO_EN = 64 * T_REF  # dco_en rises when BIAS's 64 reference cycles end (architecture, Logic: seq)
T_OSC = T_DCO_EN + 16 * T_REF   # DCO_START's 16 cycles: the run ends where AMP_CAL would start
OSC_WIN = (T_OSC - 50e-9, T_OSC)
OSC_BIN = 1e-9
OSC_TMAX = 50e-12      # 6.25 points a 3.2 GHz cycle; see run "osc" in the docstring


def die(msg):
    spicelib.die(BENCH, msg)


def log(msg):
    print(f"{BENCH}: {msg}", file=sys.stderr, flush=True)


def osc_subckt():
    """cells/pll_top.spice less the receiver, the dividers and the detector, as subckt pll_osc (same ports,
    same inner names); dco_buf's output carries div2_tspc's clock input; 0 V sources vs_ibd and vs_ibc in
    series with the bias cell's ibias_dco and ibias_cml (the current into the cell, and out of it)."""
    path = os.path.join(ROOT, "cells", "pll_top.spice")
    if not os.path.isfile(path):
        die(f"missing {path}")
    out, dropped, biased = [], [], 0
    for ln in spicelib.joined_lines(open(path).read()):
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        k = w[0].lower()
        if k == ".subckt":
            if w[1] != "pll_top" or [p.lower() for p in w[2:]] != PORTS:
                die("cells/pll_top.spice: subckt pll_top's ports are not those this bench drives")
            ln = ".subckt pll_osc " + " ".join(w[2:])
        elif k in LEFT_OUT:
            dropped.append(k)
            continue
        elif k == "xbias":
            if w[2:4] != ["ibias_dco", "ibias_cml"]:
                die("cells/pll_top.spice: xbias's outputs are not ibias_dco, ibias_cml")
            ln = " ".join(w[:2] + ["ibd_s", "ibc_s"] + w[4:])
            out.append("Vs_ibd ibias_dco ibd_s 0")
            out.append("Vs_ibc ibc_s ibias_cml 0")
            biased += 1
        elif k == ".ends":
            out.append("* div2_tspc's clock input and its wire on ck3g2 (dco_buf's comment: about 8 fF + 2 fF)")
            out.append("Cd2a ck3g2 vss 10f")
            ln = ".ends pll_osc"
        out.append(ln)
    if sorted(dropped) != sorted(LEFT_OUT) or biased != 1:
        die(f"cells/pll_top.spice: expected instances xbias, {', '.join(LEFT_OUT)}")
    return "\n".join(out) + "\n"


def header(env):
    return (f".include {env['header']}\n.include {env['netlist']}\n" + spicelib.trunk_include(BENCH)
            + osc_subckt())


def instance(name, sup, bias_en, dco_en, fast, ones, ib=0):
    """One pll_osc on supply net `sup`: bias_en, dco_en and fast on the given nets, the lines in `ones`
    on the supply, every other line on vss; its own nets for the outputs and the unused ports."""
    nets = {"vdda": sup, "vddd": sup, "vss": "0", "bias_en": bias_en, "dco_en": dco_en, "fast": fast,
            "out_p": f"op_{name}", "out_n": f"on_{name}"}
    for p in ["ref_in", "ck800", "div_rst", "bb", "ref_clk", "ck200", "s0", "s1", "s2", "s3"]:
        nets[p] = f"nc_{p}_{name}"
    for p in CC + FT + FB + ["fd"]:
        nets[p] = sup if p in ones else "0"
    for k, p in enumerate(IB):
        nets[p] = sup if (ib >> k) & 1 else "0"
    return (f"X{name} " + " ".join(nets[p] for p in PORTS) + " pll_osc\n"
            f"Cop_{name} op_{name} 0 200f\nCon_{name} on_{name} 0 200f\n")


def read_cols(path, ncols, tag):
    if not os.path.isfile(path):
        die(f"run {tag} wrote no {path}")
    a = np.loadtxt(path, ndmin=2)
    if a.shape[0] < 10 or a.shape[1] < ncols:
        die(f"run {tag}: {path} has {a.shape[0]} rows of {a.shape[1]} columns, expected {ncols} columns")
    return a


def run(env, tag, deck, files):
    path = os.path.join(env["dir"], f"start_{tag}.sp")
    with open(path, "w") as f:
        f.write(deck)
    for fn in files:
        fp = os.path.join(env["dir"], fn)
        if os.path.exists(fp):
            os.remove(fp)
    return spicelib.run_ngspice(BENCH, path, os.path.join(env["dir"], f"start_{tag}.log"))


def value(text, name, tag):
    vals = [ln.split("=", 1)[1].split()[0] for ln in text.splitlines()
            if ln.strip().lower().startswith(name + " =")]
    if len(vals) != 1:
        die(f"run {tag}: {name} printed {len(vals)} times")
    return float(vals[0])


def bias_cases(env, tag, cases, t_stop, tmax, ref_copy):
    """One transient of run "bias": the copies in `cases` (A-D), each on its own supply, from 0 V
    everywhere; with ref_copy, the reference copy's operating point first. Returns the waveforms
    {case: (t, [ibias_dco, ibias_cml, vbf])} and the reference (or None)."""
    vdd = env["vdd"]
    src, body = [], ""
    if ref_copy:
        src.append(f"Vref sref 0 {vdd}")
        body += instance("ref", "sref", "sref", "0", "sref", ())
    for c in cases:
        src.append(f"V{c} s{c} 0 pwl(0 0 {RAMP[c]:g} {vdd})")
        en = f"s{c}"
        if c == "d":
            en = "en_d"
            src.append(f"Ven_d en_d 0 pwl(0 0 {T_EN_D:g} 0 {T_EN_D + T_EDGE:g} {vdd} {T_OFF_D:g} {vdd} "
                       f"{T_OFF_D + T_EDGE:g} 0 {T_BACK_D:g} 0 {T_BACK_D + T_EDGE:g} {vdd})")
        body += instance(c, f"s{c}", en, "0", f"s{c}", ())
    cols = []
    for c in cases:
        cols += [f"i(v.x{c}.vs_ibd)", f"i(v.x{c}.vs_ibc)", f"v(x{c}.vbf)"]
    ref_ctl = """op
let ref_idco = i(v.xref.vs_ibd)
let ref_icml = i(v.xref.vs_ibc)
let ref_vbf = v(xref.vbf)
print ref_idco ref_icml ref_vbf
""" if ref_copy else ""
    deck = (f"* start: the bias cell's start from the supply, with its real loads (cases {', '.join(cases)})\n"
            f"{header(env)}" + "\n".join(src) + "\n" + body + f"""
.control
set num_threads=1
set wr_singlescale
option noinit
option method=gear
save {' '.join(cols)}{' i(v.xref.vs_ibd) i(v.xref.vs_ibc) v(xref.vbf)' if ref_copy else ''}
{ref_ctl}tran {tmax / 10:g} {t_stop:.6g} 0 {tmax:g}
wrdata start_{tag}.txt {' '.join(cols)}
.endc
.end
""")
    text = run(env, tag, deck, [f"start_{tag}.txt"])
    ref = [value(text, n, tag) for n in ("ref_idco", "ref_icml", "ref_vbf")] if ref_copy else None
    a = read_cols(os.path.join(env["dir"], f"start_{tag}.txt"), 1 + 3 * len(cases), tag)
    if a[-1, 0] < t_stop * 0.999:
        die(f"run {tag} ended at {a[-1, 0]:g} s")
    return {c: (a[:, 0], a[:, 1 + 3 * k: 4 + 3 * k]) for k, c in enumerate(cases)}, ref


def bias_run(env):
    """Run "bias": cases A, B and D with the reference copy in one transient (to D's last window), case C
    (the 100 us ramp) in a second one with a longer largest step."""
    t_short = T_BACK_D + T_EDGE + T_READ + W_READ
    wav, ref = bias_cases(env, "bias", ["a", "b", "d"], t_short, TMAX_BIAS, True)
    wav_c, _ = bias_cases(env, "bias_slow", ["c"], RAMP["c"] + T_READ + W_READ, TMAX_SLOW, False)
    wav.update(wav_c)
    log("reference: ibias_dco %.4g uA, ibias_cml %.4g uA, vbf %.4g V" % (ref[0] * 1e6, ref[1] * 1e6, ref[2]))
    if min(ref[0], ref[1]) < 10e-6:
        die("the reference copy's operating point is not the running bias (%.3g, %.3g uA)"
            % (ref[0] * 1e6, ref[1] * 1e6))
    # en reaches its level: each window [t_en + T_READ, t_en + T_READ + W_READ]
    en_at = {"a": [RAMP["a"]], "b": [RAMP["b"]], "c": [RAMP["c"]], "d": [T_EN_D + T_EDGE, T_BACK_D + T_EDGE]}
    worst, settle, ok = 0.0, 0.0, True
    for c in "abcd":
        t, w = wav[c]
        dev = np.abs(w - np.array(ref)) / np.abs(np.array(ref))
        for t_en in en_at[c]:
            t0, t1 = t_en + T_READ, t_en + T_READ + W_READ
            sel = (t >= t0) & (t <= t1)
            if sel.sum() < 5:
                die(f"run bias: case {c}: {sel.sum()} points in its window")
            d_win = float(dev[sel].max())
            worst = max(worst, d_win)
            if d_win > TOL:
                ok = False
            # settling: the last point after t_en that lies outside the band, up to the window's end
            span = (t >= t_en) & (t <= t1)
            out = np.nonzero(span & (dev.max(axis=1) > TOL))[0]
            if not len(out):
                t_in = 0.0
            elif out[-1] + 1 < len(t) and t[out[-1] + 1] <= t1:
                t_in = t[out[-1] + 1] - t_en
            else:
                t_in = t1 - t_en  # not within 5 % at the window's end: the figure reads the window's end
            settle = max(settle, t_in)
            log("case %s, en at %.4g us: ibias_dco %.4g uA, ibias_cml %.4g uA, vbf %.4g V at the window's end; "
                "worst %.3g %% in the window; within 5 %% from %.3g us after en"
                % (c, t_en * 1e6, w[sel][-1, 0] * 1e6, w[sel][-1, 1] * 1e6, w[sel][-1, 2], d_win * 100,
                   t_in * 1e6))
    return {"bias_starts": 1 if ok else 0, "bias_start_dev_pct": worst * 100, "bias_settle_us": settle * 1e6,
            "bias_i_dco_ua": ref[0] * 1e6, "bias_i_cml_ua": ref[1] * 1e6, "bias_vbf_v": ref[2]}


def osc_run(env):
    vdd = env["vdd"]
    ones = [f"c{k}" for k in range(6) if (BAND >> k) & 1] + [f"ft{k}" for k in range(FINE >> 4)] + \
        [f"fb{k}" for k in range(4) if (FINE >> k) & 1]
    deck = (f"* start: the oscillator's start from the supply\n{header(env)}"
            f"Vs s 0 pwl(0 0 1n {vdd})\nVden den 0 pwl(0 0 {T_DCO_EN:g} 0 {T_DCO_EN + T_EDGE:g} {vdd})\n"
            + instance("o", "s", "s", "den", "s", ones, IB_CODE) + f"""
.control
set num_threads=1
set wr_singlescale
option noinit
save v(xo.tp) v(xo.tn) i(v.xo.vs_ibd)
tran {OSC_TMAX / 5:g} {T_OSC:g} {OSC_WIN[0] - 10e-9:g} {OSC_TMAX:g} uic
wrdata start_osc.txt v(xo.tp) v(xo.tn) i(v.xo.vs_ibd)
.endc
.end
""")
    run(env, "osc", deck, ["start_osc.txt"])
    a = read_cols(os.path.join(env["dir"], "start_osc.txt"), 4, "osc")
    t = a[:, 0]
    if t[-1] < T_OSC * 0.999:
        die(f"run osc ended at {t[-1]:g} s")
    vd = a[:, 1] - a[:, 2]
    amps = []
    n_bins = int(round((OSC_WIN[1] - OSC_WIN[0]) / OSC_BIN))
    for k in range(n_bins):
        sel = (t >= OSC_WIN[0] + k * OSC_BIN) & (t <= OSC_WIN[0] + (k + 1) * OSC_BIN)
        if sel.sum() < 20:
            die(f"run osc: {sel.sum()} points in bin {k}")
        amps.append((vd[sel].max() - vd[sel].min()) / 2)
    sel = (t >= OSC_WIN[0]) & (t <= OSC_WIN[1])
    log("osc: differential amplitude %.4g to %.4g V over the bins of %g-%g ns; ibias_dco %.4g uA"
        % (min(amps), max(amps), OSC_WIN[0] * 1e9, OSC_WIN[1] * 1e9, a[sel, 3].mean() * 1e6))
    return {"osc_amp_v": min(amps), "osc_i_dco_ua": float(a[sel, 3].mean()) * 1e6}


def main():
    env = spicelib.signoff_env(BENCH)
    cells = spicelib.subckts(open(env["netlist"]).read())
    for c in CELLS:
        if c not in cells:
            die(f"the netlist has no subckt {c}")
    log(f"corner {env['corner']}, vdd {env['vdd']:g} V, netlist {env['netlist']}")
    fig = bias_run(env)
    fig.update(osc_run(env))
    order = ["bias_starts", "bias_start_dev_pct", "bias_settle_us", "bias_i_dco_ua", "bias_i_cml_ua", "bias_vbf_v",
             "osc_amp_v", "osc_i_dco_ua"]
    for k in order:
        if k not in fig or not np.isfinite(fig[k]):
            die(f"figure {k} was not measured")
    for k in order:
        print(f"{k} = {fig[k]:d}" if k == "bias_starts" else f"{k} = {fig[k]:.4g}")


if __name__ == "__main__":
    main()
