#!/usr/bin/env python3
"""DCO code-step bench (design review, Review of the first loop, B: the fine bank's slow memory).

The DCO in transistors with its real loads (coil_pi, the drawn block dco, bias, dco_buf with
its dummy, cml_buf into 200 fF a side), from $SIGNOFF_NETLIST with the models of $SIGNOFF_HEADER, in
$SIGNOFF_DIR. One transient (trap, one fixed step) at the current code that the loop bench runs at, in
segments (SEGMENTS below):

  settle   coarse 32, fine 128, the Sigma-Delta line fd at 0: the DCO starts and its slow nodes settle
  fine1    fine 128 -> 129 (one binary unit on)
  fine16   fine 129 -> 145 (one thermometer group of 16 units on)
  sd4      fd's duty 0 -> 1/4 (the first-order Sigma-Delta's pattern 0001 on 5 ns ck200 cycles)
  coarse1  coarse 32 -> 31 (every coarse bit switches: the band step with the most plates moving)

The fine lines come from the logic's fine_dec (rtl/fine_dec.sv through Icarus Verilog, the DCO bench's
fine_table). While the DCO starts, vbf is held at its own operating-point level through 100 Ohm to a
10 nF capacitor that the operating point charges to it, and let go over 1 ns at T_HOLD: in steady
oscillation nothing draws dc current from vbf, so that is the level it settles to, and the hold only
spares the run the bias's slow recovery from the start-up's charge (failures, the DCO drifts after it
starts); every step comes after the hold is gone.

The frequency is read from the zero crossings of v(tp) - v(tn) (the DCO bench's crossings): the count
of crossings between the two ends of a window, each end interpolated between its neighbouring crossings,
over twice the window's length. Windows are whole Sigma-Delta periods (20 ns, or 60 ns for the levels
before a step and the settled ones), so a window holds the dithered mean; a straight-line fit of the
crossing times, the DCO bench's way, would weight the dither's phase. v(fp) and v(vbf) are averaged over
whole cycles of the tank within the window. While fd dithers, each of its edges lands at another phase
of the tank's cycle, and the 20 ns windows of sd4 and coarse1 read that as a beat of a few kHz.

For each step X it prints (one `name = number` line each):
  X_before_ghz    the frequency over the 60 ns before the step
  X_df_imm_khz    the change at five reference cycles: the 20 ns window that ends 50 ns after the step
  X_df_set_khz    the settled change: the last 60 ns of the segment (ending 1 ns before the next step)
  X_t_settle_ns   the time after the step from which every 20 ns window is within 2 % of the settled
                  change (the end of the last window outside it; 0 if none is)
  X_late_frac     (settled change - change at 50 ns) / settled change: the share that arrives late
  X_fp_mv, X_vbf_mv  how far v(fp) (the fine bank's inner node) and v(vbf) stand, in the window ending at 50 ns, from their
                  levels before the step, in mV
  X_fp_set_mv, X_vbf_set_mv  the same over the settled window
and fine_late_frac, the larger |X_late_frac| of the two fine-code steps (fine1, fine16), the figure of
review B (at most a tenth); settle_drift_khz, the frequency's change from the window 80-100 ns before the
first step to the one just before it (what is left of the start-up's drift); fp_level_v and vbf_level_v,
the levels before the first step. Writes dco_step_trace.csv (every 20 ns window of every step).
Any ngspice error, missing vector, window without steady oscillation or unparsed line exits non-zero.
"""
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import spicelib  # noqa: E402
import dco  # noqa: E402  (fine_table and crossings: the DCO bench's own readers)

BENCH = "dco_step"
dco.BENCH = BENCH     # so that the DCO bench's helpers fail under this bench's name

IB_CODE = 4           # the DCO current code of the loop bench (the register block's default is not built)
BAND = 32             # a mid band by code
FINE0 = 128
T_HOLD = 600e-9       # vbf held at its operating-point level for this long from the start (below)
G_HOLD = 1e-2         # the hold's conductance (100 Ohm) ...
C_HOLD = "10n"        # ... to a capacitor that the operating point charges to v(vbf)
W = 20e-9             # frequency window: whole Sigma-Delta periods (4 ck200 cycles of 5 ns)
T_IMM = 50e-9         # five reference cycles
T_CK200 = 5e-9
T_EDGE = 50e-12       # code-line edge
DT = 6e-12            # fixed step: 50 a cycle at 3.33 GHz (band 32 is 3.0-3.3 GHz over the corners)
SETTLE_PCT = 2.0
T_GUARD = 1e-9        # a window ends this long before the next step (its last crossing must not see it)
W_SET = 60e-9         # the windows before a step and of the settled change: three dither periods

