"""The gears from the model (architecture, Model: the gears come from it; design review of the first loop, A).

For one corner's measured DCO (its band table: K_fine of the band nearest 3.2 GHz, K_T = K_fine T / f_out)
and the noise (a white error at the detector, or a noise bench's sources in model.linear's form), the
picker keeps the gear sets that the linearised loop (model.linear) accepts, steps each per reference cycle
(model.lock) over the seeds, and returns the one whose worst lock time is least, within the
specification's 20 us; ties go to the smaller last-gear Kp (less limit cycle), then to the shorter gear
times.

The linearised loop of a gear at detector rms sigma has K_bb = sqrt(2/pi)/sigma; sigma_g is the gear's own
self-consistent sigma (its limit cycle, the Sigma-Delta and the detector's noise). Criteria:
 1. Drift (design review R10: 12 MHz in 100 us): the last gear's integral slews at least 1.5 times it at
    the smallest fine step measured (the dco bench's fine sweeps; design review of the first loop, I),
        Ki2 * step_min * f_ref >= 1.5 * 0.12 MHz/us.
 2. Bandwidth (specification, row loop_bandwidth): the last gear's -3 dB bandwidth at sigma_2 at most
    10 MHz.
 3. Damping in lock: the last gear's phase margin at sigma_2 at least 45 degrees. (Gears 0 and 1 run with
    their own limit cycle larger than the noise; at their own sigma the margin is then 16-20 degrees
    whatever Kp is, the mark of a limit cycle, and is not a criterion.)
 4. Damping across each shift g -> g+1: the new gear is entered with the old gear's error, so its detector
    gain is at first sqrt(2/pi)/sigma_g, lower than its own, which moves its crossover down toward its zero
    Ki/Kp (the first loop's gear 2, Kp 1/4 and Ki 1/32 entered from Kp 2 and Ki 1/16: design review of the
    first loop, A): its phase margin at sigma_g is at least 30 degrees.
 5. Lock runs: model.lock's rule (the flag held with lol 0 for three windows inside 15 ps), from reset
    with the band search on the measured table, over the seeds (each its own noise, band-search read
    errors, capture delay 10-15 ns, and ALIGN error spread over model.lock's ALIGN range, -1.0 to +2.5 ns),
    eight residual runs (from the band search's worst residual either side, half the largest band step
    near 3.2 GHz plus two counts of 8W, as a frequency error after the search, design review R2, and half
    of it, each from both ends of the ALIGN range, at a 15 ns capture), and 48 margin runs: from reset
    with the fine gain scaled by 0.75, 1 and 1.33, from eight ALIGN errors across the range, at captures
    of 10 and 15 ns. The fine gain moves by about +-13 % over the fine range (loop_tran's traces at tt, ss and ff:
    0.39-0.51 ps a code a cycle) and the model, linear in the code, missed a swing at the edge of damping
    (failures 63): the margin is twice that. Every run locks within the specification's 20 us; the figure
    is the worst run.
Grid: Kp0 32 LSB (the fine range allows no more), Kp1 from 2 to 16 times Kp2, Kp2 1/2 or 1 LSB; Kp/Ki 8 to
256 in gear 0 and 8 to 64 in gears 1 and 2; gear 0 160, 192 or 255
decisions, gear 1 96 or 160 (T0 and T1 are 8-bit registers: 255 at most). The lock runs carry the
detector's white noise and, when the table has it (Dco.noise; main() gives it from the folder's
noise_sources.json), the DCO's noise drawn from its measured spectrum, the one the jitter integrates
(design review of the loop at every corner, T7); the noise sources enter the linear criteria. The band
search is the model's default Sequence (the SEARCH register's defaults, T9). With several band tables (one
a corner) a set must meet every criterion on each, and its figure is the worst over them.
"""
import math

import numpy as np

from model import linear, lock
from model.logic import Settings

