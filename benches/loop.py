#!/usr/bin/env python3
"""loop: the blocks measured at the corner, then the phase-domain model (specification, rows lock_time,
jitter and loop_bandwidth; architecture, Model).

Everything at the corner of $SIGNOFF_HEADER with the cells of $SIGNOFF_NETLIST, every deck, raw file and
log in $SIGNOFF_DIR, one thread an ngspice run. Steps 2 and 3 run as three chains (the DCO's tables, the
noise bench, the detector's threshold), as many at once as the machine has idle cores
(spicelib.idle_workers), each one ngspice run at a time; none reads another's results. In order:

 1. The product's settings: rtl/regs.sv's register defaults (the localparams D_CTRL .. D_MFINE; the
    register map is in that file's header). The DCO's current code is CTRL's ib field, the band search's
    windows and settle count SEARCH's, the gears GEAR0..GEAR2, T0 and T1, the lock window WIN, LTHR,
    LOLTHR, CSTEP and the presets. SEARCH's fields are read from regs.sv's `assign NAME = r[1][HI:LO];`
    lines: [1:0] the window of the last two trials and code 0's extra count, [3:2] (where regs.sv has
    it) the window of the first four trials (design review of the loop at every corner, T9; without
    that field every trial takes [1:0]'s window), and the field named settle. A localparam missing or
    unparsed, or a SEARCH field not one of these, stops the bench.
 2. The DCO's band table (benches/dco.py's DUT, code-line drivers, fine-code decoder, crossings and
    window fit; the current code is the product's, not the DCO bench's sweep code):
      run "loop_bands": every coarse code 0..63 at fine 128, the code the band search counts at (it can
          visit any coarse code): T_SEG a code (T_SEG_LONG where four or more coarse bits
          change), the frequency fitted over its last W_SEG (W_SEG_LONG).
      run "loop_kfine": the N_NEAR bands nearest 3.2 GHz at fine 64 and at fine 192 (fine settled
          T_FINE_SETTLE after each change of the fine code); K_fine(c) = (f(c, 64) - f(c, 192)) / 128,
          the slope over the codes the loop uses after a search. The band nearest 3.2 GHz is also
          stepped 64 -> 80 and watched T_STEP_WATCH in 5 ns windows: f(t) = f_set + (f_0 - f_set)
          exp(-t / tau), f_set the last 30 ns of the watch, tau up to the watch, fitted to them gives the
          fine bank's slow part (design review of the first loop, B) as the model carries it,
          slow_frac = (f_set - f_0) / (f_set - f_before) (negative: an overshoot), slow_tau = tau;
          step_late_frac is the largest part of the step still to come after five reference cycles.
    The model's DCO (model.lock.Dco) is the straight line through f(c, 128) with slope K_fine(c); a band
    not in the kfine run takes the K_fine of the measured band nearest in frequency times (f / f_near)^3
    (a fixed capacitance step moves f as f^3; stated, not measured there). Written as loop_dco.json.
 3. The noise sources: benches/noise.py's main() in this run folder (its figures go to
    noise_figures.txt here, its noise_sources.json is read with model.linear.sources_from_noise_json).
    The detector's noise sigma_det is the in-loop sources' rms added in quadrature (the edge noise at the
    detector's input, a decision); the free-running DCO's noise is the sum of its sources' time-error
    spectra (model.linear.dco_spectrum), the one the jitter integrates: the lock runs draw each seed's
    DCO time error, cycle by cycle, from it (model.lock, Dco.noise; design review of the loop at every
    corner, T7). For the record, dco_dx_rms_fs is the rms of that time error's change a reference cycle
    (the spectrum times 4 sin^2(pi f T) over the generator's bins).
    The detector's offset: the threshold search of benches/blocks.py's bbpd_checks() on its own runs
    (measure_detector: the divider-edge time against the ck edge at which bb flips, the mean of the
    two after a 0 and after a 1; their difference, the hysteresis, is not in the model and is printed
    beside it).
 4. The model: model.lock.seed_run for each of SEEDS, fixed seeds, from reset (BIAS, DCO_START, the band
    search on the measured table, ALIGN with its phase error, the seeds spread over model.lock's ALIGN
    range of -1.0 to +2.5 ns, the gears), N_CYCLES reference cycles after the load edge, the DCO with its
    noise drawn from the measured spectrum. The time from reset follows rtl/seq.sv's and
    rtl/band_search.sv's edges (model.lock.Sequence), each trial's window SEARCH's. A lock time over
    seeds is a figure only when every seed locks (design review of the loop at every corner, T6): lock_time_us, the worst seed, is
    printed only then. Otherwise it is not printed, so the row fails; stderr gives each failing seed,
    its band and where it stood (the held-lock rule's failed test, or no rise; the flag, gear, lol,
    cal_fail, coarse state and fine word at the run's last cycle), and lock_time_locked_max_us gives
    the worst of the seeds that did lock, for the record. The bench still exits 0 then: its simulations
    ran; it exits non-zero only when a simulation or a measurement fails.
    The design review's cases on the same table (with its noise), settings and detector (model/cases.py), for the
    record: R2, each seed's band-search residual f(band, 128) - 3.2 GHz, the worst |residual| against
    the fine bank's least half range over the bands found; R10, a 12 MHz ramp in 100 us, and S2, a
    24 MHz ramp in 100 us, each from the cycle after the lock rule held on the first seed that locked,
    once slowing and once speeding the DCO; each figure the worse of the two (lock held in both, lol in
    either, the fewer walks).
    model.linear with sigma solved self-consistently at the last gear (GEAR2): bandwidth_mhz at
    K_bb = sqrt(2/pi)/sigma, jitter_rms_ps over 10 kHz-50 MHz, and each source's share j_<source>_ps
    (the noise bench's sources, the Sigma-Delta, the sign's rest q and the word's truncation).

Prints (`name = number`): lock_time_us (only when every seed locks), jitter_rms_ps, bandwidth_mhz,
j_<source>_ps for each source; and, for the record, seeds_locked, lock_time_locked_max_us (when a seed
locked), lock_time_median_us (when every seed locked), search_residual_mhz, fine_half_range_mhz (R2),
drift_lock_held, drift_walks, drift_lol (R10), walk24_lock_held, walk24_walks, walk24_lol (S2; the walks
and lol figures only when a seed locked), sigma_loop_ps (the solved sigma), k_bb_per_ps,
phase_margin_deg, sigma_det_ps, detector_offset_ps, detector_hysteresis_ps, dco_dx_rms_fs, k_fine_khz
(the band nearest 3.2 GHz), band_3g2, f_band_3g2_ghz, band_step_codes, slow_frac, slow_tau_ns,
step_late_frac. The log gives the run time, and the noise part's wall time.
"""
import concurrent.futures
import contextlib
import importlib.util
import io
import json
import math
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import spicelib  # noqa: E402
from model import cases, linear, lock, noise  # noqa: E402
from model.logic import Settings  # noqa: E402

