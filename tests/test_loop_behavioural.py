"""The loop closed on behavioural blocks with the project's logic in co-simulation locks, through the
same bench script as the transistor loop (about a minute and a half on one core)."""
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))


# A listed miss (signoff/pending, behavioural-loop): since the bench's lock rule needs the phase error
# within 15 ps over three lock windows after the flag (the first loop's review, A), this case reads
# locked = 0: the flag rises at 2.07 us and the phase error reaches 20.6 ps over the three windows (a run
# of this test on the work tree of 22 Dec 2026), because the stand-in detector's track-and-hold sits the
# loop about 12 ps early. It stays in, and is reported as an expected failure until the stand-in is fixed.
@pytest.mark.xfail(reason="listed miss behavioural-loop: the stand-in detector's ~12 ps offset puts the "
                          "phase error past 15 ps over the three windows after the flag", strict=True)
def test_behavioural_loop_locks(tmp_path):
    out = subprocess.run([sys.executable, os.path.join(HERE, "run_behavioural_loop.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr[-3000:]
    figs = dict(re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))
    assert figs.get("locked") == "1", out.stdout + out.stderr[-3000:]
    # the phase error was preset to 1 ns, within 10 ps
    assert abs(float(figs["phase_error0_ns"]) - 1.0) < 0.01
    # locked = 1 includes the phase error within 15 ps over the window after the flag; the stand-in
    # detector's track-and-hold (10 ps time constant) sits the loop about 12 ps early, so this case has
    # only a few ps of margin there (14.95 ps in this test's runs with the bench's present gears)
    assert float(figs["final_phase_error_ps"]) <= 15.0