LOCK_TIME_MAX_S = 20e-6       # specification, row lock_time
BANDWIDTH_MAX_HZ = 10e6       # specification, row loop_bandwidth
DRIFT_HZ_PER_S = 12e6 / 100e-6
DRIFT_MARGIN = 1.5
PM_LAST_DEG, PM_SHIFT_DEG = 45.0, 30.0
GEAR0_TIMES = (160, 192, 255)
GEAR1_TIMES = (96, 160)
RATIOS0_LOG2 = (3, 4, 5, 6, 7, 8)   # gear 0: Kp/Ki = 8 .. 256
RATIOS_LOG2 = (3, 4, 5, 6)          # gears 1 and 2: Kp/Ki = 8 .. 64
GAIN_MARGIN = (0.75, 1.0, 1.33)     # the fine gain's scale in the margin runs (criterion 5)
ALIGN_GRID = 8                      # ALIGN errors the margin runs start from
CAPTURES_S = (10e-9, 15e-9)         # the fine word's capture delay in the margin runs, both ends


def k_fine_near(dco, f=linear.F_OUT):
    """K_fine of the band whose mid code is nearest f, and that band."""
    c = int(np.argmin(abs(dco.freq(np.arange(64), 128) - f)))
    return float(dco.k_fine[c]), c


def residual_hz(dco, seq=lock.Sequence(), f=linear.F_OUT):
    """The band search's worst residual: half the largest step between the bands next to f, plus half
    the two counts' read errors, two counts of 8W each (2 * 4 / (W T) in Hz): the final pair's counts are
    the last trial's (the late window) and, where bits 1 and 0 decide alike, an early trial's (design
    review of the loop at every corner, T9), so one late and one early error; with one window for every
    trial this is two counts of 8W."""
    mids = np.sort(dco.freq(np.arange(64), 128))
    i = int(np.searchsorted(mids, f))
    steps = np.diff(mids[max(i - 2, 0):min(i + 2, 63) + 1])
    err = [2 * 4 / (w * linear.T_REF) for w in (seq.window, min(seq.window, seq.window_early))]
    return float(steps.max() / 2 + sum(err) / 2)


class Gear:
    """One gear's linearised loop at the corner: its own sigma, and its margins at another sigma."""

    def __init__(self, kp, ki, k_fine, sigma_det, sources=None):
        self.kp, self.ki = kp, ki
        if sources is not None:
            src = sources
        else:
            src = [linear.white_time_source("detector", "ref", sigma_det)] if sigma_det > 0 else []
        self.loop = linear.Loop(k_fine, linear.kp_lsb(kp), linear.ki_lsb(ki), src)
        try:
            self.sigma = self.loop.solve_sigma()
        except ValueError:            # no sigma the loop can hold: rejected by every criterion below
            self.sigma = float("nan")

    def pm_at(self, sigma):
        if not np.isfinite(sigma):
            return float("nan")
        try:
            return self.loop.phase_margin_deg(np.sqrt(2 / np.pi) / sigma)
        except ValueError:
            return float("nan")

    def bandwidth(self):
        if not np.isfinite(self.sigma):
            raise ValueError("no self-consistent sigma")
        return self.loop.bandwidth_hz(np.sqrt(2 / np.pi) / self.sigma)


def fine_step_min_hz(bands_csv):
    """The smallest fine step of the dco bench's fine sweeps (fine_high.csv, fine_mid.csv, fine_low.csv
    beside its bands.csv), or None when they are not there."""
    import csv
    import os
    steps = []
    for name in ("fine_high.csv", "fine_mid.csv", "fine_low.csv"):
        path = os.path.join(os.path.dirname(os.path.abspath(bands_csv)), name)
        if not os.path.exists(path):
            return None
        rows = [r for r in csv.DictReader(ln for ln in open(path) if not ln.startswith("#"))]
        steps += [float(r["step_hz"]) for r in rows if r["step_hz"] != "nan"]
    return min(steps)