BENCH = "loop"
REGS_SV = os.path.join(ROOT, "rtl", "regs.sv")
F_TARGET = lock.F_OUT            # 3.2 GHz

# run "loop_bands"
T_START = 150e-9      # first code: start-up and the fine bank's settling at fine 128
T_SEG = 12e-9         # a coarse code: on the extraction with its resistors unmerged (design review, Review of the
                      # drawn DCO, V1) the coarse step settles with a time constant of about 2 ns
W_SEG = 4e-9          # fitted over the last 4 ns of it (8-12 ns after the switch)
T_SEG_LONG = 20e-9    # a code where four or more coarse bits change (8, 16, ... 56): the largest steps, still
W_SEG_LONG = 10e-9    # 0.3 (tt) to 1.1 MHz (ss) from settled 8-12 ns after the switch; fitted over 10-20 ns
T_GUARD = 50e-12      # a window ends this long before the next switch
DT_BANDS = 5e-12      # the DCO bench's band step: 1/50 of a 4 GHz cycle
# run "loop_kfine"
N_NEAR = 7            # bands nearest 3.2 GHz at fine 64 and 192
FINE_LO, FINE_HI = 64, 192
FINE_STEP = 16        # the slow-part step, 64 -> 80
T_FINE_START = 250e-9  # start-up at fine 64
T_FINE_SETTLE = 250e-9  # after a fine change: the slow part settles within 2 % in about 200 ns (dco_step)
T_BAND_NEAR = 24e-9   # a band at a fixed fine code
W_BAND_NEAR = 10e-9
T_BACK = 60e-9        # back to the band nearest 3.2 GHz before the step
T_STEP_WATCH = 300e-9
W_STEP = 5e-9         # windows of the step's response
TAU_GRID = np.geomspace(5e-9, 300e-9, 61)  # the slow part's time constant, searched
# noise and model
SEEDS = range(1, 21)
N_CYCLES = 4000       # reference cycles after the load edge: 40 us, twice the row's limit


def die(msg):
    spicelib.die(BENCH, msg)


def log(msg):
    print(f"{BENCH}: {msg}", file=sys.stderr, flush=True)


def load_bench(name, file):
    """Another bench's module, by its path (benches/dco.py beside the folder benches/dco/)."""
    path = os.path.join(HERE, file)
    if not os.path.isfile(path):
        die(f"missing {path}")
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ---------------------------------------------------------------- 1. the register defaults
REG_NAMES = ("D_CTRL", "D_SEARCH", "D_GEAR0", "D_GEAR1", "D_GEAR2", "D_T0", "D_T1", "D_WIN", "D_LTHR",
             "D_LOLTHR", "D_CSTEP", "D_MCOARSE", "D_MFINE")


