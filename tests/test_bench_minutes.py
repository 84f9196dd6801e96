"""tools/bench_minutes.py: each bench's run time from the sign-off's run folders, and a run that did not end."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "bench_minutes.py")


def make_run(folder, start, end, ended=True):
    os.makedirs(folder)
    for name, t in (("command.log.cmd", start), ("deck.sp", (start + end) / 2)) + \
            ((("command.log", end),) if ended else ()):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (t, t))


def run(run_dir):
    return subprocess.run([sys.executable, TOOL, str(run_dir)], capture_output=True, text=True)


def test_minutes_per_bench_and_sum(tmp_path):
    make_run(tmp_path / "spec" / "dco" / "tt", 1000.0, 1000.0 + 6 * 60)
    make_run(tmp_path / "spec" / "dco" / "ss", 2000.0, 2000.0 + 4 * 60)
    make_run(tmp_path / "spec" / "spine" / "tt" / "s01", 0.0, 30.0)
    make_run(tmp_path / "spec" / "spine" / "tt" / "s02", 0.0, 30.0)
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert "bench dco: runs 2, minutes 10.0" in lines
    assert "bench spine: runs 2, minutes 1.0" in lines
    assert lines[-1].startswith("bench_minutes_total = 11.0 (within")


def test_a_run_that_did_not_end_fails(tmp_path):
    make_run(tmp_path / "spec" / "loop" / "tt", 0.0, 60.0, ended=False)
    r = run(tmp_path)
    assert r.returncode == 1
    assert "did not end" in r.stderr


def test_no_run_folders_fails(tmp_path):
    assert run(tmp_path).returncode == 1
    os.makedirs(tmp_path / "spec")
    assert run(tmp_path).returncode == 1


def test_timeouts_over_sixty_minutes_fail(tmp_path):
    make_run(tmp_path / "spec" / "dco" / "tt", 0.0, 60.0)
    ok = tmp_path / "ok.toml"
    ok.write_text('[[bench]]\nname = "dco"\nminutes = 30\n')
    r = subprocess.run([sys.executable, TOOL, str(tmp_path), "--config", str(ok)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines()[0].startswith("timeout dco: 30 minutes")
    long = tmp_path / "long.toml"
    long.write_text('[[bench]]\nname = "loop_tran"\nminutes = 130\n[[bench]]\nname = "none"\n')
    r = subprocess.run([sys.executable, TOOL, str(tmp_path), "--config", str(ok), str(long)],
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "bench loop_tran has time-out 130 minutes" in r.stderr
    assert "bench none has time-out None minutes" in r.stderr
