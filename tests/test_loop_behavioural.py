"""The loop closed on behavioural blocks with the product's logic in co-simulation (started from presets
through its register port, at its own gears) locks, through the same bench script as the transistor loop
(about three minutes on one core)."""
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))


# A listed miss (signoff/pending, behavioural-loop): since the bench's lock rule needs the phase error
# within 15 ps over three lock windows after the flag (the first loop's review, A), this case reads
# locked = 0: with the product's logic and gears (T0 255, T1 160) the flag rises 5.11 us after the load
# edge and the phase error reaches 19.05 ps over the three windows (a run of tests/run_behavioural_loop.py
# on the work tree of 23 Dec 2026, issue 6's second attempt; 3.52 us and 17.76 ps at T0 160, T1 96), because
# the stand-in detector's track-and-hold sits the loop about 12 ps early. With the bench's gear times and
# window of issue 18 (T0 240, T1 64, WIN 16) the flag rises 3.36 us after the load edge and the error
# reaches 20.89 ps (a run of tests/run_behavioural_loop.py on issue 13's work tree, 24 Dec, with the drawn
# trunks' behavioural stand-in: failures 96). It stays in, and is reported as an expected failure until the
# stand-in is fixed.
@pytest.mark.xfail(reason="listed miss behavioural-loop: the stand-in detector's ~12 ps offset puts the "
                          "phase error past 15 ps over the three windows after the flag", strict=True)
def test_behavioural_loop_locks(tmp_path):
    out = subprocess.run([sys.executable, os.path.join(HERE, "run_behavioural_loop.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr[-3000:]
    figs = dict(re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))
    assert figs.get("locked") == "1", out.stdout + out.stderr[-3000:]
    # the loop started from the product's ALIGN: div8 restarted on a reference edge, its edge within 2 ns
    # of the reference's at the load edge (-1.20 ns, late, in the run above)
    assert abs(float(figs["phase_error0_ns"])) < 2.0
    # locked = 1 includes the phase error within 15 ps over the window after the flag; the stand-in
    # detector's track-and-hold (10 ps time constant) sits the loop about 12 ps early, so this case has
    # no margin there (14.95 ps in this test's runs with the bench's gears of 22 Dec 2026, 17.76 ps with
    # the product's at T0 160, T1 96, 19.05 ps at T0 255, T1 160)
    assert float(figs["final_phase_error_ps"]) <= 15.0
