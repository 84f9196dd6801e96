#!/usr/bin/env python3
"""Print the README's table of results from a sign-off run.

    tools/results_table.py build/signoff/baoret [RUN_NAME]

Reads the run's spec/values.csv (every figure at every corner and sample) and report.json (each row's
verdict), and signoff/baoret.limits.toml and signoff/baoret.toml (limits), and signoff/pending (which
rows are pending). Prints one markdown row a specification row: its limit, its figure at each corner
(the worst sample where there are samples), its state, and the run that made it."""
import csv
import json
import os
import sys

try:
    import tomllib
except ImportError:  # Python < 3.11
    import tomli as tomllib

CORNERS = ("tt", "ss", "ff")


def limits(paths):
    rows = []
    for p in paths:
        with open(p, "rb") as fh:
            rows += tomllib.load(fh).get("spec", [])
    return rows


def main():
    run = sys.argv[1]
    name = sys.argv[2] if len(sys.argv) > 2 else run
    vals = {}
    with open(os.path.join(run, "spec", "values.csv")) as fh:
        for r in csv.DictReader(fh):
            corner = r["where"].split()[0]
            try:
                v = float(r["value"])
            except ValueError:
                continue
            vals.setdefault((r["row"], corner), []).append(v)
    rep = json.load(open(os.path.join(run, "report.json")))
    status = {it["name"]: it["status"] for it in rep["checks"]["spec"]["items"]}
    pending = set()
    if os.path.isfile("signoff/pending"):
        for ln in open("signoff/pending"):
            k = ln.split()[0] if ln.strip() and not ln.startswith("#") else ""
            if k.count(":") == 2:
                pending.add(k.split(":")[2])
    print("| row | figure | limit | tt | ss | ff | state | run |")
    print("|---|---|---|---|---|---|---|---|")
    for s in limits(["signoff/baoret.limits.toml", "signoff/baoret.toml"]):
        lim = []
        if "min" in s:
            lim.append(f"≥ {s['min']}")
        if "max" in s:
            lim.append(f"≤ {s['max']}")
        lim = " and ".join(lim) or "reported"
        cells = []
        for c in CORNERS:
            v = vals.get((s["name"], c))
            if not v:
                cells.append("—")
                continue
            worst = min(v) if "min" in s and "max" not in s else max(v)
            cells.append(f"{worst:.4g}" + (f" ({len(v)} samples)" if len(v) > 1 else ""))
        st = status.get(s["name"], "not run")
        if s.get("stretch"):
            st = "stretch, " + ("met" if st == "pass" else st)
        elif st == "pass":
            st = "met"
        elif s["name"] in pending:
            st = "pending"
        unit = s.get("unit", "")
        print(f"| {s['name']} | {s['figure']} ({unit}) | {lim} | {' | '.join(cells)} | {st} | {name} |")


if __name__ == "__main__":
    main()
