#!/usr/bin/env python3
"""model: the phase-domain model's worked answers (specification, 1. The requirement; rows
model_worked_jitter and model_worked_fom). No process corner: the model's arithmetic alone.

Figures (stdout, `name = number`):
  worked_jitter_ps  a flat -110 dBc/Hz integrated from 10 kHz to 50 MHz at 3.2 GHz (1.57 ps expected)
  worked_fom_db     -93 dBc/Hz at 1 MHz, 9.9 GHz, 0.36 mW (177.4 dB expected)
Any failure (an import, a non-finite figure) exits non-zero with the reason on stderr.
"""
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# this file's own folder comes first on sys.path, and its name would hide the package `model`
sys.path = [ROOT] + [p for p in sys.path if os.path.abspath(p or ".") != os.path.join(ROOT, "benches")] \
    + [os.path.join(ROOT, "benches")]
from spicelib import die  # noqa: E402

BENCH = "model"


def main():
    try:
        from model import worked
        figures = {"worked_jitter_ps": worked.worked_jitter_ps(), "worked_fom_db": worked.worked_fom_db()}
    except Exception as exc:  # a crash is a failure, never a figure
        die(BENCH, f"the model raised {type(exc).__name__}: {exc}")
    for name, value in figures.items():
        if not math.isfinite(value):
            die(BENCH, f"{name} is not finite ({value})")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
