#!/usr/bin/env python3
"""A per-cycle sketch of the bang-bang loop, used to choose the whole-loop bench's gears until the
phase-domain model of the architecture (Model) exists. It is not that model: no band table, no measured
step response, no Sigma-Delta (the fine word's fraction acts at its mean), no lock-detect walks.

Per reference cycle k (kit and tool notes, Loop design):
    s_k     = +1 if e_k - offset + n_k < 0 (divider early: the fine code rises), else -1
    I      <- I + Ki * s_k
    fine_k  = I + Kp * s_k
    e_k+1   = e_k + K_T * (fine_(k-D) - c0)          c0: the code that puts the DCO on 3.2 GHz
with n_k Gaussian detector noise, D cycles of latency and K_T = 0.43 ps a code (134 kHz at 3.2 GHz,
the tt preset run's fine gain). The loop holds for the first K0 = 10 decisions (an alternating
decision, as in the bench), then starts from a phase error of -1 ns. Gears by decision count from
load, as rtl/pi_filter.sv; lock as rtl/lock_detect.sv with the bench's window of 32 and threshold 12.

Prints, for each gear set and latency, the decisions from load to the lock flag over every case
(c0 from 7 codes below to 7 above the preset, four detector noise and offset pairs, three seeds):
median, 90th percentile and the worst; 999 stands for no lock within 500 decisions.
Usage: python3 tools/gear_sketch.py
"""
import numpy as np

K_T = 0.43e-12          # s of phase a fine code a reference cycle
PRESET = 126            # the fine preset (tt preset run)
K0 = 10                 # decisions of hold while the phase error is set
WINDOW, LOCK_THR = 32, 12
N = 500                 # decisions simulated


def lock_decisions(gears, c0, d, sigma, offset, seed, e0=-1e-9):
    """gears: (kp0, ki0, kp1, ki1, kp2, ki2, gear0_cycles, gear1_cycles) as the wrapper's parameters
    (Kp = 2^kp / 4 LSB, Ki = 2^ki / 256 LSB). Returns the decision at which lock rises, or None."""
    rng = np.random.default_rng(seed)
    kp = [2.0 ** gears[i] / 4 for i in (0, 2, 4)]
    ki = [2.0 ** gears[i] / 256 for i in (1, 3, 5)]
    glen = (gears[6], gears[7])
    integ = float(PRESET)
    applied = [float(PRESET)] * (d + 1)
    e, gear, count, window, quiet = e0, 0, 0, [], 0
    for k in range(N):
        if k < K0:
            s = 1 if k % 2 else -1
        else:
            s = 1 if e - offset + sigma * rng.normal() < 0 else -1
        integ += ki[gear] * s
        applied.append(integ + kp[gear] * s)
        if gear < 2:
            count += 1
            if count >= glen[gear]:
                gear, count = gear + 1, 0
        else:
            window.append(s)
            if len(window) == WINDOW:
                quiet = quiet + 1 if abs(sum(window)) <= LOCK_THR else 0
                window = []
                if quiet >= 2:
                    return k
        if k >= K0:
            e += K_T * (applied[-1 - d] - c0)
    return None


def main():
    sets = {"commit 7eb82ed (Kp 32, 2, 1/4; Ki 1/64, 1/16, 1/32; 80 and 60)": (7, 2, 3, 4, 0, 3, 80, 60),
            "its gears 0 and 1 with gear 2 at Kp 1, Ki 1/32": (7, 2, 3, 4, 2, 3, 80, 60),
            "the bench's (Kp 32, 8, 1; Ki 1/32, 1/4, 1/32; 96 and 50)": (7, 3, 5, 6, 2, 3, 96, 50)}
    noise = ((0.3e-12, 0.0), (1e-12, -4e-12), (0.5e-12, 4e-12), (2e-12, 0.0))
    for name, g in sets.items():
        print(name)
        for d in (2, 3, 4):
            res = []
            for c0 in range(PRESET - 7, PRESET + 8, 2):
                for sigma, offset in noise:
                    for seed in (1, 2, 3):
                        k = lock_decisions(g, c0, d, sigma, offset, seed)
                        res.append(999 if k is None else k)
            res = np.array(res)
            print(f"  latency {d}: median {np.median(res):.0f}  90th percentile {np.percentile(res, 90):.0f}"
                  f"  worst {res.max()}  ({len(res)} cases)")


if __name__ == "__main__":
    main()