def read_regs(path=REGS_SV):
    """The localparams D_* of regs.sv as integers. Exits non-zero when one is missing or unparsed."""
    if not os.path.isfile(path):
        die(f"missing {path}")
    text = re.sub(r"//[^\n]*", "", open(path).read())
    m = re.search(r"localparam\s*\[7:0\]\s*(.*?);", text, re.S)
    if not m:
        die(f"{path}: no `localparam [7:0] ...;` of register defaults")
    vals = {}
    for item in m.group(1).split(","):
        p = re.fullmatch(r"\s*(D_\w+)\s*=\s*8'([hd])([0-9a-fA-F_]+)\s*", item)
        if not p:
            die(f"{path}: unparsed register default {item.strip()!r}")
        vals[p.group(1)] = int(p.group(3).replace("_", ""), 16 if p.group(2) == "h" else 10)
    missing = [k for k in REG_NAMES if k not in vals]
    if missing:
        die(f"{path}: register defaults missing: {', '.join(missing)}")
    for k, v in vals.items():
        if not 0 <= v <= 255:
            die(f"{path}: {k} = {v} is not 8 bits")
    return vals


W_SEL = (64, 128, 256, 256)    # a SEARCH window field's codes (rtl/band_search.sv)


def search_fields(path=REGS_SV):
    """SEARCH's fields from regs.sv's `assign NAME = r[1][HI:LO];` lines: {"window": (1, 0),
    "window_early": (3, 2) where regs.sv has it, "settle": (HI, LO)}. Exits non-zero on a field it does
    not know or when the window or settle field is missing."""
    text = re.sub(r"//[^\n]*", "", open(path).read())
    out = {}
    for name, hi, lo in re.findall(r"assign\s+(\w+)\s*=\s*r\[1\]\[(\d+):(\d+)\]\s*;", text):
        hi, lo = int(hi), int(lo)
        if "settle" in name:
            out["settle"] = (hi, lo)
        elif (hi, lo) == (1, 0):
            out["window"] = (hi, lo)
        elif (hi, lo) == (3, 2):
            out["window_early"] = (hi, lo)
        else:
            die(f"{path}: SEARCH field {name} = r[1][{hi}:{lo}] is not one the bench knows")
    for k in ("window", "settle"):
        if k not in out:
            die(f"{path}: no SEARCH {k} field (`assign NAME = r[1][HI:LO];`)")
    return out


def field(v, hi_lo):
    hi, lo = hi_lo
    return (v >> lo) & ((1 << (hi - lo + 1)) - 1)


def settings_from_regs(r, fields=None):
    """-> (model.logic.Settings, model.lock.Sequence, the DCO's current code), as regs.sv maps them;
    fields: SEARCH's (search_fields())."""
    st = Settings(kp0=r["D_GEAR0"] & 15, ki0=r["D_GEAR0"] >> 4, kp1=r["D_GEAR1"] & 15, ki1=r["D_GEAR1"] >> 4,
                  kp2=r["D_GEAR2"] & 15, ki2=r["D_GEAR2"] >> 4, gear0_cycles=r["D_T0"],
                  gear1_cycles=r["D_T1"], lock_window=r["D_WIN"] or 256, lock_thr=r["D_LTHR"] & 0x7F,
                  lol_thr=r["D_LOLTHR"], coarse_step=r["D_CSTEP"], preset_coarse=r["D_MCOARSE"] & 63,
                  preset_fine=r["D_MFINE"])
    fields = search_fields() if fields is None else fields
    w = W_SEL[field(r["D_SEARCH"], fields["window"])]
    w_early = W_SEL[field(r["D_SEARCH"], fields["window_early"])] if "window_early" in fields else w
    seq = lock.Sequence(window=w, window_early=w_early, settle=field(r["D_SEARCH"], fields["settle"]))
    return st, seq, (r["D_CTRL"] >> 4) & 7


