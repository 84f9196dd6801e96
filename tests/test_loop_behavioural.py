"""The loop closed on behavioural blocks with the project's logic in co-simulation locks, through the
same bench script as the transistor loop (about a minute and a half on one core)."""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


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
