"""The design review's cases on the model (model/lock.py stepping the logic mirror of model/logic.py), on a
corner's band table: the band search's residual against the fine range (design review R2), a drift in
lock (R10) and a walk in lock (second review of the plan, case 2).

R2, the band search's residual. Each seed's search as the lock runs make it (model.lock.band_search on
that seed's generator, so the band is the one its lock run starts from) ends in band c with the fine word
at 128; what the loop must then take out with the fine bank is
    residual = f(c, 128) - f_out,
and the fine bank reaches, from code 128 in that band,
    half range = min(f(c, 0) - f(c, 128), f(c, 128) - f(c, 255)) = 127 K_fine(c).
The case holds when the worst |residual| over the seeds is inside the least half range.

R10 and S2, a ramp in lock. One seed's run from reset (band search, gears) until the lock rule has held
the flag for its windows (model.lock's rule: the flag up with lol 0 and |e| within 15 ps for three
windows); from the next cycle k0 on, the DCO's frequency moves by
    f_err(k) = slew (k - k0) T_ref        for duration / T_ref cycles,
slew = rate_hz / duration. The same seed draws the same noise, so the run up to k0 is the lock run's.
Over the ramp: lock held when the flag stays up every cycle, lol when it rises at any cycle, walks the
coarse walks made. R10: 12 MHz in 100 us (heating from 27 to 125 C), lock held, no lol (a walk where the
fine word reaches a rail). S2: 24 MHz in 100 us, one walk or more, lock held, no lol with the window of
128 decisions.
"""
from dataclasses import dataclass

import numpy as np

from model import lock

R10_HZ, S2_HZ = 12e6, 24e6
RAMP_S = 100e-6


def search_residuals(dco, seeds=range(1, 21), seq=lock.Sequence(), f_target=lock.F_OUT):
    """Each seed's band and residual f(band, 128) - f_target (Hz), as that seed's lock run searches.
    -> (bands, residuals) as arrays."""
    bands, res = [], []
    for sd in seeds:
        band, _ = lock.band_search(dco, np.random.default_rng(sd), seq, f_target)
        bands.append(band)
        res.append(dco.freq(band, 128) - f_target)
    return np.array(bands), np.array(res)


def fine_half_range_hz(dco, band):
    """What the fine bank reaches either side of code 128 in band: the lesser of the two sides."""
    f_mid = dco.freq(band, 128)
    return float(min(dco.freq(band, 0) - f_mid, f_mid - dco.freq(band, 255)))


@dataclass
class Ramp:
    """A ramp in lock: whether the run locked before it, and over the ramp the flag, lol and walks."""
    locked: bool
    k0: int              # the first cycle of the ramp (from the load edge); -1 when the run did not lock
    lock_held: bool
    lol: bool
    walks: int
    cal_fail: bool
    why: str = ""        # why a run did not lock before the ramp


def ramp_in_lock(dco, settings, rate_hz, duration_s=RAMP_S, seed=1, detector=lock.Detector(),
                 seq=lock.Sequence(), n_lock_cycles=4000):
    """A frequency ramp of rate_hz over duration_s (negative: the DCO slows) from the cycle after the lock
    rule has held, on seed's run from reset (model.lock.seed_run). -> Ramp"""
    first = lock.seed_run(dco, settings, seed, detector, start="reset", seq=seq,
                          n_cycles=n_lock_cycles, keep_trace=False)
    if not first.locked:
        return Ramp(False, -1, False, False, 0, False, first.why)
    k0 = first.lock_cycle + lock.HELD_WINDOWS * settings.lock_window
    n_ramp = int(round(duration_s / lock.T_REF))
    run = lock.seed_run(dco, settings, seed, detector, start="reset", seq=seq,
                        n_cycles=k0 + n_ramp, stop_after_lock=False, drift_hz_per_s=rate_hz / duration_s,
                        drift_from_cycle=k0)
    tr = {k: v[k0:] for k, v in run.trace.items()}
    if len(tr["lock"]) != n_ramp:
        raise RuntimeError(f"the ramp ran {len(tr['lock'])} cycles, not {n_ramp}")
    return Ramp(True, k0, bool(tr["lock"].all()), bool(tr["lol"].any()), int(np.count_nonzero(tr["walk"])),
                bool(tr["cal_fail"].any()))