# ---------------------------------------------------------------- 2. the DCO
def dco_deck(dcob, env, title, schedule, tstop, dt, fine_lines, ib):
    """A transient of the DCO bench's DUT (dco.top: the DCO with its loads) at current code ib, the code
    lines following schedule [(t0, (coarse, fine))] through dco.pwl_sources."""
    vdd = env["vdd"]

    def level(name, state):
        coarse, fine = state
        if name.startswith("c"):
            return (coarse >> int(name[1:])) & 1
        ft, fb = fine_lines[fine]
        return ft[int(name[2:])] if name.startswith("ft") else fb[int(name[2:])]

    lines = dcob.pwl_sources(schedule, vdd, dcob.FT + dcob.FB + dcob.CC, level)
    ibs = "\n".join(f"V{n} {n} 0 dc {vdd if (ib >> k) & 1 else 0}" for k, n in enumerate(dcob.IB))
    return f"""* loop bench: {title}, the DCO at current code {ib}
{dcob.top(env)}
{ibs}
{lines}
* start-up kick across the tank
Ikick tn tp pulse(0 1m 0.1n 10p 10p 100p 1)
.option method=trap itl4=50 klu
.control
set num_threads=1
set filetype=binary
save v(tp) v(tn)
tran {dt:.4e} {tstop:.6e} 0 {dt:.4e}
write dco_{title}.raw v(tp) v(tn)
.endc
.end
"""


def run_dco(dcob, env, title, schedule, tstop, dt, fine_lines, ib):
    """Run one DCO transient; -> (time vector, zero crossings of v(tp) - v(tn))."""
    deck = dco_deck(dcob, env, title, schedule, tstop, dt, fine_lines, ib)
    dcob.run_ngspice(deck, title, env["SIGNOFF_DIR"])
    raw = dcob.read_raw(os.path.join(env["SIGNOFF_DIR"], f"dco_{title}.raw"))
    t = raw.get("time")
    if t is None:
        die(f"{title}: no time vector")
    if t[-1] < tstop * (1 - 1e-9):
        die(f"{title}: the transient ended at {t[-1]:.4e} s, not {tstop:.4e} s")
    return t, dcob.crossings(t, dcob.vec(raw, "tp", title) - dcob.vec(raw, "tn", title))


def window(dcob, t, tc, t0, t1, dt, what):
    dcob.check_step(t, t0, t1, dt, what)
    return dcob.window_freq(tc, t0, t1, what)


def measure_bands(dcob, env, fine_lines, ib):
    """f(c, 128) of every coarse code."""
    sched, wins, t = [], [], 0.0
    for c in range(64):
        seg, w = (T_START, W_SEG_LONG) if c == 0 else (T_SEG_LONG, W_SEG_LONG) if c % 8 == 0 else (T_SEG, W_SEG)
        sched.append((t, (c, 128)))
        wins.append((c, t + seg - w - T_GUARD, t + seg - T_GUARD))
        t += seg
    tt, tc = run_dco(dcob, env, "loop_bands", sched, t, DT_BANDS, fine_lines, ib)
    return np.array([window(dcob, tt, tc, a, b, DT_BANDS, f"loop_bands: band {c} fine 128")
                     for c, a, b in wins])


