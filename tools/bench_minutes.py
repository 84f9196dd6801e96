#!/usr/bin/env python3
"""Each bench's run time in a sign-off run, and their sum, in core-minutes.

    python3 tools/bench_minutes.py [RUN_DIR ...] [--config TOML ...]   (default build/signoff/baoret)

The sign-off runs a command bench once for each corner (and each mismatch sample) in a run folder of its
own under RUN_DIR/spec/BENCH/: the folder holds `command.log.cmd`, written when the command starts, and
`command.log`, written as it ends. A run's time is from the first to the last file written in its folder
(sub-folders included); every bench runs one single-threaded simulation at a time, so a run's minutes are
its core-minutes. Prints one line a bench (`bench NAME: runs N, minutes M`) and last
`bench_minutes_total = T` with the budget beside it: CI must end within 120 minutes on a two-core machine,
so the benches' sum is kept at most 150 core-minutes (design review, Review of the drawn DCO, V3).

With --config, each sign-off configuration's benches' time-outs (`minutes`) are printed
(`timeout NAME: M minutes`) before the run times, and a time-out over 60 minutes, or a bench with none,
fails (exit 1): a bench that runs longer than CI could wait for must fail its rows, not end CI (V3).

With several RUN_DIRs (the loop's sign-off and the drawn block's) the benches of each are listed under
their run's name and summed together. Exits 1 when a RUN_DIR has no bench folder, or a run folder has no `command.log` (a run that did not end):
a sum that left a run out is no figure.
"""
import os
import sys

BUDGET = 150.0       # core-minutes, the benches of both sign-off runs together
TIMEOUT_MAX = 60.0   # minutes, any one bench's time-out


def run_folders(bench_dir):
    """Every folder under bench_dir that a run of the command started in (it holds command.log.cmd)."""
    for here, dirs, files in os.walk(bench_dir):
        if "command.log.cmd" in files:
            yield here
            dirs[:] = []          # a run's sub-folders are its own files


def span_minutes(folder):
    """Minutes from the first to the last file written under folder."""
    times = []
    for here, _dirs, files in os.walk(folder):
        for name in files:
            try:
                times.append(os.lstat(os.path.join(here, name)).st_mtime)
            except OSError:
                pass
    return (max(times) - min(times)) / 60.0


def timeouts(configs):
    """Print each bench's time-out from the configurations; -> the number of benches over TIMEOUT_MAX or
    without one."""
    import tomllib
    over = 0
    for path in configs:
        with open(path, "rb") as f:
            benches = tomllib.load(f).get("bench", [])
        if not benches:
            print(f"bench_minutes: {path} has no [[bench]]", file=sys.stderr)
            over += 1
        for b in benches:
            m = b.get("minutes")
            if m is None or m > TIMEOUT_MAX:
                print(f"bench_minutes: {path}: bench {b.get('name')} has time-out {m} minutes, over "
                      f"{TIMEOUT_MAX:.0f} or none", file=sys.stderr)
                over += 1
            print(f"timeout {b.get('name')}: {m} minutes ({path})")
    return over


def main():
    args = sys.argv[1:]
    configs = []
    if "--config" in args:
        k = args.index("--config")
        args, configs = args[:k], args[k + 1:]
        if not configs:
            print("bench_minutes: --config needs a configuration", file=sys.stderr)
            return 1
    over = timeouts(configs)
    run_dirs = args or [os.path.join("build", "signoff", "baoret")]
    total, rows, bad = 0.0, [], []
    for run_dir in run_dirs:
        spec = os.path.join(run_dir, "spec")
        if not os.path.isdir(spec):
            print(f"bench_minutes: no {spec}: the sign-off run left no bench folders", file=sys.stderr)
            return 1
        name = os.path.basename(os.path.normpath(run_dir))
        found = False
        for bench in sorted(os.listdir(spec)):
            bench_dir = os.path.join(spec, bench)
            if not os.path.isdir(bench_dir):
                continue
            runs = list(run_folders(bench_dir))
            if not runs:
                continue
            found = True
            minutes = 0.0
            for folder in runs:
                if not os.path.exists(os.path.join(folder, "command.log")):
                    bad.append(folder)
                    continue
                minutes += span_minutes(folder)
            rows.append((bench if len(run_dirs) == 1 else f"{name}.{bench}", len(runs), minutes))
            total += minutes
        if not found:
            print(f"bench_minutes: no run folders under {spec}", file=sys.stderr)
            return 1
    for bench, n, minutes in sorted(rows, key=lambda r: -r[2]):
        print(f"bench {bench}: runs {n}, minutes {minutes:.1f}")
    for folder in bad:
        print(f"bench_minutes: {folder} has no command.log (the run did not end)", file=sys.stderr)
    state = "within" if total <= BUDGET else "OVER"
    print(f"bench_minutes_total = {total:.1f} ({state} the budget of {BUDGET:.0f} core-minutes)")
    return 1 if bad or over else 0


if __name__ == "__main__":
    sys.exit(main())
