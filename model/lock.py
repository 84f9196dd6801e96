"""The loop stepped per reference cycle (architecture, Model; specification, row lock_time): the corner's
measured DCO, the detector's sign with its offset and noise, two cycles of latency, the Sigma-Delta at
ck200, and the logic mirrored edge for edge (model/logic.py).

Time error e_k: the divider's edge minus the reference's edge k, in seconds (negative: divider early).
Reference cycle k, from edge k to edge k+1 (T = 10 ns):
  detector   at edge k:   bb = 1 when wrap(e_k) - offset + n_k < 0, n_k ~ N(0, sigma); wrap folds e into
                          [-T/2, T/2) (the StrongARM samples div_p at the reference edge); retimed on the
                          falling edge, the logic takes it at edge k+1.
  logic      at edge k:   Logic.edge(bb from e_(k-1)) -> the fine word W_k and the coarse lines.
  crossing:               W_k is captured at the ck200 edge t_cap (10 to 15 ns) after edge k; ck200 edges
                          fall at edge + t_cap - 10 ns + m * 5 ns, each one a Sigma-Delta step
                          (logic.SigmaDelta): the bank switches units = integer + fd.
  DCO:       f = f_fine0(coarse) - K_fine(coarse) * u,  K_fine(c) = (f_fine0(c) - f_fine255(c)) / 255,
             u the units as the capacitance follows them: a fine step's part slow_frac arrives with a
             first-order lag slow_tau (design review of the first loop, B), u_eff = u - slow_frac (u - y),
             dy/dt = (u - y) / slow_tau; the coarse lines act from edge k.
  phase:     e_(k+1) = e_k - (integral of f over the cycle - N) / f_out + (x_(k+1) - x_k), x the free-running
             DCO's time error at the reference edges (its edges late by x): drawn for each run, seeded, from
             the DCO's measured spectrum (Dco.noise, model.noise.time_error_sequence), the same spectrum,
             source by source, that the jitter figure integrates (model.linear; design review of the loop
             at every corner, T7). No noise when Dco.noise is None.
Word W_k thus first moves e_(k+2)'s successor: D = 2 cycles of latency after the decision's cycle.

From reset (start="reset"): RESET, BIAS and DCO_START (time only), the band search (band_search below, the
architecture's and rtl/band_search.sv's: binary search MSB first at fine 128, each step the settle count and
the code's six cycles to the lines and synchronisers, then 800 MHz edges counted over the step's window, the
nearer of the last two bands), ALIGN (the divider restarts: e = e0), then the load edge with the found band
and fine 128, then the gears; the cycle counts are rtl/seq.sv's edges (Sequence). The DCO's noise x runs
from the load edge: the search's counts leave it out (over a window it moves the DCO's edges by picoseconds
against a count's 1.25 ns and the read's +-2 counts), so that a seed's search ends in the band that the
design review's R2 case reports for it (model/cases.py). From presets (start="preset", as loop_tran):
the load edge, hold_cycles alternating decisions with e held, then e = e0.

Lock (loop_tran's rule, design review of the first loop, A): the flag's first rise counts when the flag then
stays up with lol 0 for held_windows lock windows and |wrap(e)| <= 15 ps over them; otherwise the run did
not lock.
"""
import csv
import json
from dataclasses import dataclass, field

import numpy as np

from model import noise
from model.logic import DEFAULT_RULES, Logic, Settings, SigmaDelta

F_REF = 100e6
T_REF = 1.0 / F_REF
N_DIV = 32
F_OUT = N_DIV * F_REF
T_CK200 = T_REF / 2
LOCK_WINDOW_PS = 15.0
HELD_WINDOWS = 3
# ALIGN's phase error (design review of the first loop, A; failures 63): div8 restarts on a reference edge
# but its reset is released on its 800 MHz clock, so its first edge comes late by the release's latency
# plus up to one 800 MHz period (1.25 ns). The transistor loop measured 1.05 to 1.99 ns late (loop_tran at
# tt, ss and ff, own runs and the CI run of bbbe744); the model takes -1.0 to +2.5 ns, that range widened
# by 1 ns on the early side (the receiver's and the detector's delays over corners, not measured there)
# and by 0.25 ns on the late side (the rest of the 800 MHz period).
ALIGN_E0_MIN_S = -1.0e-9
ALIGN_E0_MAX_S = 2.5e-9