FT = [f"ft{k}" for k in range(15)]
FB = [f"fb{k}" for k in range(4)]
CC = [f"c{k}" for k in range(6)]
IB = [f"ib{k}" for k in range(3)]

# (name, coarse, fine, Sigma-Delta pattern over 4 ck200 cycles, length) of each segment, in order.
# Lengths: the start-up's slow nodes are the fine bank's inner nodes (roughly 50-100 ns behind their
# bias resistors, read from the runs) and vbf (its 4 pF behind 35 kOhm, a few hundred ns with the
# inner nodes). A scratch run at ss with vbf held for 0.5 us and the first step at 0.7 us still
# drifted 2.3 kHz in 80 ns there, so the settle segment is 1 us with the hold for 0.6 us (drift left:
# 0.7 kHz at most in 80 ns over the corners with 69 kOhm). A fine step's tail has a fast
# part (the inner nodes) and a slow one (vbf): in that run, with 1 us segments, fine16 moved a further
# 0.7 % of its step between 0.5 and 0.9 us, so the fine steps are held 0.7 and 0.9 us; the Sigma-Delta
# step is a quarter of fine1, and the coarse step settled within 20 ns.
SEGMENTS = [
    ("settle", BAND, FINE0, (0, 0, 0, 0), 1000e-9),
    ("fine1", BAND, FINE0 + 1, (0, 0, 0, 0), 700e-9),
    ("fine16", BAND, FINE0 + 17, (0, 0, 0, 0), 900e-9),
    ("sd4", BAND, FINE0 + 17, (0, 0, 0, 1), 400e-9),
    ("coarse1", BAND - 1, FINE0 + 17, (0, 0, 0, 1), 200e-9),
]
FINE_STEPS = ("fine1", "fine16")


def die(msg):
    spicelib.die(BENCH, msg)


def log(msg):
    print(f"{BENCH}: {msg}", file=sys.stderr, flush=True)


def line_levels(fine_lines):
    """Every code line's level (0/1) as a list of (t, level) changes over the run; the segments' start
    times."""
    starts, t = [], 0.0
    for seg in SEGMENTS:
        starts.append(t)
        t += seg[4]
    tstop = t + 2 * W  # past the last window, so that it ends on the fixed step
    lines = {n: [] for n in FT + FB + CC + ["fd"]}
    for (name, coarse, fine, pattern, length), t0 in zip(SEGMENTS, starts):
        ft, fb = fine_lines[fine]
        for k, n in enumerate(CC):
            lines[n].append((t0, (coarse >> k) & 1))
        for k, n in enumerate(FT):
            lines[n].append((t0, ft[k]))
        for k, n in enumerate(FB):
            lines[n].append((t0, fb[k]))
        t1 = t0 + length
        j, tk = 0, t0
        while tk < t1 - 1e-15:
            lines["fd"].append((tk, pattern[j % 4]))
            j += 1
            tk = t0 + j * T_CK200
    return lines, starts, tstop


def pwl_source(name, changes, vdd, tstop):
    """A code line with T_EDGE edges (spicelib.pwl_bsource: a B-source's pwl sets no breakpoints, so the
    fixed step stays fixed)."""
    return spicelib.pwl_bsource(name, changes, vdd, tstop, T_EDGE, 4)


def save_names(cells):
    """The vectors the run writes: the tank, the fine bank's inner nodes as the netlist at hand names them
    (the schematic's xdco.xfine.fp, an extraction's xdco.xfine_fp) and vbf; and the name of fp's."""
    try:
        fp = "xdco." + spicelib.inner_net(cells, "dco", "xfine.fp")
        fn = "xdco." + spicelib.inner_net(cells, "dco", "xfine.fn")
    except KeyError as e:
        die(str(e))
    return ["v(tp)", "v(tn)", f"v({fp})", f"v({fn})", "v(vbf)"], f"v({fp})"


