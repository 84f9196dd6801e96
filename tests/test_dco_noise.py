"""Tests of the DCO's per-cycle noise (model.noise.time_error_sequence; design review of the loop at every
corner, T7): the generated time error's spectrum matches the spectrum it was given over the jitter band,
10 kHz to 50 MHz, a seed draws one sequence whatever its length, and a lock run with the noisy DCO is the
same run again for the same seed."""
import os
import sys

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import linear, lock, logic, noise  # noqa: E402

T = lock.T_REF
# The free-running DCO's total phase noise at tt (the loop bench's noise_sources.json, its dco_total, every
# sixth of its 75 points and the last, from the clean clone's CI run of c9c3a6b, 23 Dec): flicker FM from
# the tail current at low offsets, the bias cell's pole near a few MHz, the tank's 1/f^2 floor above; 110
# dB from 10 kHz to 50 MHz, the shape the generator must follow.
F_HZ = [1e4, 1.995e4, 3.98e4, 7.939e4, 1.584e5, 3.159e5, 6.302e5, 1.257e6, 2.508e6, 5.003e6, 9.981e6,
        1.991e7, 3.972e7, 5e7]
L_DBC = [-36.4, -44.9, -53.3, -61.6, -69.7, -77.6, -85.2, -92.5, -99.8, -107.9, -117.9, -130.1, -142.8,
         -146.8]
F0_HZ = 3.185e9
SOURCES = [{"name": "dco", "kind": "dco", "f_hz": F_HZ, "l_dbc_hz": L_DBC, "carrier_hz": F0_HZ}]

TOL_BAND_DB = 0.5        # each third of a decade from 10 kHz to 50 MHz
TOL_TOTAL_DB = 0.25      # the whole band's integral (the rms time error over 10 kHz - 50 MHz)
SEEDS = range(1, 49)     # 48 sequences of 2^17 cycles (1.3 ms each), Welch over 2^16 with Hann, half overlap


def welch_mean(spectrum, seeds=SEEDS, n=2 ** 17, nper=2 ** 16):
    ps = []
    for sd in seeds:
        x = noise.time_error_sequence(spectrum, n, T, np.random.default_rng(sd))
        f, p = signal.welch(x, fs=1 / T, window="hann", nperseg=nper, noverlap=nper // 2, detrend=False,
                            scaling="density")
        ps.append(p)
    return f, np.mean(ps, axis=0)


def band_edges():
    e = 10 ** np.arange(4, 7.7, 1 / 3)
    return np.append(e[e < 5e7 * 0.999], 5e7)


def test_generated_spectrum_matches_the_given_one_over_the_jitter_band():
    sp = linear.dco_spectrum(SOURCES)
    f, p = welch_mean(sp)
    ed = band_edges()
    for a, b in zip(ed[:-1], ed[1:]):
        m = (f >= a) & (f <= b) if b == ed[-1] else (f >= a) & (f < b)
        got, want = np.trapezoid(p[m], f[m]), np.trapezoid(sp(f[m]), f[m])
        assert abs(10 * np.log10(got / want)) <= TOL_BAND_DB, (a, b, 10 * np.log10(got / want))
    m = (f >= 1e4) & (f <= 5e7)
    got, want = np.trapezoid(p[m], f[m]), np.trapezoid(sp(f[m]), f[m])
    assert abs(10 * np.log10(got / want)) <= TOL_TOTAL_DB
    # the spectrum given is the one the jitter figure integrates from the same source
    g = noise.log_grid(*noise.BAND_HZ)
    assert np.sqrt(np.trapezoid(sp(g), g)) == pytest.approx(noise.jitter_rms_s(F_HZ, L_DBC, F0_HZ), rel=1e-3)


def test_a_seed_draws_one_sequence_whatever_its_length():
    sp = linear.dco_spectrum(SOURCES)
    a = noise.time_error_sequence(sp, 5000, T, np.random.default_rng(3))
    b = noise.time_error_sequence(sp, 20000, T, np.random.default_rng(3))
    c = noise.time_error_sequence(sp, 5000, T, np.random.default_rng(4))
    assert np.array_equal(a, b[:5000]) and not np.array_equal(a, c)


def test_a_lock_run_with_the_noisy_dco_repeats_for_its_seed():
    dco = lock.Dco.linear(k_fine_hz=140e3, noise=linear.dco_spectrum(SOURCES))
    st = logic.Settings(kp0=7, ki0=10, kp1=6, ki1=7, kp2=2, ki2=3, gear0_cycles=255, gear1_cycles=160,
                        lock_window=128, lock_thr=24, lol_thr=96, coarse_step=72)
    det = lock.Detector(sigma_s=0.5e-12)
    r1 = lock.seed_run(dco, st, 1, det, n_cycles=1500, stop_after_lock=False)
    r2 = lock.seed_run(dco, st, 1, det, n_cycles=1500, stop_after_lock=False)
    quiet = lock.seed_run(lock.Dco.linear(k_fine_hz=140e3), st, 1, det, n_cycles=1500, stop_after_lock=False)
    assert np.array_equal(r1.trace["e_s"], r2.trace["e_s"])
    assert not np.array_equal(r1.trace["e_s"], quiet.trace["e_s"])