def wrap(e):
    """e folded into [-T/2, T/2): the detector compares with the nearest reference edge."""
    return (e + T_REF / 2) % T_REF - T_REF / 2


@dataclass
class Dco:
    """The corner's DCO from its measured band table: each coarse band's frequency at fine 0 and fine 255
    (the dco bench's bands.csv), the fine gain as the band's slope; B's slow part as a parameter."""
    f_fine0: np.ndarray
    f_fine255: np.ndarray
    slow_frac: float = 0.0
    slow_tau_s: float = 200e-9
    coarse_tau_s: float = 0.0       # a coarse step's settling (0: at once)
    source: str = ""
    noise: object = None            # the free-running DCO's time-error spectrum S_x(f), one-sided, s^2/Hz (a
                                    # model.noise.Spectrum; model.linear.dco_spectrum builds it from the noise
                                    # bench's sources), or None: a noise-free DCO

    def __post_init__(self):
        self.f_fine0 = np.asarray(self.f_fine0, dtype=float)
        self.f_fine255 = np.asarray(self.f_fine255, dtype=float)
        if self.f_fine0.shape != (64,) or self.f_fine255.shape != (64,):
            raise ValueError("a band table has 64 bands")
        if np.any(self.f_fine255 >= self.f_fine0):
            raise ValueError("fine 255 must be below fine 0 in every band (more capacitance)")
        self.k_fine = (self.f_fine0 - self.f_fine255) / 255.0

    @classmethod
    def from_bands_csv(cls, path, **kw):
        rows = list(csv.DictReader(open(path)))
        if len(rows) != 64:
            raise ValueError(f"{path}: {len(rows)} bands, not 64")
        rows.sort(key=lambda r: int(r["band"]))
        return cls([float(r["f_fine0_hz"]) for r in rows], [float(r["f_fine255_hz"]) for r in rows],
                   source=str(path), **kw)

    @classmethod
    def from_json(cls, path, **kw):
        """A table written by the loop bench (loop_dco.json), with its slow part when the file has it."""
        d = json.load(open(path))
        for k in ("slow_frac", "slow_tau_s"):
            if k in d and k not in kw:
                kw[k] = float(d[k])
        return cls(d["f_fine0_hz"], d["f_fine255_hz"], source=str(path), **kw)

    @classmethod
    def from_preset(cls, coarse, fine, f_at_preset_hz, k_fine_hz, band_step_hz=10e6, **kw):
        """A table from one measured point, as the loop bench measures it: band coarse at fine code fine is
        f_at_preset_hz, K_fine the measured fine gain; the other bands band_step_hz apart (a walk's
        target, not measured there)."""
        f0_c = f_at_preset_hz + k_fine_hz * fine
        f0 = f0_c - (np.arange(64) - coarse) * band_step_hz
        return cls(f0, f0 - 255 * k_fine_hz, source="preset", **kw)

    @classmethod
    def linear(cls, f_mid_band32=3.2e9, band_step_hz=10e6, k_fine_hz=140e3, **kw):
        """An ideal table: band c at f_mid - (c - 32) * band_step at fine 128, K_fine the same in every band."""
        mid = f_mid_band32 - (np.arange(64) - 32) * band_step_hz
        return cls(mid + 128 * k_fine_hz, mid - 127 * k_fine_hz, source="linear", **kw)

    def freq(self, coarse, units):
        return self.f_fine0[coarse] - self.k_fine[coarse] * units


@dataclass
class Detector:
    offset_s: float = 0.0           # the threshold's offset (e at which bb is even)
    sigma_s: float = 0.0            # Gaussian noise at the detector's input, rms a decision


