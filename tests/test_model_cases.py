"""Tests of the design review's cases on the model (model/cases.py) on small synthetic band tables
(model.lock.Dco.linear): the band search's residual against the fine half range (R2), a ramp in lock
(R10, 12 MHz in 100 us; second review, case 2, 24 MHz in 100 us), and a run that can't lock saying where it
stood (review T6)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import cases, lock, logic  # noqa: E402

# the register defaults of rtl/regs.sv (GEAR0 A7, GEAR1 65, GEAR2 38, T0 255, T1 160, WIN 128, LTHR 24,
# LOLTHR 96, CSTEP 72)
DEFAULTS = logic.Settings(kp0=7, ki0=10, kp1=5, ki1=6, kp2=8, ki2=3, gear0_cycles=255, gear1_cycles=160,
                          lock_window=128, lock_thr=24, lol_thr=96, coarse_step=72)
DET = lock.Detector(sigma_s=0.5e-12)


def table(offset_hz=4e6, k_fine_hz=140e3):
    """Band 32 offset_hz above 3.2 GHz at fine 128, bands 10 MHz apart, K_fine the same in every band."""
    return lock.Dco.linear(f_mid_band32=3.2e9 + offset_hz, band_step_hz=10e6, k_fine_hz=k_fine_hz)


# A listed miss (signoff/pending, search-residual): since the first four trials count over 64 cycles
# (review of the loop at every corner, T9), a trial near the target can be judged the wrong way (+-12.5 MHz):
# here band 32's bit-5 trial (+4 MHz) read slow for 4 of 200 seeds, the search went to the pair 31/32, and
# with both counted over 128 band 31 (+14 MHz) read nearer for them, over half a band step plus two counts
# (own runs of model.cases.search_residuals, 24 Dec: 171 seeds end in band 32, 25 in 33, 4 in 31; seeds 5,
# 10, 118, 179). The residual stays inside the fine range (the last assertion).
@pytest.mark.xfail(reason="listed miss search-residual: an early trial's wrong decision leaves a residual of "
                          "14 MHz, over half a band step plus two counts", strict=True)
def test_search_residual_is_the_found_bands_error_and_inside_the_fine_range():
    dco = table()
    bands, res = cases.search_residuals(dco, seeds=range(1, 21))
    # each residual is its band's mid-code frequency less 3.2 GHz; the search keeps band 32 (+4 MHz) or
    # band 33 (-6 MHz): within half a band step plus two counts of 8W (3.125 MHz a count at W = 128)
    assert set(bands) <= {32, 33}
    assert np.allclose(res, [dco.freq(b, 128) - 3.2e9 for b in bands])
    assert np.max(np.abs(res)) <= 5e6 + 2 * 3.125e6
    assert cases.fine_half_range_hz(dco, 32) == pytest.approx(127 * 140e3)
    assert np.max(np.abs(res)) < min(cases.fine_half_range_hz(dco, b) for b in bands)


def test_search_residual_is_the_lock_runs_band():
    # the same seed's lock run starts from the band that search_residuals reports
    dco = table()
    bands, _ = cases.search_residuals(dco, seeds=range(1, 6))
    for sd, b in zip(range(1, 6), bands):
        assert lock.seed_run(dco, DEFAULTS, sd, DET, n_cycles=10, keep_trace=False).band == b


def test_r10_drift_holds_lock_with_no_lol():
    # 12 MHz in 100 us at 140 kHz a code is about 86 codes: the integral follows, no rail, no walk
    for rate in (-cases.R10_HZ, cases.R10_HZ):
        r = cases.ramp_in_lock(table(), DEFAULTS, rate, detector=DET)
        assert r.locked and r.lock_held and not r.lol and not r.cal_fail


def test_s2_walk_in_lock_holds_with_window_128():
    # 24 MHz in 100 us is about 171 codes: the fine word reaches a rail from near 128, one walk or more,
    # lock held and no lol with the window of 128 decisions
    for rate in (-cases.S2_HZ, cases.S2_HZ):
        r = cases.ramp_in_lock(table(offset_hz=0.0), DEFAULTS, rate, detector=DET)
        assert r.locked and r.walks >= 1 and r.lock_held and not r.lol


def test_ramp_ends_where_asked():
    r = cases.ramp_in_lock(table(), DEFAULTS, -cases.R10_HZ, duration_s=20e-6, detector=DET)
    assert r.locked and r.k0 > 0
    run = lock.seed_run(table(), DEFAULTS, 1, DET, n_cycles=r.k0 + 2000, stop_after_lock=False)
    assert len(run.trace["lock"]) == r.k0 + 2000


def test_a_run_that_cannot_lock_says_where_it_stood():
    # every band about 400 MHz above 3.2 GHz: the search ends at band 63 and the fine bank can't reach;
    # the error slips whole cycles, so the signs average out and the flag may rise, but the 15 ps rule
    # fails: no lock, and the reason names the test that failed and where the logic stood
    dco = lock.Dco.linear(f_mid_band32=3.6e9 + 31 * 1e6, band_step_hz=1e6, k_fine_hz=140e3)
    run = lock.seed_run(dco, DEFAULTS, 1, DET, n_cycles=3000, keep_trace=False)
    assert not run.locked and np.isnan(run.lock_time_s) and run.band == 63
    assert run.why.startswith("the flag ")
    assert "at the run's last cycle: lock " in run.why and "coarse 63" in run.why and "cal_fail" in run.why
    ramp = cases.ramp_in_lock(dco, DEFAULTS, -cases.R10_HZ, detector=DET, n_lock_cycles=3000)
    assert not ramp.locked and not ramp.lock_held and ramp.why == run.why