def measure_kfine(dcob, env, fine_lines, ib, f128):
    """K_fine of the N_NEAR bands nearest 3.2 GHz, and the slow part of a fine step in the nearest."""
    near = [int(c) for c in np.argsort(abs(f128 - F_TARGET))[:N_NEAR]]
    b0, others = near[0], sorted(near[1:])
    fmax = float(max(f128[c] for c in near)) * 1.05          # fine 64 sits above fine 128
    dt = min(np.floor(1.0 / (dcob.STEPS_PER_CYCLE * fmax) / 1e-14) * 1e-14, 6.25e-12)
    sched, wins, t = [], {}, 0.0

    def seg(state, length, key=None, w=W_BAND_NEAR):
        nonlocal t
        sched.append((t, state))
        if key is not None:
            wins[key] = (t + length - w - T_GUARD, t + length - T_GUARD)
        t += length
        return t - length

    seg((b0, FINE_LO), T_FINE_START, (b0, FINE_LO, "start"))
    for c in others:
        seg((c, FINE_LO), T_BAND_NEAR, (c, FINE_LO))
    seg((b0, FINE_LO), T_BACK, (b0, FINE_LO), w=30e-9)
    t_step = seg((b0, FINE_LO + FINE_STEP), T_STEP_WATCH, (b0, FINE_LO + FINE_STEP), w=30e-9)
    seg((b0, FINE_HI), T_FINE_SETTLE, (b0, FINE_HI))
    for c in others:
        seg((c, FINE_HI), T_BAND_NEAR, (c, FINE_HI))
    tt, tc = run_dco(dcob, env, "loop_kfine", sched, t, dt, fine_lines, ib)
    f = {k: window(dcob, tt, tc, a, b, dt, f"loop_kfine: band {k[0]} fine {k[1]}") for k, (a, b) in wins.items()}
    k_fine = {c: (f[(c, FINE_LO)] - f[(c, FINE_HI)]) / (FINE_HI - FINE_LO) for c in near}
    for c in near:
        if not k_fine[c] > 0:
            die(f"loop_kfine: band {c}: f(64) {f[(c, FINE_LO)]:.6e} Hz is not above f(192) {f[(c, FINE_HI)]:.6e} Hz")
    log(f"band {b0} (nearest 3.2 GHz): fine 64 {f[(b0, FINE_LO, 'start')] / 1e9:.6f} GHz at the start and "
        f"{f[(b0, FINE_LO)] / 1e9:.6f} after the other bands")
    # the step 64 -> 80: windows of W_STEP over T_STEP_WATCH
    starts = t_step + 0.5e-9 + W_STEP * np.arange(int((T_STEP_WATCH - 31e-9) // W_STEP))
    tw = starts + W_STEP / 2 - t_step
    fw = np.array([window(dcob, tt, tc, a, a + W_STEP, dt, f"loop_kfine: step window at {a * 1e9:.1f} ns")
                   for a in starts])
    f_before, f_after = f[(b0, FINE_LO)], f[(b0, FINE_LO + FINE_STEP)]

    f0, tau, resid = fit_settling(tw, fw, f_after)
    fs = f_after
    late = tw >= 5 * lock.T_REF
    late_frac = float(np.max(np.abs(fw[late] - fs)) / abs(fs - f_before))
    slow_frac = (fs - f0) / (fs - f_before)
    log(f"fine step {FINE_LO} -> {FINE_LO + FINE_STEP} in band {b0}: {(f0 - f_before) / 1e3:+.1f} kHz at once, "
        f"{(fs - f_before) / 1e3:+.1f} kHz settled, tau {tau * 1e9:.1f} ns, fit residual {resid / 1e3:.1f} kHz "
        f"rms; the largest part still to come after five reference cycles {late_frac:.4f} of the step; "
        f"responses (kHz from settled) " + " ".join(f"{x / 1e3:.1f}" for x in fw[::4] - fs) + "; K_fine from it "
        f"{(f_before - fs) / FINE_STEP / 1e3:.1f} kHz, from 64/192 {k_fine[b0] / 1e3:.1f} kHz")
    return k_fine, f, slow_frac, tau, late_frac


def fit_settling(t, f, f_set):
    """f(t) = f_set + (f_0 - f_set) exp(-t / tau), f_set the settled window's reading: for each tau of a log
    grid up to the watch the amplitude is linear; the tau of least residual wins. -> (f_0, tau, rms residual)"""
    best = None
    for tau in TAU_GRID:
        e = np.exp(-t / tau)
        c = float(np.dot(e, f - f_set) / np.dot(e, e))
        r = float(np.sqrt(np.mean((f_set + c * e - f) ** 2)))
        if best is None or r < best[2]:
            best = (f_set + c, float(tau), r)
    return best


def model_dco(f128, k_near, slow_frac, slow_tau):
    """The model's DCO: the line through f(c, 128) with slope K_fine(c); unmeasured bands scaled by f^3."""
    k = np.empty(64)
    measured = sorted(k_near)
    for c in range(64):
        if c in k_near:
            k[c] = k_near[c]
        else:
            m = min(measured, key=lambda x: abs(f128[x] - f128[c]))
            k[c] = k_near[m] * (f128[c] / f128[m]) ** 3
    f0 = f128 + 128 * k
    f255 = f128 - 127 * k
    return lock.Dco(f0, f255, slow_frac=slow_frac, slow_tau_s=slow_tau, source="loop bench"), k


# ---------------------------------------------------------------- 3. noise and detector
def measure_noise(noiseb, env):
    """benches/noise.py's bench in this folder; -> (its sources in model.linear's form, its figures)."""
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        noiseb.main()
    text = buf.getvalue()
    with open(os.path.join(env["SIGNOFF_DIR"], "noise_figures.txt"), "w") as fh:
        fh.write(text)
    figs = {}
    for ln in text.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", ln)
        if not m:
            die(f"noise: unparsed line {ln!r}")
        figs[m.group(1)] = float(m.group(2))
    path = os.path.join(env["SIGNOFF_DIR"], "noise_sources.json")
    if not os.path.isfile(path):
        die(f"noise: no {path}")
    try:
        sources = linear.sources_from_noise_json(path)
    except (KeyError, ValueError) as exc:
        die(f"noise: {path}: {exc}")
    return sources, figs, json.load(open(path))


def dco_dx_rms_s(spectrum):
    """rms of the DCO's time error's change a reference cycle, x_(k+1) - x_k, as the lock runs draw it:
    sum over the generator's bins of S_x(f_m) 4 sin^2(pi f_m T) / (N T) (model.noise.time_error_sequence)."""
    big = noise.N_SHAPE_MIN
    f = np.arange(1, big // 2 + 1) / (big * lock.T_REF)
    w = np.full(f.shape, 1.0)
    w[-1] = 0.5
    s_dx = spectrum(f) * 4 * np.sin(np.pi * f * lock.T_REF) ** 2
    return math.sqrt(float(np.sum(s_dx * w)) / (big * lock.T_REF))


THR_SPAN = 10e-12      # the threshold searched within +-10 ps (blocks.py: +-40 ps; the threshold sits within
THR_STEPS = 7          # 1.5 ps of 0 at every corner): 7 steps give blocks.py's resolution, 0.16 ps


def measure_detector(blocksb):
    """The detector's threshold after a 0 and after a 1 decision, with benches/blocks.py's runs
    (pd_cycles: ideal edges through its drivers, 0.5 ps step): its calibration run (the drivers' skew),
    then its bisection, THR_STEPS runs of four cycles each (a divider edge 50 ps late, a probe, one 50 ps
    early, a probe) on the asked edge times within +-THR_SPAN, the figure the measured edge times midway
    between the last probes either side. bbpd_checks' threshold search at its resolution, from a
    narrower start (a threshold outside it stops the bench), without its decision, supply-current and
    regeneration (tau) runs, which the loop does not use (the blocks bench makes those).
    -> (threshold, hysteresis) in s: the mean of the two, and after-1 less after-0."""
    base, _ = blocksb.pd_cycles("cal", [0.0, 0.0])
    skew = base[1][0]
    lo, hi = [-THR_SPAN, -THR_SPAN], [THR_SPAN, THR_SPAN]
    m_lo, m_hi = [None, None], [None, None]
    for _ in range(THR_STEPS):
        mid = [(a + b) / 2 for a, b in zip(lo, hi)]
        r1, _ = blocksb.pd_cycles("thr", [50e-12 - skew, mid[0] - skew, -50e-12 - skew, mid[1] - skew])
        if r1[0][1] != 0 or r1[2][1] != 1:
            die("detector threshold run: a 50 ps edge was decided wrongly")
        for h in (0, 1):
            if r1[2 * h + 1][1] == 1:
                lo[h], m_lo[h] = mid[h], r1[2 * h + 1][0]
            else:
                hi[h], m_hi[h] = mid[h], r1[2 * h + 1][0]
    if None in m_lo or None in m_hi:
        die(f"detector threshold: the search did not find both sides within +-{THR_SPAN * 1e12:.0f} ps")
    thr = [(a + b) / 2 for a, b in zip(m_lo, m_hi)]
    if not all(np.isfinite(thr)):
        die("detector threshold: not a number")
    log(f"detector: threshold {thr[0] * 1e12:+.2f} ps after a 0 decision, {thr[1] * 1e12:+.2f} ps after a 1")
    return (thr[0] + thr[1]) / 2, thr[1] - thr[0]


# ---------------------------------------------------------------- 4. the model
def fig_name(src):
    return "j_" + re.sub(r"_+", "_", re.sub(r"[^a-z0-9]+", "_", re.sub(r"\(.*?\)", "", src.lower()))).strip("_") + "_ps"


def timed(fn, *args):
    """fn(*args) and its wall time in s."""
    t1 = time.time()
    out = fn(*args)
    return out, time.time() - t1


def measure_dco(dcob, env, fine_lines, ib):
    """The runs "loop_bands" and then "loop_kfine" on the bands found.
    -> (f128, k_near, fk, slow_frac, slow_tau, late_frac)"""
    t1 = time.time()
    f128 = measure_bands(dcob, env, fine_lines, ib)
    log(f"bands at fine 128: {f128[0] / 1e9:.4f} (band 0) .. {f128[63] / 1e9:.4f} GHz (band 63), "
        f"{time.time() - t1:.0f} s")
    if np.any(np.diff(f128) >= 0):
        bad = [c for c in range(63) if f128[c + 1] >= f128[c]]
        log(f"note: bands not falling with the code at {bad} (the model takes the table as measured)")
    t1 = time.time()
    k_near, fk, slow_frac, slow_tau, late_frac = measure_kfine(dcob, env, fine_lines, ib, f128)
    log(f"K_fine near 3.2 GHz: " + ", ".join(f"band {c} {k_near[c] / 1e3:.1f} kHz" for c in sorted(k_near))
        + f"; {time.time() - t1:.0f} s")
    return f128, k_near, fk, slow_frac, slow_tau, late_frac


def main():
    t_all = time.time()
    regs = read_regs()
    st, seq, ib = settings_from_regs(regs)
    log(f"regs.sv defaults: {st.as_dict()}, search windows {seq.window_early} (bits 5-2) and {seq.window} (bits "
        f"1-0, code 0) settle {seq.settle}, current code {ib}")
    dcob = load_bench("dco_bench", "dco.py")
    env = dcob.environment()
    cells = dcob.subckts(env["SIGNOFF_NETLIST"])
    for c in ("coil_pi", "dco", "dco_buf", "cml_buf", "bias", "ref_rx", "div2_tspc", "div8", "bbpd"):
        if c not in cells:
            die(f"the netlist has no subckt {c}")
    fine_lines = dcob.fine_table(env["SIGNOFF_DIR"])

    # three independent chains of runs, as many at once as the machine has idle cores, each one ngspice
    # at a time with one thread: the DCO's tables (bands, then K_fine on the bands found), the noise
    # bench, and the detector's threshold (in that order when they run one after another)
    blocksb = load_bench("blocks_bench", "blocks.py")
    noiseb = load_bench("noise_bench", "noise.py")
    workers = spicelib.idle_workers(3)
    log(f"chains of runs: 3, {workers} at once (idle cores)")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        f_dco = pool.submit(measure_dco, dcob, env, fine_lines, ib)
        f_noise = pool.submit(timed, measure_noise, noiseb, env)
        f_det = pool.submit(timed, measure_detector, blocksb)
        f128, k_near, fk, slow_frac, slow_tau, late_frac = f_dco.result()
        (offset_s, hyst_s), t_det = f_det.result()
        (sources, nfigs, njson), t_noise = f_noise.result()
    dco, k_all = model_dco(f128, k_near, slow_frac, slow_tau)
    with open(os.path.join(env["SIGNOFF_DIR"], "loop_dco.json"), "w") as fh:
        json.dump({"what": "the model's DCO written by benches/loop.py: the line through each band's "
                           "measured f at fine 128 with slope k_fine_hz", "corner": env["corner"],
                   "current_code": ib, "f_fine128_hz": f128.tolist(), "k_fine_hz": k_all.tolist(),
                   "k_measured_bands": sorted(k_near), "slow_frac": slow_frac, "slow_tau_s": slow_tau,
                   "f_fine0_hz": dco.f_fine0.tolist(), "f_fine255_hz": dco.f_fine255.tolist()}, fh, indent=1)
    band = int(np.argmin(abs(f128 - F_TARGET)))
    step_codes = float(np.mean([(f128[c] - f128[c + 1]) / k_all[c] for c in (band - 1, band) if 0 <= c < 63]))

    log(f"detector: threshold {offset_s * 1e12:+.2f} ps, hysteresis {hyst_s * 1e12:.2f} ps; {t_det:.0f} s")
    log(f"noise bench: {t_noise:.0f} s; " + ", ".join(f"{k} {v:.4g}" for k, v in nfigs.items()))
    in_loop = {k: float(v["rms_s"]) for k, v in njson["in_loop_sources"].items()}
    sigma_det = math.sqrt(sum(v ** 2 for v in in_loop.values()))
    dco.noise = linear.dco_spectrum(sources)
    if dco.noise is None:
        die("noise: no DCO source in noise_sources.json")
    dx_rms = dco_dx_rms_s(dco.noise)
    log("detector-input noise: " + ", ".join(f"{k} {v * 1e15:.0f} fs" for k, v in in_loop.items())
        + f" -> {sigma_det * 1e12:.3f} ps; the DCO's time error changes {dx_rms * 1e15:.0f} fs rms a cycle "
        f"as the lock runs draw it from the measured spectrum")

    # the linearised last gear
    t1 = time.time()
    loop = linear.Loop(k_all[band], linear.kp_lsb(st.kp2), linear.ki_lsb(st.ki2), sources)
    try:
        sigma = loop.solve_sigma()
        k_bb = math.sqrt(2 / math.pi) / sigma
        bw = loop.bandwidth_hz(k_bb)
        pm = loop.phase_margin_deg(k_bb)
    except ValueError as exc:
        die(f"linear model of the last gear (Kp {linear.kp_lsb(st.kp2)}, Ki {linear.ki_lsb(st.ki2)} LSB, "
            f"K_fine {k_all[band] / 1e3:.1f} kHz): {exc}")
    jit, by = loop.output_jitter(k_bb)
    log(f"linear: sigma {sigma * 1e12:.3f} ps, K_bb {k_bb * 1e-12:.3f} /ps, bandwidth {bw / 1e6:.3f} MHz, "
        f"phase margin {pm:.1f} deg; {time.time() - t1:.0f} s")

    # the lock runs
    t1 = time.time()
    det = lock.Detector(offset_s=offset_s, sigma_s=sigma_det)
    runs = [lock.seed_run(dco, st, sd, det, start="reset", n_cycles=N_CYCLES, seq=seq, keep_trace=False)
            for sd in SEEDS]
    lt = np.array([r.lock_time_s for r in runs])
    locked = ~np.isnan(lt)
    for sd, r in zip(SEEDS, runs):
        if not r.locked:
            log(f"seed {sd}: NO LOCK within {N_CYCLES} cycles after the load edge (band {r.band} from the "
                f"search): {r.why}")
    log("lock times (us), seeds " + f"{SEEDS.start}..{SEEDS.stop - 1}: "
        + " ".join("none" if math.isnan(x) else f"{x * 1e6:.2f}" for x in lt) + f"; {time.time() - t1:.0f} s")

    # the design review's cases on this table (model/cases.py)
    t1 = time.time()
    bands, resid = cases.search_residuals(dco, SEEDS, seq)
    half = min(cases.fine_half_range_hz(dco, int(b)) for b in set(bands))
    worst = int(np.argmax(np.abs(resid)))
    log(f"R2: bands found {sorted(set(int(b) for b in bands))}; residuals (MHz) "
        + " ".join(f"{x / 1e6:+.2f}" for x in resid) + f"; worst {resid[worst] / 1e6:+.2f} MHz (seed "
        f"{SEEDS[worst]}) against the fine half range {half / 1e6:.2f} MHz")
    ramp_seed = next((sd for sd, r in zip(SEEDS, runs) if r.locked), None)
    ramps = {}
    if ramp_seed is None:
        log("R10, S2: no seed locked, so no ramp from lock can run: lock held 0")
    else:
        if ramp_seed != SEEDS.start:
            log(f"R10, S2: seed {SEEDS.start} did not lock; the ramps run on seed {ramp_seed}, the first that did")
        for name, size in (("drift", cases.R10_HZ), ("walk24", cases.S2_HZ)):
            both = [cases.ramp_in_lock(dco, st, sign * size, seed=ramp_seed, detector=det, seq=seq,
                                       n_lock_cycles=N_CYCLES) for sign in (-1, 1)]
            for sign, r in zip(("-", "+"), both):
                log(f"{name}: {sign}{size / 1e6:.0f} MHz in {cases.RAMP_S * 1e6:.0f} us from cycle {r.k0} "
                    f"(seed {ramp_seed}): lock held {int(r.lock_held)}, lol {int(r.lol)}, walks {r.walks}, "
                    f"cal_fail {int(r.cal_fail)}")
            ramps[name] = both
    log(f"cases: {time.time() - t1:.0f} s")

    out = {}
    if locked.all():
        out["lock_time_us"] = float(np.max(lt)) * 1e6
    else:
        log(f"lock_time_us not printed: {int(np.sum(~locked))} of {len(lt)} seeds did not lock (a lock time is "
            f"a figure only when every seed locks; the row fails)")
    out.update({
        "jitter_rms_ps": jit * 1e12,
        "bandwidth_mhz": bw / 1e6,
    })
    for name, v in by.items():
        out[fig_name(name)] = v * 1e12
    out["seeds_locked"] = int(np.sum(locked))
    if locked.any():
        out["lock_time_locked_max_us"] = float(np.max(lt[locked])) * 1e6
    if locked.all():
        out["lock_time_median_us"] = float(np.median(lt)) * 1e6
    out.update({
        "search_residual_mhz": float(abs(resid[worst])) / 1e6,
        "fine_half_range_mhz": half / 1e6,
    })
    for name, both in (("drift", ramps.get("drift")), ("walk24", ramps.get("walk24"))):
        if both is None:
            out[f"{name}_lock_held"] = 0
            continue
        out[f"{name}_lock_held"] = int(all(r.lock_held for r in both))
        out[f"{name}_walks"] = min(r.walks for r in both)
        out[f"{name}_lol"] = int(any(r.lol for r in both))
    out.update({
        "sigma_loop_ps": sigma * 1e12,
        "k_bb_per_ps": k_bb * 1e-12,
        "phase_margin_deg": pm,
        "sigma_det_ps": sigma_det * 1e12,
        "detector_offset_ps": offset_s * 1e12,
        "detector_hysteresis_ps": hyst_s * 1e12,
        "dco_dx_rms_fs": dx_rms * 1e15,
        "k_fine_khz": k_all[band] / 1e3,
        "band_3g2": band,
        "f_band_3g2_ghz": f128[band] / 1e9,
        "band_step_codes": step_codes,
        "slow_frac": slow_frac,
        "slow_tau_ns": slow_tau * 1e9,
        "step_late_frac": late_frac,
    })
    for k, v in out.items():
        if not np.isfinite(v):
            die(f"figure {k} is {v}")
        print(f"{k} = {v:.5g}" if not isinstance(v, int) else f"{k} = {v}")
    log(f"noise part: {t_noise:.0f} s")
    log(f"done in {time.time() - t_all:.0f} s (corner {env['corner'] or 'unnamed'})")


if __name__ == "__main__":
    main()