@dataclass
class Sequence:
    """Cycle counts of the start-up sequence (architecture, Logic: seq and band_search), as rtl/seq.sv and
    rtl/band_search.sv step them, edge by edge from reset's release to the load edge (the model's cycle 0):
    RESET's edge, BIAS, DCO_START, band_search's edge that takes the start, each trial's settle count, path
    and window, seq's edge that takes done, and ALIGN's edges before the load edge. The windows are the
    SEARCH register's (design review of the loop at every corner, T9): window for the last two trials
    (bits 1 and 0) and for code 0's extra count, window_early for the first four (bits 5 to 2); the
    defaults are the register's (SEARCH 0x41: W 128, early 64, settle 4)."""
    reset: int = 1                  # seq's RESET edge
    bias: int = 64
    dco_start: int = 16
    start: int = 1                  # band_search's IDLE edge that takes seq's start
    settle: int = 4                 # SEARCH's settle count
    path: int = 6                   # six cycles more a trial: three for the code to the coarse lines, three
                                    # for the synchronisers (rtl/band_search.sv, SETTLE)
    window: int = 128               # W of the last two trials and of code 0's extra count (SEARCH [1:0])
    window_early: int = 64          # W of the first four trials (SEARCH [3:2])
    done: int = 1                   # seq's edge from BAND_SEARCH to ALIGN
    align: int = 4                  # ALIGN's edges before the load edge (its fifth is the load edge)
    sync_error: int = 1             # the Johnson state's read: +-1 count at each end

    def trial_window(self, bit):
        """The window of the trial of coarse bit bit (5 .. 0)."""
        return self.window_early if bit >= 2 else self.window


@dataclass
class Run:
    locked: bool
    lock_cycle: int                 # the cycle index of the flag's counted rise (-1: none)
    lock_time_s: float              # from t0 (reset, or the loop's start from presets); nan if not locked
    t0_cycle: int
    band: int
    trace: dict = field(default_factory=dict)
    why: str = ""                   # where a run that did not lock stood, and why (empty when it locked)


def count_band(dco, coarse, window, rng, phase0, seq):
    """800 MHz edges in window reference cycles at fine 128 (mid code) in band coarse: the DCO's cycles
    over the window, quartered and floored at each end, with the synchronised read's error (together +-2
    counts whatever the window). -> (count, phase)"""
    phase1 = phase0 + dco.freq(coarse, 128) * window * T_REF
    n = int(np.floor(phase1 / 4.0) - np.floor(phase0 / 4.0))
    n += int(rng.integers(-seq.sync_error, seq.sync_error + 1))
    return n, phase1


def band_search(dco, rng, seq, f_target=F_OUT):
    """Binary search over the coarse code, MSB first, fine at 128: a trial waits the settle count and the
    path, then counts over its window W (seq.trial_window: the early window on bits 5 to 2, the window on
    bits 1 and 0); a band counting more than 8W edges is fast, so its bit stays set (more capacitance);
    then the nearer in frequency of the two bands either side of the target, |count - 8W| / W (a tie keeps
    the lower code), each of the two counted over the late window W: code 0 when no bit was kept, and a
    member whose count came from an early trial is counted again (rtl/band_search.sv's final pair).
    -> (band, cycles used)"""
    phase = float(rng.uniform(0, 4))
    counts, cycles, code = {}, 0, 0

    def measure(c, w):
        nonlocal phase, cycles
        wait = seq.settle + seq.path
        phase += dco.freq(c, 128) * wait * T_REF
        n, phase = count_band(dco, c, w, rng, phase, seq)
        cycles += wait + w
        counts[c] = (n, w)

    def target(w):
        return int(round(f_target / 4.0 * w * T_REF))             # 8W

    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        measure(trial, seq.trial_window(bit))
        n, w = counts[trial]
        if n > target(w):
            code = trial
    # code: the slowest band still at or above the target (by count); its neighbour code + 1 is below
    pair = [c for c in (code, code + 1) if 0 <= c <= 63]
    for c in pair:
        if c not in counts or counts[c][1] < seq.window:
            measure(c, seq.window)                     # an early member is counted again over W
    best = min(pair, key=lambda c: abs(counts[c][0] - target(counts[c][1])) / counts[c][1])
    return best, cycles