def candidates(dco, sigma_det, sources=None, step_min_hz=None):
    """Gear sets (register values, without presets) that criteria 1-4 accept, with their linear figures.
    The linearised gears see the noise sources if given (model.linear's form), else sigma_det as a white
    error at the detector."""
    k_fine, _ = k_fine_near(dco)
    cache = {}

    def gear(kp, ki):
        if (kp, ki) not in cache:
            cache[(kp, ki)] = Gear(kp, ki, k_fine, sigma_det, sources)
        return cache[(kp, ki)]

    need = DRIFT_MARGIN * DRIFT_HZ_PER_S * linear.T_REF / (step_min_hz or k_fine)
    out = []
    for kp2 in (1, 2):
        for ki2 in range(0, 6):
            if linear.ki_lsb(ki2) < need:
                continue
            g2 = gear(kp2, ki2)
            try:
                bw2 = g2.bandwidth()
            except ValueError:
                continue
            pm2 = g2.pm_at(g2.sigma)
            if not (bw2 <= BANDWIDTH_MAX_HZ and pm2 >= PM_LAST_DEG and kp2 + 6 - ki2 in RATIOS_LOG2):
                continue
            for kp1 in range(kp2 + 1, min(kp2 + 4, 6) + 1):
                for ki1 in (kp1 + 6 - r for r in RATIOS_LOG2):
                    g1 = gear(kp1, ki1)
                    pm12 = g2.pm_at(g1.sigma)
                    if not pm12 >= PM_SHIFT_DEG:
                        continue
                    for kp0 in (7,):
                        if kp0 <= kp1:
                            continue
                        for ki0 in (kp0 + 6 - r for r in RATIOS0_LOG2):
                            g0 = gear(kp0, ki0)
                            pm01 = g1.pm_at(g0.sigma)
                            if not pm01 >= PM_SHIFT_DEG:
                                continue
                            figs = dict(bw2_mhz=bw2 / 1e6, pm2=pm2, pm12=pm12, pm01=pm01,
                                        sigma2_ps=g2.sigma * 1e12, sigma1_ps=g1.sigma * 1e12,
                                        sigma0_ps=g0.sigma * 1e12)
                            for t0 in GEAR0_TIMES:
                                for t1 in GEAR1_TIMES:
                                    out.append((dict(kp0=kp0, ki0=ki0, kp1=kp1, ki1=ki1, kp2=kp2,
                                                     ki2=ki2, gear0_cycles=t0, gear1_cycles=t1), figs))
    return out


def evaluate(dco, gears, lock_settings, detector, seeds=range(1, 21), n_cycles=6000):
    """Worst lock time (s) over the seeds from reset, the eight residual runs and the 48 margin
    runs (inf as soon as one run does not lock), and the seeds' lock times."""
    st = Settings(**{**lock_settings, **gears})
    lt = []
    for sd in seeds:
        t = lock.lock_times(dco, st, seeds=[sd], detector=detector, start="reset", n_cycles=n_cycles)[0]
        if math.isnan(t):
            return math.inf, np.array(lt + [t])
        lt.append(t)
    worst = max(lt)
    for runs in (residual_runs, gain_runs):
        for *_, t in runs(dco, gears, lock_settings, detector, n_cycles, stop_at_miss=True):
            if math.isnan(t):
                return math.inf, np.array(lt)
            worst = max(worst, t)
    return worst, np.array(lt)


def residual_runs(dco, gears, lock_settings, detector, n_cycles=6000, stop_at_miss=False):
    """Lock times (s, nan: no lock) from the band search's worst residual either side, and half of it,
    each from both ends of the ALIGN range at a 15 ns capture: (residual Hz, e0 s, lock time s) each
    (design review R2)."""
    st = Settings(**{**lock_settings, **gears})
    res = residual_hz(dco)
    out = []
    ends = (lock.ALIGN_E0_MIN_S, lock.ALIGN_E0_MAX_S)
    for k, (df, e0) in enumerate((df, e0) for df in (-res, -res / 2, res / 2, res) for e0 in ends):
        r = lock.simulate(dco, st, detector, e0=e0, seed=100 + k, t_capture=15e-9, start="reset",
                          n_cycles=n_cycles, keep_trace=False, f_offset_hz=df)
        out.append((df, e0, r.lock_time_s))
        if stop_at_miss and not r.locked:
            break
    return out


def scaled(dco, g):
    """The table with every band's fine gain scaled by g about its mid code (the band's frequency at fine
    128 kept)."""
    mid = dco.freq(np.arange(64), 128)
    k = dco.k_fine * g
    return lock.Dco(mid + 128 * k, mid - 127 * k, dco.slow_frac, dco.slow_tau_s, dco.coarse_tau_s,
                    source=f"{dco.source} x{g:g}", noise=dco.noise)


