"""Tests of the phase-domain model (architecture, Model): its worked answers, the linearised loop's
textbook limits, and the per-reference-cycle loop locking from a preset."""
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