def simulate(dco, settings, detector=Detector(), e0=-1e-9, n_cycles=4000, seed=1, t_capture=10e-9,
             start="preset", hold_cycles=0, seq=Sequence(), lock_window_ps=LOCK_WINDOW_PS,
             held_windows=HELD_WINDOWS, keep_trace=True, stop_after_lock=True, f_offset_hz=0.0,
             drift_hz_per_s=0.0, drift_from_cycle=0, rules=DEFAULT_RULES):
    """One run; see the module's docstring. settings: logic.Settings (presets used when start="preset").
    The DCO's noise (dco.noise) is drawn from its own stream, seeded by (seed, 7), so that the detector's
    noise and the search's reads (seed's stream) are the same with and without it.
    f_offset_hz: a frequency error added to the DCO from the load edge on (a band search's residual);
    drift_hz_per_s: a ramp of the DCO's frequency from cycle drift_from_cycle on (design review R10).
    rules: the logic's rule version (model.logic.RULES).
    Returns a Run with the trace (per cycle from the load edge: bb, gear, coarse, fine, integ, lock, lol,
    cal_fail, walk, e_s) and, when it did not lock, why: the held-lock rule's failed test, or no rise."""
    if not 10e-9 <= t_capture < 15e-9 + 1e-15:
        raise ValueError("the capture comes 10 to 15 ns after the logic's edge")
    rng = np.random.default_rng(seed)
    s = Settings(**settings.as_dict())
    if start not in ("reset", "preset"):
        raise ValueError("start is reset or preset")
    if start == "reset":
        band, bs_cycles = band_search(dco, rng, seq)
        s.preset_coarse, s.preset_fine = band, 128
        pre = (seq.reset + seq.bias + seq.dco_start + seq.start + bs_cycles + seq.done
               + seq.align)                                         # cycles before the load edge
    else:
        band, pre = s.preset_coarse, 0
    dx = None                                     # the DCO's time error's change a cycle from the load edge
    if dco.noise is not None:
        x = noise.time_error_sequence(dco.noise, n_cycles + 1, T_REF, np.random.default_rng([seed, 7]))
        dx = np.diff(x).tolist()

    logic = Logic(s, rules)
    sd = SigmaDelta(s.preset_fine << 4)
    phi = t_capture - 2 * T_CK200                 # ck200 phase after each reference edge (0 .. 5 ns)
    units = sd.units()
    y = float(units)                              # the bank's slow state (units)
    e = e0 if start == "reset" else 0.0
    bb_pipe = 0
    prev_word = None
    coarse_lines = 0
    rows = {k: [] for k in ("cycle", "bb", "gear", "coarse", "fine", "integ", "lock", "lol", "cal_fail", "walk",
                            "e_s")}
    n_hold = hold_cycles if start == "preset" else 0
    a_slow, tau = dco.slow_frac, dco.slow_tau_s
    rise, locked, decided, why = -1, False, False, ""
    out = None
    for k in range(n_cycles):
        load = k == 0
        if k <= n_hold and not load:
            bb_in = k % 2                         # the bench's hold: alternating decisions
        else:
            bb_in = bb_pipe
        out = logic.edge(bb_in, load=load)
        word = out.fine
        coarse_lines = out.lines if not load else coarse_lines
        if start == "preset" and k == n_hold:
            e = e0                                # the phase error is set where the loop starts
        # the detector at edge k (seen by the logic at edge k+1)
        n = rng.normal() * detector.sigma_s if detector.sigma_s > 0 else 0.0
        bb_pipe = 1 if wrap(e) - detector.offset_s + n < 0 else 0
        e_k = e
        if keep_trace:
            for key, v in (("cycle", k), ("bb", bb_in), ("gear", out.gear), ("coarse", out.coarse),
                           ("fine", out.fine), ("integ", out.integ), ("lock", out.lock), ("lol", out.lol),
                           ("cal_fail", out.cal_fail), ("walk", out.walk), ("e_s", e)):
                rows[key].append(v)
        # the DCO over the cycle: segments between ck200 edges at phi and phi + 5 ns
        c_now = coarse_lines if not load else band
        cycles = 0.0
        t = 0.0
        f_err = f_offset_hz + drift_hz_per_s * max(k - drift_from_cycle, 0) * T_REF
        for t_edge, new in ((phi, prev_word), (phi + T_CK200, None), (T_REF, "end")):
            dt = t_edge - t
            if dt > 0:
                if a_slow > 0:
                    decay = np.exp(-dt / tau)
                    integral = units * dt - a_slow * (units - y) * tau * (1 - decay)
                    y = units + (y - units) * decay
                else:
                    integral = units * dt
                cycles += (dco.f_fine0[c_now] + f_err) * dt - dco.k_fine[c_now] * integral
            t = t_edge
            if new != "end":
                units = sd.ck200(new)
        prev_word = word
        e = e - (cycles - N_DIV) / F_OUT
        if dx is not None:
            e += dx[k]
        # the held-lock rule: count the flag's first rise if it holds
        if not decided:
            if rise < 0 and out.lock:
                rise = k
            if rise >= 0:
                if (not out.lock) or out.lol or abs(wrap(e_k)) * 1e12 > lock_window_ps:
                    decided, locked = True, False
                    why = (f"the flag rose at cycle {rise} and "
                           + ("fell" if not out.lock else ("lol rose" if out.lol else
                              f"|e| reached {abs(wrap(e_k)) * 1e12:.1f} ps (over {lock_window_ps:g})"))
                           + f" at cycle {k}, before {held_windows} windows held")
                elif k - rise + 1 >= held_windows * s.lock_window:
                    decided, locked = True, True
        if decided and stop_after_lock:
            break
    if not locked and not why:
        why = (f"the flag did not rise in {n_cycles} cycles" if rise < 0 else
               f"the flag rose at cycle {rise} and the run ended before {held_windows} windows held")
    if not locked and out is not None:
        why += (f"; at the run's last cycle: lock {out.lock}, gear {out.gear}, lol {out.lol}, cal_fail "
                f"{out.cal_fail}, coarse {out.coarse}, fine {out.fine >> 4} + {out.fine & 15}/16, "
                f"walks {logic.walk_count}")
    t_start = 0 if start == "reset" else pre + n_hold     # the edge from which lock time counts
    lock_time = (pre + rise - t_start) * T_REF if locked else float("nan")
    return Run(locked, rise if locked else -1, lock_time, t_start, band,
               {k: np.array(v) for k, v in rows.items()} if keep_trace else {}, why)


