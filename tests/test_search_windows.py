"""Tests of the band search's windows as the model steps them (model.lock.band_search and Sequence; design
review of the loop at every corner, T9) and as the loop bench reads them from the SEARCH register
(benches/loop.py): the first four trials over the early window, the last two and code 0's extra count over
the late one, each trial's settle count and six path cycles, the time from reset to the load edge, and the
register's fields with and without the early window."""
import importlib.util
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import lock, logic  # noqa: E402

# benches/loop.py by its path (benches/ holds a bench named model.py: it is not put on the path here)
_spec = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)


def test_trial_windows_and_the_search_time():
    seq = lock.Sequence()
    assert [seq.trial_window(b) for b in range(5, -1, -1)] == [64, 64, 64, 64, 128, 128]
    # bands 60 MHz apart, band 33's mid code 13 MHz above 3.2 GHz: every trial is further from the target
    # than its count's error (+-12.5 MHz at 64, +-6.25 at 128), so every decision is sure; band 33 is kept
    # at bit 0 and its neighbour 34 was the bit-1 trial, both over the late window: no count again
    dco = lock.Dco.linear(f_mid_band32=3.273e9, band_step_hz=60e6, k_fine_hz=140e3)
    for sd in range(1, 11):
        band, cycles = lock.band_search(dco, np.random.default_rng(sd), seq)
        assert band == 33 and cycles == 4 * (4 + 6 + 64) + 2 * (4 + 6 + 128)
    # band 32's 13 MHz above: band 32 was kept at bit 5, an early trial, so it is counted once more over
    # the late window beside band 33 (the bit-0 trial): one step more (rtl/band_search.sv's final pair)
    dco = lock.Dco.linear(f_mid_band32=3.2e9 + 13e6, band_step_hz=60e6, k_fine_hz=140e3)
    for sd in range(1, 11):
        band, cycles = lock.band_search(dco, np.random.default_rng(sd), seq)
        assert band == 32 and cycles == 4 * (4 + 6 + 64) + 3 * (4 + 6 + 128)


def test_code_0_is_counted_over_the_late_window():
    # every band slow: every bit rejected, then code 0 counted once more over the late window
    dco = lock.Dco.linear(f_mid_band32=2.0e9, band_step_hz=30e6, k_fine_hz=140e3)
    band, cycles = lock.band_search(dco, np.random.default_rng(1), lock.Sequence())
    assert band == 0 and cycles == 4 * (4 + 6 + 64) + 3 * (4 + 6 + 128)


def test_the_lock_time_counts_the_products_edges_from_reset():
    # RESET 1, BIAS 64, DCO_START 16, the search's start 1, the search (710 here: band 32, an early
    # trial, counted again), seq's done 1, ALIGN 4 before the load edge (rtl/seq.sv, rtl/band_search.sv)
    dco = lock.Dco.linear(f_mid_band32=3.2e9 + 3e6, band_step_hz=30e6, k_fine_hz=140e3)
    st = logic.Settings(kp0=7, ki0=10, kp1=6, ki1=7, kp2=2, ki2=3, gear0_cycles=255, gear1_cycles=160,
                        lock_window=128, lock_thr=24, lol_thr=96, coarse_step=72)
    r = lock.seed_run(dco, st, 1, lock.Detector(sigma_s=0.5e-12), keep_trace=False)
    assert r.locked
    assert round(r.lock_time_s / lock.T_REF) - r.lock_cycle == 1 + 64 + 16 + 1 + 710 + 1 + 4


REGS_NEW = """
    assign w_sel        = r[1][1:0];
    assign w_early_sel  = r[1][3:2];
    assign settle       = r[1][7:4];
"""
REGS_OLD = """
    assign w_sel        = r[1][1:0];
    assign settle       = r[1][7:2];
"""


def test_the_bench_reads_the_search_register(tmp_path):
    defaults = {"D_CTRL": 0x03, "D_GEAR0": 0xA7, "D_GEAR1": 0x76, "D_GEAR2": 0x32, "D_T0": 255, "D_T1": 160,
                "D_WIN": 128, "D_LTHR": 24, "D_LOLTHR": 96, "D_CSTEP": 72, "D_MCOARSE": 32, "D_MFINE": 128}
    new, old = tmp_path / "new.sv", tmp_path / "old.sv"
    new.write_text(REGS_NEW)
    old.write_text(REGS_OLD)
    _, seq, _ = loop.settings_from_regs({**defaults, "D_SEARCH": 0x41}, loop.search_fields(str(new)))
    assert (seq.window_early, seq.window, seq.settle) == (64, 128, 4)
    _, seq, _ = loop.settings_from_regs({**defaults, "D_SEARCH": 0x49}, loop.search_fields(str(new)))
    assert (seq.window_early, seq.window, seq.settle) == (256, 128, 4)
    # without the early field every trial takes [1:0]'s window
    _, seq, _ = loop.settings_from_regs({**defaults, "D_SEARCH": 0x11}, loop.search_fields(str(old)))
    assert (seq.window_early, seq.window, seq.settle) == (128, 128, 4)