def deck(env, lines, tstop, save):
    vdd = env["vdd"]
    ibs = "\n".join(f"V{n} {n} 0 dc {vdd if (IB_CODE >> k) & 1 else 0}" for k, n in enumerate(IB))
    src = "\n".join(pwl_source(n, ch, vdd, tstop) for n, ch in lines.items())
    return f"""* DCO code-step bench: fine by 1 and 16, the Sigma-Delta duty by 1/4, coarse by one band
.include {env['header']}
.include {env['netlist']}
{spicelib.trunk_include(BENCH)}Vdd vdd 0 dc {{vdd}}
* bias and DCO on one enable (pll_top's bias_en and dco_en); fast 0: the mirror-gate filter's bypass open,
* the product's state from band search on
Ven en 0 dc {{vdd}}
Vfast fast 0 dc 0
Xbias en ibias ibias_cml vbf vdd 0 bias
* the coil lands on the drawn trunks (dco_trunk: their resistance, from the layout)
Xcoil lp ln lct 0 coil_pi
Xtrunk lp ln lct tp tn ct dco_trunk
Xdco tp tn ct en ib0 ib1 ib2 ibias fast {' '.join(CC)} {' '.join(FT)} {' '.join(FB)} fd vbf vdd 0 dco
Xbuf tp tn ck vdd 0 dco_buf
Xcml tp tn outp outn ibias_cml vdd 0 cml_buf
Coutp outp 0 200f
Coutn outn 0 200f
{ibs}
{src}
* the bias's slow node held at its own operating-point level while the DCO starts (see T_HOLD), then
* let go over 1 ns: Chold charges to v(vbf) in the operating point and takes up the start-up's charge
Bhold vbf vhold I = pwl(time, 0, {G_HOLD}, {T_HOLD:.6e}, {G_HOLD}, {T_HOLD + 1e-9:.6e}, 0, {tstop + 1e-6:.6e}, 0) * (v(vbf) - v(vhold))
Chold vhold 0 {C_HOLD}
* start-up kick: a 1 mA, 100 ps current pulse across the tank
Ikick tn tp pulse(0 1m 0.1n 10p 10p 100p 1)
.option method=trap itl4=50
.control
set num_threads=1
set filetype=binary
save {' '.join(save)}
tran {DT:.4e} {tstop:.6e} 0 {DT:.4e}
write dco_step.raw {' '.join(save)}
.endc
.end
"""


def window(raw, tc, t0, t1, what, regular=True, fixed=True):
    """The mean frequency over [t0, t1) and the means of v(fp) and v(vbf) over whole cycles in it.
    The frequency is the count of zero crossings of v(tp) - v(tn) between t0 and t1, each end
    interpolated between its two neighbouring crossings, over twice the time: with the window a whole
    number of Sigma-Delta periods this is the dithered mean, where a straight-line fit of the crossing
    times would weight the dither's phase. The simulator's step must be the fixed one there (with
    `fixed`; the window that holds a code edge is let off), and with `regular` every two successive half periods must agree within 5 % (the window that holds a step
    holds its switching transient too: a coarse step's first half period at ff is 7 % long)."""
    t = raw["time"]
    m = (t >= t0) & (t < t1)
    d = np.diff(t[m])
    if len(d) == 0 or (fixed and np.max(np.abs(d - DT)) > 1e-3 * DT):
        die(f"{what}: time step not fixed at {DT:.3e} s in [{t0:.3e}, {t1:.3e})")
    c = tc[(tc >= t0) & (tc < t1)]
    if len(c) < 16:
        die(f"{what}: only {len(c)} crossings in [{t0:.3e}, {t1:.3e}): no steady oscillation")
    hp = np.diff(c)
    pair = hp[:-1] + hp[1:]
    if regular and pair.max() > 1.05 * pair.min():
        die(f"{what}: irregular crossings in [{t0:.3e}, {t1:.3e})")
    i0 = np.searchsorted(tc, t0)
    i1 = np.searchsorted(tc, t1)
    if i0 < 1 or i1 >= len(tc):
        die(f"{what}: no crossing before {t0:.3e} or after {t1:.3e}")
    k = np.arange(len(tc), dtype=float)
    phase = np.interp([t0, t1], tc[i0 - 1:i1 + 1], k[i0 - 1:i1 + 1])
    f = (phase[1] - phase[0]) / (2.0 * (t1 - t0))
    # levels over whole cycles: from the first crossing to the last one of the same direction
    a, b = c[0], c[-1] if (len(c) - 1) % 2 == 0 else c[-2]
    mm = (t >= a) & (t <= b)
    lv = [np.trapezoid(raw[v][mm], t[mm]) / (t[mm][-1] - t[mm][0]) for v in ("v(fp)", "v(vbf)")]
    return f, lv[0], lv[1]