def gain_runs(dco, gears, lock_settings, detector, n_cycles=6000, stop_at_miss=False):
    """Lock times (s, nan: no lock) from reset with the fine gain scaled by each of GAIN_MARGIN, from
    ALIGN_GRID ALIGN errors evenly across the range, at each capture delay of CAPTURES_S: (gain scale,
    e0 s, capture s, lock time s) each (criterion 5: a set whose locking turns on small changes of gain,
    start or delay, as the product's first gears did at the edge of damping, misses one of them)."""
    st = Settings(**{**lock_settings, **gears})
    out = []
    e0s = np.linspace(lock.ALIGN_E0_MIN_S, lock.ALIGN_E0_MAX_S, ALIGN_GRID)
    runs = [(g, e0, tc) for g in GAIN_MARGIN for e0 in e0s for tc in CAPTURES_S]
    for k, (g, e0, tc) in enumerate(runs):
        r = lock.simulate(scaled(dco, g), st, detector, e0=float(e0), seed=200 + k, t_capture=tc,
                          start="reset", n_cycles=n_cycles, keep_trace=False)
        out.append((g, float(e0), tc, r.lock_time_s))
        if stop_at_miss and not r.locked:
            break
    return out


def _evaluate_all(job):
    """A worker's share: one gear set on every corner's table (worst over them; inf at the first miss)."""
    g, tables, lock_settings, detectors, seeds = job
    worst, lts = 0.0, []
    for dco, ls, detector in zip(tables, lock_settings, detectors):
        w, lt = evaluate(dco, g, ls, detector, seeds)
        lts.append(lt)
        worst = max(worst, w)
        if math.isinf(worst):
            break
    return worst, lts


def pick(dcos, lock_settings, detectors=lock.Detector(), seeds=range(1, 21), log=None, sources=None,
         step_min_hz=None, jobs=1):
    """dcos, lock_settings, detectors, sources: one a corner (or a single table, dict, Detector and source
    list). -> (gears, their linear figures on the first table that has candidates, worst lock time over
    the tables, the seed lock times a table, every candidate with its worst lock time). A candidate is a
    set that criteria 1-4 accept on every table where any set meets them (a table where none does is
    logged and judges the lock runs only); the linear figures use the corner's sources if given, else its detector's
    sigma; the lock runs use the corner's detector (white noise at its input). jobs: worker processes."""
    if isinstance(dcos, lock.Dco):
        dcos, lock_settings, detectors, sources = [dcos], [lock_settings], [detectors], [sources]
    if sources is None:
        sources = [None] * len(dcos)
    sets = None
    figs_first = {}
    for i, (dco, det, src) in enumerate(zip(dcos, detectors, sources)):
        found = {tuple(sorted(g.items())): (g, f) for g, f in candidates(dco, det.sigma_s, src, step_min_hz)}
        if not found:
            # no set meets the linear criteria on this table (its noise: design review of the loop at every
            # corner, T1, T2 and T8); it is said, and the table still judges the lock runs
            if log:
                log(f"table {i} ({dco.source}): no gear set meets criteria 1-4; judged by the lock runs only")
            continue
        if sets is None:
            figs_first = {k: v[1] for k, v in found.items()}
            sets = {k: v[0] for k, v in found.items()}
        else:
            sets = {k: g for k, g in sets.items() if k in found}
    if sets is None:
        return None, None, math.inf, None, []
    keys = sorted(sets)
    work = [(sets[k], dcos, lock_settings, detectors, seeds) for k in keys]
    if jobs > 1:
        import multiprocessing
        with multiprocessing.Pool(jobs) as pool:
            results = pool.map(_evaluate_all, work, chunksize=1)
    else:
        results = [_evaluate_all(w) for w in work]
    table, best = [], None
    for k, (worst, lts) in zip(keys, results):
        g = sets[k]
        table.append((g, figs_first[k], worst))
        if log:
            log(f"{g} worst {worst * 1e6:.2f} us")
        key = (worst, linear.kp_lsb(g["kp2"]), g["gear0_cycles"] + g["gear1_cycles"])
        if worst <= LOCK_TIME_MAX_S and (best is None or key < best[0]):
            best = (key, g, figs_first[k], worst, lts)
    if best is None:
        return None, None, math.inf, None, table
    return best[1], best[2], best[3], best[4], table