def lock_times(dco, settings, seeds=range(1, 21), detector=Detector(), start="reset", e0=None, **kw):
    """The lock time of each seed (nan where it did not lock). Each seed draws its own noise, its band
    search's start phase and read errors, and its capture delay (10 to 15 ns); its ALIGN error is
    align_e0(seed) (e0 None), or all start from e0."""
    return np.array([seed_run(dco, settings, sd, detector, start, e0, keep_trace=False, **kw).lock_time_s
                     for sd in seeds])


def align_e0(seed, n=20):
    """Seed's ALIGN error: seeds 1..n spread evenly over ALIGN_E0_MIN_S .. ALIGN_E0_MAX_S, both ends
    included (seed n + 1 starts again at the early end)."""
    return ALIGN_E0_MIN_S + (ALIGN_E0_MAX_S - ALIGN_E0_MIN_S) * ((seed - 1) % n) / (n - 1)


def seed_run(dco, settings, seed, detector=Detector(), start="reset", e0=None, **kw):
    """One seed's run as lock_times makes it (its capture delay drawn from seed 10000 + seed, its start
    error align_e0(seed) unless e0 is given): the whole Run, with its trace unless keep_trace=False, and
    why it did not lock."""
    t_cap = float(np.random.default_rng(10_000 + seed).uniform(10e-9, 15e-9))
    e_start = align_e0(seed) if e0 is None else e0
    return simulate(dco, settings, detector, e0=e_start, seed=seed, t_capture=t_cap, start=start, **kw)


def preset_lock_time(settings, f_at_preset_hz, k_fine_hz, e0=-1e-9, hold_cycles=10, detector=Detector(),
                     seed=1, t_capture=12.5e-9, n_cycles=4000, **kw):
    """The model's lock time (s, nan if no lock) for the whole-loop bench's start (specification, row
    model_agreement): presets settings.preset_coarse and preset_fine where the DCO measured f_at_preset_hz,
    fine gain k_fine_hz, hold_cycles alternating decisions, then the error e0; timed from there."""
    dco = Dco.from_preset(settings.preset_coarse, settings.preset_fine, f_at_preset_hz, k_fine_hz)
    return simulate(dco, settings, detector, e0=e0, n_cycles=n_cycles, seed=seed, t_capture=t_capture,
                    start="preset", hold_cycles=hold_cycles, keep_trace=False, **kw).lock_time_s


def write_trace(path, settings, trace):
    """A decision trace in the logic bench's format (model/mirror.py reads it)."""
    with open(path, "w") as fh:
        fh.write("# " + ",".join(f"{k}={v}" for k, v in settings.as_dict().items()) + "\n")
        fh.write("cycle,bb,gear,coarse,fine,integ,lock,lol,walk\n")      # coarse: the coarse state
        for i in range(len(trace["cycle"])):
            fh.write(",".join(str(int(trace[k][i])) for k in
                              ("cycle", "bb", "gear", "coarse", "fine", "integ", "lock", "lol", "walk")) + "\n")