def analyse(raw, starts, run_dir):
    """The figures of each step from the run's raw data; writes dco_step_trace.csv."""
    tc = dco.crossings(raw["time"], raw["v(tp)"] - raw["v(tn)"])

    # the start-up's drift left at the first step
    ts = starts[1]
    f_a = window(raw, tc, ts - T_GUARD - 5 * W, ts - T_GUARD - 4 * W, "settle")[0]
    f_b = window(raw, tc, ts - T_GUARD - W, ts - T_GUARD, "settle")[0]
    out = [("settle_drift_khz", (f_b - f_a) / 1e3, "{:.2f}")]
    trace = ["step,t_after_ns,f_hz,vfp_v,vbf_v"]
    late = {}
    out += [("fp_level_v", window(raw, tc, ts - T_GUARD - W_SET, ts - T_GUARD, "settle")[1], "{:.5f}"),
            ("vbf_level_v", window(raw, tc, ts - T_GUARD - W_SET, ts - T_GUARD, "settle")[2], "{:.5f}")]
    for (name, *_, t_seg), ts in zip(SEGMENTS[1:], starts[1:]):
        f0, fp0, vb0 = window(raw, tc, ts - T_GUARD - W_SET, ts - T_GUARD, name)
        f_i, fp_i, vb_i = window(raw, tc, ts + T_IMM - W, ts + T_IMM, name)
        n_win = int((t_seg - T_GUARD) / W + 1e-6)
        fs = []
        for j in range(n_win):
            a = ts + j * W
            # the first window holds the code edge itself: its crossings may be irregular, and on the
            # drawn block's extraction the simulator shortens its step at a coarse edge (every plate's
            # coupling moves at once); that window only draws the trace and t_settle, no row's figure
            fj, fpj, vbj = window(raw, tc, a, a + W, name, regular=j > 0, fixed=j > 0)
            fs.append((a + W - ts, fj))
            trace.append(f"{name},{(a + W / 2 - ts) * 1e9:.1f},{fj:.3f},{fpj:.6f},{vbj:.6f}")
        f_s, fp_s, vb_s = window(raw, tc, ts + t_seg - T_GUARD - W_SET, ts + t_seg - T_GUARD, name)
        d_set, d_imm = f_s - f0, f_i - f0
        if d_set == 0.0:
            die(f"{name}: no settled change")
        t_set = 0.0
        for t_end, fj in fs:
            if abs(fj - f_s) > SETTLE_PCT / 100.0 * abs(d_set):
                t_set = t_end
        frac = (d_set - d_imm) / d_set
        late[name] = frac
        out += [(f"{name}_before_ghz", f0 / 1e9, "{:.6f}"),
                (f"{name}_df_imm_khz", d_imm / 1e3, "{:.2f}"),
                (f"{name}_df_set_khz", d_set / 1e3, "{:.2f}"),
                (f"{name}_t_settle_ns", t_set * 1e9, "{:.0f}"),
                (f"{name}_late_frac", frac, "{:.4f}"),
                (f"{name}_fp_mv", (fp_i - fp0) * 1e3, "{:.3f}"),
                (f"{name}_vbf_mv", (vb_i - vb0) * 1e3, "{:.3f}"),
                (f"{name}_fp_set_mv", (fp_s - fp0) * 1e3, "{:.3f}"),
                (f"{name}_vbf_set_mv", (vb_s - vb0) * 1e3, "{:.3f}")]
        log(f"{name}: before {f0 / 1e9:.6f} GHz, at 50 ns {d_imm / 1e3:+.2f} kHz, settled "
            f"{d_set / 1e3:+.2f} kHz, within {SETTLE_PCT:g} % after {t_set * 1e9:.0f} ns; v(fp) "
            f"{fp0:.5f} -> {fp_i:.5f} -> {fp_s:.5f} V, v(vbf) {vb0:.5f} -> {vb_i:.5f} -> {vb_s:.5f} V")
    with open(os.path.join(run_dir, "dco_step_trace.csv"), "w") as f:
        f.write("\n".join(trace) + "\n")
    out.append(("fine_late_frac", max(abs(late[n]) for n in FINE_STEPS), "{:.4f}"))
    return out


def main():
    t_all = time.time()
    env = spicelib.signoff_env(BENCH)
    run_dir = env["dir"]
    text = open(env["netlist"]).read()
    cells = spicelib.parse_subckts(text)
    for c in ("coil_pi", "dco", "dco_buf", "cml_buf", "bias"):
        if c not in cells:
            die(f"the netlist has no subckt {c}")
    save, fp_vec = save_names(cells)
    fine_lines = dco.fine_table(run_dir)
    lines, starts, tstop = line_levels(fine_lines)
    path = os.path.join(run_dir, "dco_step.sp")
    with open(path, "w") as f:
        f.write(deck(env, lines, tstop, save))
    t0 = time.time()
    spicelib.run_ngspice(BENCH, path, os.path.join(run_dir, "dco_step.log"))
    log(f"transient of {tstop * 1e9:.0f} ns: {time.time() - t0:.0f} s")
    raw = spicelib.read_raw(BENCH, os.path.join(run_dir, "dco_step.raw"))
    for v in ["time"] + save:
        if v not in raw:
            die(f"vector {v} missing from the raw file")
    raw["v(fp)"] = raw[fp_vec]
    for name, v, fmt in analyse(raw, starts, run_dir):
        print(f"{name} = {fmt.format(v)}")
    log(f"done in {time.time() - t_all:.0f} s (corner {env['corner']})")


if __name__ == "__main__":
    main()
