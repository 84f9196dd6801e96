#!/usr/bin/env python3
"""Print the README's tables from a sign-off run.

    tools/results_table.py build/signoff/baoret [RUN_NAME]
    tools/results_table.py --power build/signoff/baoret [RUN_NAME]
        each block's power at tt from loop_tran's p_*_mw figures, against the architecture's budgets

Reads the run's spec/values.csv (every figure at every corner and sample) and report.json (each row's
verdict), and signoff/baoret.limits.toml and signoff/baoret.toml (limits), and signoff/pending (which
rows are pending). Prints one markdown row a specification row: its limit, its figure at each corner
(the worst sample where there are samples), its state, and the run that made it; a row judged at
conditions of its own (`at`) names them beside its figure."""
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


# the architecture's power budgets at tt (Budgets), in mW, and the loop_tran figures that fill them
# (the DCO core's power is read on the dco block's vdd, which feeds only the core's DAC and drivers)
BUDGETS = [("DCO core (dco block's vdd)", 6.3, ["p_dco_core_mw"]),
           ("dco_buf", 1.8, ["p_dco_buf_mw"]),
           ("TSPC /2 x 2 (div2_tspc)", 1.6, ["p_div2a_mw", "p_div2b_mw"]),
           ("div8", 0.5, ["p_div8_mw"]),
           ("bbpd + ref_rx", 0.9, ["p_bbpd_mw", "p_ref_rx_mw"]),
           ("bias", 0.5, ["p_bias_mw"]),
           ("CML buffer (cml_buf)", 4.5, ["p_cml_buf_mw"])]


def power(run, name):
    log = os.path.join(run, "spec", "loop_tran", "tt", "command.log")
    figs = {}
    for ln in open(log):
        parts = ln.split(" = ")
        if len(parts) == 2:
            try:
                figs[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    print("| block | power at tt (mW) | budget (mW) | run |")
    print("|---|---|---|---|")
    total = 0.0
    for label, budget, keys in BUDGETS:
        if not all(k in figs for k in keys):
            print(f"| {label} | not measured | {budget} | {name} |")
            continue
        p = sum(figs[k] for k in keys)
        total += p
        print(f"| {label} | {p:.2f} | {budget} | {name} |")
    print(f"| all blocks (loop_tran power_mw: {figs.get('power_mw', float('nan')):.2f}) | {total:.2f} | "
          f"16.1 (row: 18.5) | {name} |")


def main():
    if sys.argv[1] == "--power":
        power(sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else sys.argv[2])
        return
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
            st = "stretch (gates nothing)"
        elif st == "pass":
            st = "met"
        elif s["name"] in pending:
            st = "pending"
        unit = f" ({s['unit']})" if s.get("unit") else ""
        # a row judged at other conditions than the corners' own (the sign-off's `at`) says which
        at = s.get("at", {})
        if at:
            unit += " at " + ", ".join(f"{k} {v}" for k, v in at.items())
        print(f"| {s['name']} | {s['figure']}{unit} | {lim} | {' | '.join(cells)} | {st} | {name} |")


if __name__ == "__main__":
    main()
