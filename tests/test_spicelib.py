"""The benches' helpers: edge times by interpolation, and the binary raw reader on a real ngspice run."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from spicelib import edges, read_raw, subckts  # noqa: E402


def test_edges_of_a_sine():
    t = np.linspace(0, 10e-9, 10001)
    v = np.sin(2 * np.pi * 1e9 * t - 0.3)
    r = edges(t, v, 0.0, rising=True)
    want = (0.3 / (2 * np.pi) + np.arange(10)) / 1e9
    assert len(r) == 10
    assert np.max(abs(r - want)) < 1e-15 + 1e-6 * 1e-9


def test_subckts_split():
    text = ".subckt a x y\nR1 x y 1\n.ends a\n* gap\n.subckt b p\nC1 p 0 1f\n.ends\n"
    s = subckts(text)
    assert list(s) == ["a", "b"] and "R1 x y 1" in s["a"] and "C1" in s["b"]


def test_read_raw_of_an_rc(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "rc.sp"
    raw = tmp_path / "rc.raw"
    deck.write_text(f"""* rc
V1 a 0 pwl(0 0 1n 0 1.001n 1)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
set filetype=binary
tran 10p 6n 0 10p
write {raw} v(b)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
    d = read_raw("test", str(raw))
    t, vb = d["time"], d["v(b)"]
    i = np.searchsorted(t, 2.001e-9)
    assert abs(vb[i] - (1 - np.exp(-1))) < 0.01
