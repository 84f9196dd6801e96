#!/usr/bin/env python3
"""Make the datasheet's plots from the files that benches write in their run folders.

    tools/plots.py tuning DCO_RUN_FOLDER [DCO_RUN_FOLDER ...] OUT.png
        coarse bands (fine 0 and 255) and the fine sweeps, from the dco bench's bands.csv and
        fine_{high,mid,low}.csv; one run folder a corner, named by its corner in the legend.
    tools/plots.py lock LOOP_TRAN_RUN_FOLDER OUT.png [TITLE]
        the phase error (whole, and zoomed to +-40 ps), the integer fine code and the lock flag at each
        reference edge, from loop_tran's trace.csv.
    The tuning plot's right panel is the step from each fine code to the next, in each swept band.

The PNGs under docs/plots/ are made by this script; docs/plots/README.md names the runs."""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_csv(path):
    with open(path) as fh:
        return list(csv.DictReader(ln for ln in fh if not ln.startswith("#")))


def corner_of(folder):
    for c in ("tt", "ss", "ff"):
        if c in os.path.basename(os.path.normpath(folder)).split(".") or f"/{c}" in folder or f".{c}" in folder:
            return c
    return os.path.basename(os.path.normpath(folder))


def tuning(folders, out):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.6))
    for folder in folders:
        c = corner_of(folder)
        rows = read_csv(os.path.join(folder, "bands.csv"))
        b = [int(r["band"]) for r in rows]
        a1.plot(b, [float(r["f_fine0_hz"]) / 1e9 for r in rows], "-", lw=1, label=f"{c}, fine 0")
        a1.plot(b, [float(r["f_fine255_hz"]) / 1e9 for r in rows], "--", lw=1, label=f"{c}, fine 255")
        for name in ("high", "mid", "low"):
            p = os.path.join(folder, f"fine_{name}.csv")
            if os.path.isfile(p):
                fr = [r for r in read_csv(p) if r.get("step_hz") not in (None, "")]
                a2.plot([int(r["code"]) for r in fr], [float(r["step_hz"]) / 1e3 for r in fr], lw=0.6,
                        label=f"{c}, {name} band")
    a1.axhspan(3.12, 3.28, color="0.9", zorder=0)
    a1.set_xlabel("coarse code")
    a1.set_ylabel("frequency (GHz)")
    a1.set_title("coarse bands (shaded: 3.12-3.28 GHz)", fontsize=9)
    a1.legend(fontsize=6)
    a2.axhline(300, color="k", lw=0.8, ls=":")
    a2.set_xlabel("fine code")
    a2.set_ylabel("step to the next code (kHz)")
    a2.set_title("fine steps (dotted: the 300 kHz row)", fontsize=9)
    a2.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def lock(folder, out, title):
    rows = read_csv(os.path.join(folder, "trace.csv"))
    t = [float(r["t_ns"]) / 1e3 for r in rows]
    e = [float(r["phase_error_ps"]) for r in rows]
    fig, (a1, a0, a2) = plt.subplots(3, 1, figsize=(7, 5.4), sharex=True)
    a1.plot(t, e, lw=0.8)
    a1.set_ylabel("divider - ref. (ps)")
    a1.set_ylim(min(-1200, min(e) - 100), max(300, max(e) + 100))
    a1.set_title(title, fontsize=9)
    a0.plot(t, e, lw=0.8)
    a0.axhspan(-15, 15, color="0.9", zorder=0)
    a0.set_ylim(-40, 40)
    a0.set_ylabel("the same, zoomed (ps)")
    a0.set_title("shaded: the bench's 15 ps lock rule", fontsize=8)
    a2.plot(t, [int(r["fine_int"]) for r in rows], lw=0.8, label="fine (integer)")
    lk = [int(r["lock"]) for r in rows]
    a2b = a2.twinx()
    a2b.plot(t, lk, "r-", lw=0.8)
    a2b.set_ylabel("lock", color="r")
    a2b.set_ylim(-0.1, 1.5)
    a2.set_ylabel("fine code")
    a2.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    if len(sys.argv) < 4 or sys.argv[1] not in ("tuning", "lock"):
        sys.exit(__doc__)
    if sys.argv[1] == "tuning":
        tuning(sys.argv[2:-1], sys.argv[-1])
    else:
        lock(sys.argv[2], sys.argv[3], sys.argv[4] if len(sys.argv) > 4 else "lock transient")


if __name__ == "__main__":
    main()