def main(argv=None):
    """python3 -m model.gears LOOP_DIR [LOOP_DIR ...] --sigma-det S[,S ...] [--dco-dirs D[,D ...]]
    [--window W,THR,LOL] [--jobs N]: one set for every corner. LOOP_DIR: a loop bench's run folder at a
    corner (its loop_dco.json, the measured table, and noise_sources.json); --sigma-det: its printed
    sigma_det_ps in seconds, one a folder in the same order; --dco-dirs: dco bench run folders whose fine
    sweeps (fine_high.csv, fine_mid.csv, fine_low.csv) give the smallest fine step for the drift
    criterion (K_fine without them). Each table's DCO steps with the noise of its folder's sources."""
    import argparse
    import os
    ap = argparse.ArgumentParser(prog="python3 -m model.gears")
    ap.add_argument("loop_dirs", nargs="+")
    ap.add_argument("--sigma-det", required=True, help="detector-input noise a folder, s rms, comma-separated")
    ap.add_argument("--dco-dirs", default="", help="dco bench run folders, comma-separated")
    ap.add_argument("--window", default="128,24,96", help="lock_window,lock_thr,lol_thr (the product's)")
    ap.add_argument("--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    sig = [float(x) for x in a.sigma_det.split(",")]
    if len(sig) != len(a.loop_dirs):
        ap.error("one --sigma-det a loop folder")
    w, t, l = (int(x) for x in a.window.split(","))
    dcos, lss, dets, srcs = [], [], [], []
    for d, sg in zip(a.loop_dirs, sig):
        dco = lock.Dco.from_json(os.path.join(d, "loop_dco.json"))
        k_fine, band = k_fine_near(dco)
        step = dco.freq(band, 128) - dco.freq(min(band + 1, 63), 128)
        ls = dict(lock_window=w, lock_thr=t, lol_thr=l, coarse_step=int(round(step / k_fine)))
        src = linear.sources_from_noise_json(os.path.join(d, "noise_sources.json"))
        dco.noise = linear.dco_spectrum(src)      # the lock runs' DCO noise, the one the jitter integrates
        dcos.append(dco)
        lss.append(ls)
        dets.append(lock.Detector(sigma_s=sg))
        srcs.append(src)
        print(f"gears: {d}: K_fine {k_fine / 1e3:.1f} kHz at band {band}, coarse step {ls['coarse_step']} "
              f"codes, detector {sg * 1e12:.3f} ps, window {w}/{t}/{l}, linearised with its noise sources")
    steps = [fine_step_min_hz(os.path.join(d, "bands.csv")) for d in a.dco_dirs.split(",") if d]
    if any(x is None for x in steps):
        ap.error("a --dco-dirs folder has no fine sweeps")
    step_min = min(steps) if steps else None
    print("gears: drift judged at " + (f"the smallest fine step {step_min / 1e3:.1f} kHz" if step_min else
                                       "each table's K_fine (no fine sweeps given)"))
    g, figs, worst, lts, table = pick(dcos, lss, dets, sources=srcs, step_min_hz=step_min, jobs=a.jobs,
                                      log=lambda m: print(f"gears: {m}") if "table" in m else None)
    print(f"gears: {len(table)} candidates stepped; "
          f"{sum(1 for *_, x in table if x <= LOCK_TIME_MAX_S)} lock within {LOCK_TIME_MAX_S * 1e6:.0f} us "
          f"on every table")
    if g is None:
        print("gears: none meets the criteria")
        return 1
    print(f"pick = {g}")
    print("linear (the first table with candidates) = " + ", ".join(f"{k} {v:.2f}" for k, v in figs.items()))
    print(f"lock_time_worst_us = {worst * 1e6:.2f}  (the worst over the tables of the seeds, the residual "
          f"and the margin runs)")
    for d, dco, ls, det, lt in zip(a.loop_dirs, dcos, lss, dets, lts):
        print(f"{d}: seeds {' '.join(f'{x * 1e6:.2f}' for x in lt)} us")
        for df, e0, t_l in residual_runs(dco, g, ls, det):
            print(f"{d}: residual {df / 1e6:+.2f} MHz, e0 {e0 * 1e9:+.2f} ns: lock "
                  f"{'none' if math.isnan(t_l) else f'{t_l * 1e6:.2f} us'}")
        for gs, e0, tc, t_l in gain_runs(dco, g, ls, det):
            print(f"{d}: fine gain x{gs:g}, e0 {e0 * 1e9:+.2f} ns, capture {tc * 1e9:.0f} ns: lock "
                  f"{'none' if math.isnan(t_l) else f'{t_l * 1e6:.2f} us'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
