"""Tests of the phase-domain model (architecture, Model): its worked answers; the linearised loop against
hand results (a first-order loop's bandwidth, phase margin and stability), Bussgang's detector gain, and its
self-consistent sigma against the per-cycle loop; the logic mirror's units and rules; the per-cycle loop
locking with ideal blocks from presets and from reset with the band search; and the trace mirror on a trace
the model writes itself (the logic bench's traces are compared by `python3 -m model.mirror`, not here)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import noise, worked  # noqa: E402


def db_apart(a, b):
    return abs(20.0 * math.log10(a / b))


# ---- worked answers (specification, 1. The requirement): within 0.5 dB ----
def test_worked_jitter_within_half_db():
    assert db_apart(worked.worked_jitter_ps(), worked.JITTER_ANSWER_PS) <= 0.5


def test_worked_fom_within_half_db():
    assert abs(worked.worked_fom_db() - worked.FOM_ANSWER_DB) <= 0.5


def test_jitter_of_a_sloped_spectrum_matches_its_closed_form():
    # L = L1 - 20 log10(f/f1): 10^(L/10) = a/f^2, integral = a (1/f1 - 1/f2)
    f = np.array([1e4, 5e7])
    l = -80.0 - 20.0 * np.log10(f / 1e4)
    a = 10 ** (-8.0) * 1e4 ** 2
    want = math.sqrt(2 * a * (1 / 1e4 - 1 / 5e7)) / (2 * math.pi * 3.2e9)
    assert noise.jitter_rms_s(f, l, 3.2e9) == pytest.approx(want, rel=1e-3)


def test_a_spectrum_short_of_the_band_is_an_error():
    with pytest.raises(ValueError):
        noise.jitter_rms_s([1e5, 5e7], [-100.0, -120.0], 3.2e9)


# ---- the linearised loop (model.linear) ----
from model import linear, lock, logic, mirror  # noqa: E402


def first_order_loop(g):
    """Kp only, no latency (D = 0): L = g / (z - 1), g = K_bb Kp K_T; H = g / (z - (1 - g))."""
    return dict(kt=1e-12, kp=1.0, ki=0.0, k_bb=g / 1e-12, d=0)


def test_bandwidth_of_a_first_order_loop_by_hand():
    # |H|^2 = g^2 / |e^jw - p|^2 = 1/2 with p = 1 - g:  cos w = (1 + p^2 - 2 g^2) / (2 p)
    g = 0.1
    p = 1 - g
    w = math.acos((1 + p * p - 2 * g * g) / (2 * p))
    want = w / (2 * math.pi) * linear.F_REF                       # 1.679 MHz
    assert linear.bandwidth_hz(**first_order_loop(g)) == pytest.approx(want, rel=1e-6)


def test_phase_margin_of_a_first_order_loop_by_hand():
    # |L| = 1 where |e^jw - 1| = 2 sin(w/2) = g; arg L = -(90 deg + w/2)
    g = 0.1
    w = 2 * math.asin(g / 2)
    pm, fc = linear.phase_margin_deg(**first_order_loop(g))
    assert fc == pytest.approx(w / (2 * math.pi) * linear.F_REF, rel=1e-6)
    assert pm == pytest.approx(90 - math.degrees(w) / 2, abs=1e-6)


def test_stability_of_a_first_order_loop():
    # the pole 1 - g is inside the unit circle for 0 < g < 2
    assert linear.is_stable(**first_order_loop(1.9))
    assert not linear.is_stable(**first_order_loop(2.1))


def test_detector_gain_is_bussgangs():
    # for Gaussian e of rms sigma, E[sign(e) e] / E[e^2] = sqrt(2/pi) / sigma
    sigma = 0.8e-12
    e = np.random.default_rng(7).normal(0, sigma, 400_000)
    k = np.mean(np.sign(e) * e) / np.mean(e * e)
    assert k == pytest.approx(math.sqrt(2 / math.pi) / sigma, rel=0.01)


@pytest.mark.parametrize("kp,ki,sigma_det", [(0, 2, 0.0), (2, 3, 0.0), (0, 2, 0.5e-12), (2, 3, 0.5e-12)])
def test_self_consistent_sigma_matches_the_per_cycle_loop(kp, ki, sigma_det):
    # the linearised sigma (limit cycle, Sigma-Delta and the detector's noise) against the rms error the
    # per-cycle loop makes with the same gear held (its detector noise added in quadrature): within 25 %
    dco = lock.Dco.linear(k_fine_hz=140e3)
    st = logic.Settings(kp0=kp, kp1=kp, kp2=kp, ki0=ki, ki1=ki, ki2=ki, gear0_cycles=1, gear1_cycles=1)
    run = lock.simulate(dco, st, lock.Detector(sigma_s=sigma_det), e0=0.0, n_cycles=8000, seed=3,
                        t_capture=10e-9, stop_after_lock=False)
    e = run.trace["e_s"][1000:]
    sim = math.sqrt(np.var(e) + sigma_det ** 2)
    src = [linear.white_time_source("detector", "ref", sigma_det)] if sigma_det else []
    lin = linear.Loop(140e3, linear.kp_lsb(kp), linear.ki_lsb(ki), src).solve_sigma()
    assert lin == pytest.approx(sim, rel=0.25)


def test_output_jitter_of_a_white_reference_source_follows_the_closed_loop():
    # a white time error at the detector reaches the output through H = L / (1 + L): its share in the
    # band is the integral of its spectrum times |H|^2
    lp = linear.Loop(140e3, 0.25, 1 / 64, [linear.white_time_source("ref", "ref", 0.5e-12)])
    k_bb = lp.k_bb()
    total, by = lp.output_jitter(k_bb)
    grid = np.geomspace(1e4, 5e7, 20001)
    h, _ = linear.closed_loop(grid, lp.kt, lp.kp, lp.ki, k_bb)
    want = math.sqrt(np.trapezoid(2 * (0.5e-12) ** 2 / linear.F_REF * abs(h) ** 2, grid))
    assert by["ref"] == pytest.approx(want, rel=1e-3)
    assert total >= by["ref"]


# ---- the logic mirror and the per-cycle loop (model.logic, model.lock) ----
def test_logic_load_and_first_decision():
    s = logic.Settings(kp0=7, ki0=3, preset_fine=100, preset_coarse=20)
    lg = logic.Logic(s)
    out = lg.edge(0, load=True)
    assert (out.fine, out.integ, out.gear, out.coarse) == (100 << 4, 100 << 8, 0, 20)
    out = lg.edge(1)
    # fine = sat(I + Kp e)[15:4] with Kp = 2^(7+6) units, I += Ki = 2^3 units
    assert out.integ == (100 << 8) + 8
    assert out.fine == ((100 << 8) + (64 << 7)) >> 4
    assert out.lines == 20                    # the coarse lines follow the state one edge later


def test_walk_rules_of_both_logic_versions():
    # the first loop's logic walks only in lock; the rework for review I walks at any window's end
    assert logic.walk_rule(True, False, True, False, 30, "first-loop") == (False, False, False)
    assert logic.walk_rule(True, False, True, False, 30, "review-HI") == (True, False, False)
    assert logic.walk_rule(True, True, False, True, 0, "review-HI") == (False, False, True)
    # a failed walk out of lock raises cal_fail but not lol in the rework
    assert logic.lol_rule(True, False, False, True, False, 0, 24, True, "review-HI") == (False, False)
    assert logic.lol_rule(True, True, False, False, False, 30, 24, False, "review-HI") == (True, True)


def test_walk_recovery_time_of_the_rework():
    # review H: the recovery gear is held max(gear time, (3 Kp + 8 codes) / Ki) decisions
    s = logic.Settings(kp1=5, ki1=6)                       # Kp1 8 LSB, Ki1 1/4 LSB
    assert logic.recovery(s, "review-HI") == (1, (3 * 8 + 8) * 4)
    assert logic.recovery(s, "first-loop") == (0, None)


def test_logic_saturates_at_the_rails():
    lg = logic.Logic(logic.Settings(kp0=7, ki0=15, preset_fine=2))
    lg.edge(0, load=True)
    out = lg.edge(0)
    assert out.integ == 0 and out.fine == 0


def test_sigma_delta_mean_is_the_word():
    for frac in range(16):
        sd = logic.SigmaDelta((100 << 4) | frac)
        units = [sd.ck200() for _ in range(160)]
        assert sum(units) == 160 * 100 + 10 * frac


def test_lock_with_ideal_blocks_from_presets():
    dco = lock.Dco.linear(k_fine_hz=140e3)
    st = logic.Settings(preset_coarse=32, preset_fine=128)
    run = lock.simulate(dco, st, lock.Detector(), e0=-1e-9, n_cycles=3000, seed=1, hold_cycles=10)
    assert run.locked and run.lock_time_s < 5e-6


# The final pair's early member is counted again over the late window (rtl/band_search.sv; failures 93):
# with the early count alone, seed 2 ended a band step off here (21 of 200 seeds on this table).
def test_lock_with_ideal_blocks_from_reset_with_band_search():
    # band 32 on 3.2 GHz at fine 128: the search's residual is its read error alone
    dco = lock.Dco.linear(k_fine_hz=140e3)
    st = logic.Settings()
    times = lock.lock_times(dco, st, seeds=range(1, 5), detector=lock.Detector(sigma_s=0.3e-12))
    assert not np.isnan(times).any() and times.max() < 20e-6


def test_band_search_keeps_the_nearer_band():
    dco = lock.Dco.linear(f_mid_band32=3.2e9 + 3e6, band_step_hz=10e6, k_fine_hz=140e3)
    band, cycles = lock.band_search(dco, np.random.default_rng(1), lock.Sequence(sync_error=0))
    # the SEARCH register's defaults (T9): four trials of settle 4, six path cycles and 64, then two (or
    # three, with code 0's extra count or the final pair's early member counted again) of 4 + 6 + 128 (until T9: six or seven of 4 + 128)
    assert band == 32 and cycles in (4 * (4 + 6 + 64) + 2 * (4 + 6 + 128), 4 * (4 + 6 + 64) + 3 * (4 + 6 + 128))


# ---- the mirror on a trace (model.mirror) ----
def model_trace(tmp_path):
    dco = lock.Dco.linear(k_fine_hz=140e3)
    st = logic.Settings(preset_coarse=32, preset_fine=128)
    run = lock.simulate(dco, st, lock.Detector(sigma_s=0.5e-12), e0=-1e-9, n_cycles=600, seed=1,
                        hold_cycles=10, stop_after_lock=False)
    path = tmp_path / "trace.csv"
    lock.write_trace(path, st, run.trace)
    return path


def test_mirror_on_a_model_written_trace(tmp_path, capsys):
    # the trace is written by the model itself (the logic bench's traces are not in yet): the mirror
    # must read the format and find no mismatch
    path = model_trace(tmp_path)
    assert mirror.main([str(path)]) == 0
    assert capsys.readouterr().out.strip() == "mirror_mismatches = 0"


def test_mirror_counts_a_changed_cycle(tmp_path, capsys):
    path = model_trace(tmp_path)
    lines = path.read_text().splitlines()
    f = lines[302].split(",")
    f[4] = str(int(f[4]) + 1)                 # fine at one cycle
    lines[302] = ",".join(f)
    path.write_text("\n".join(lines) + "\n")
    assert mirror.main([str(path)]) == 0
    assert capsys.readouterr().out.strip() == "mirror_mismatches = 1"


def test_mirror_fails_on_an_unparsed_trace(tmp_path, capsys):
    path = tmp_path / "bad.csv"
    path.write_text("# kp0=7\ncycle,bb\n0,1\n")
    assert mirror.main([str(path)]) == 1
    assert "mirror_mismatches" not in capsys.readouterr().out


def test_gear0_with_a_strong_integral_takes_out_a_band_search_residual():
    # the nearer band 5 MHz (about 36 codes) off 3.2 GHz: Kp0 32 LSB with Ki0 2 LSB pulls it in
    dco = lock.Dco.linear(f_mid_band32=3.2e9 + 5e6, k_fine_hz=140e3)
    st = logic.Settings(kp0=7, ki0=9, kp1=4, ki1=6, kp2=1, ki2=3, gear0_cycles=256, gear1_cycles=96)
    times = lock.lock_times(dco, st, seeds=range(1, 5), detector=lock.Detector(sigma_s=0.5e-12))
    assert not np.isnan(times).any() and times.max() < 20e-6


def test_sources_from_a_noise_bench_json(tmp_path):
    import json
    f = [1e4, 1e6, 5e7]
    d = {"f0_hz": 3.2e9,
         "dco_sources": {"pair": {"offset_hz": f, "l_dbc_hz": [-80, -120, -154]},
                         "dco_total": {"offset_hz": f, "l_dbc_hz": [-80, -120, -154]}},
         "in_loop_sources": {"div8": {"rms_s": 0.4e-12, "kind": "white"}}}
    path = tmp_path / "noise_sources.json"
    path.write_text(json.dumps(d))
    src = linear.sources_from_noise_json(path)
    assert [s["name"] for s in src] == ["pair", "div8"]               # the sum is not a source
    # the white in-loop source carries its variance over 0 .. f_ref / 2
    s = src[1]
    band = (1.0, linear.F_REF / 2)
    assert noise.jitter_rms_s(s["f_hz"], s["l_dbc_hz"], s["carrier_hz"], band) == pytest.approx(0.4e-12, rel=1e-6)


def test_drift_of_design_review_r10_holds_lock_with_a_walk():
    # 12 MHz in 100 us at the smallest fine step measured (86 kHz): the integral follows (Ki2 1/32 LSB),
    # fine reaches a rail, one coarse walk, lock held and no lol (the logic's rework for review I,
    # lol_thr 96 of 128)
    dco = lock.Dco.linear(k_fine_hz=86e3)
    st = logic.Settings(kp0=7, ki0=9, kp1=4, ki1=6, kp2=1, ki2=3, gear0_cycles=256, gear1_cycles=160,
                        lock_window=128, lock_thr=24, lol_thr=96, coarse_step=116)
    run = lock.simulate(dco, st, lock.Detector(sigma_s=0.5e-12), e0=-1e-9, n_cycles=13000, seed=1,
                        stop_after_lock=False, drift_hz_per_s=12e6 / 100e-6, drift_from_cycle=3000)
    tr = run.trace
    assert tr["lock"][3000:].all() and not tr["lol"][3000:].any()
    assert abs(tr["walk"][3000:]).sum() == 1


# ---- ALIGN's error range and the gear picker's margin tables (model.lock, model.gears) ----
def test_align_error_spreads_the_seeds_over_the_range():
    # seeds 1..20 start from ALIGN errors evenly spread over the range, both ends included
    e = [lock.align_e0(sd) for sd in range(1, 21)]
    assert e[0] == pytest.approx(lock.ALIGN_E0_MIN_S)
    assert e[-1] == pytest.approx(lock.ALIGN_E0_MAX_S)
    assert np.all(np.diff(e) > 0)
    assert lock.align_e0(21) == pytest.approx(lock.ALIGN_E0_MIN_S)


def test_a_scaled_table_keeps_each_band_at_mid_code():
    # the margin runs scale the fine gain about fine 128: every band's frequency there is kept
    from model import gears
    dco = lock.Dco.linear(k_fine_hz=140e3)
    s = gears.scaled(dco, 1.33)
    assert np.allclose(s.freq(np.arange(64), 128), dco.freq(np.arange(64), 128))
    assert np.allclose(s.k_fine, 1.33 * dco.k_fine)
