"""The model's logic against a decision trace (architecture, Model: the logic mirrored cycle for cycle, a test
compares the code traces).

A trace is a CSV: first line `# kp0=..,kp1=..,kp2=..,ki0=..,ki1=..,ki2=..,gear0_cycles=..,gear1_cycles=..,
lock_window=..,lock_thr=..,lol_thr=..,coarse_step=..,preset_coarse=..,preset_fine=..`, then the header
`cycle,bb,fmatch,gear,coarse,fine,integ,lock,lol,walk`, then one row a reference-clock edge from the load
edge on: bb the decision the logic took at that edge and fmatch the frequency check's verdict it took with
it (rtl/freq_check.sv, from the bench's divider), the registers after it (fine the 12-bit 8.4 word, integ
the raw 8.8 integrator, coarse the coarse state), walk +1/-1/0 for a walk made at that edge. The first row
is the load edge; lol_clear, the reference monitor's lol_set and the sequencer's flag_clr are 0
throughout.

A trace without the fmatch column (the header `cycle,bb,gear,coarse,fine,integ,lock,lol,walk`, as the
model's own model.lock.write_trace writes) is read with fmatch 1 on every row: no divider count modelled.

The bb and fmatch columns drive model/logic.py's Logic from the header's settings; a cycle counts as a
mismatch when any of gear, coarse, fine, integ, lock, lol or walk differs from the model's.

    python3 -m model.mirror [--rules R] FILE...
        prints `mirror_mismatches = N` (all files), and each file's count and first differing cycle on
        stderr; exits 1 on an unreadable file (never a count of 0). R: the logic's rule version
        (model.logic.RULES; default review-HI).
"""
import sys

from model.logic import DEFAULT_RULES, RULES, Logic, Settings

COLUMNS = ["cycle", "bb", "fmatch", "gear", "coarse", "fine", "integ", "lock", "lol", "walk"]
NO_FMATCH = [c for c in COLUMNS if c != "fmatch"]     # a trace with no divider count: fmatch 1
COMPARED = ["gear", "coarse", "fine", "integ", "lock", "lol", "walk"]


def read_trace(path):
    """-> (Settings, rows as lists of ints). Raises ValueError on anything it can't parse."""
    with open(path) as fh:
        lines = [ln.strip() for ln in fh if ln.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than three lines")
    if not lines[0].startswith("#"):
        raise ValueError(f"{path}: the first line is not the settings comment")
    settings = {}
    for item in lines[0][1:].split(","):
        if "=" not in item:
            raise ValueError(f"{path}: unparsed setting {item!r}")
        k, v = item.split("=", 1)
        settings[k.strip()] = int(v.strip())
    missing = set(Settings().as_dict()) - set(settings)
    if missing:
        raise ValueError(f"{path}: settings missing: {sorted(missing)}")
    header = [h.strip() for h in lines[1].split(",")]
    if header not in (COLUMNS, NO_FMATCH):
        raise ValueError(f"{path}: header {header}, not {COLUMNS} (or without fmatch)")
    rows = []
    for n, ln in enumerate(lines[2:], start=3):
        parts = ln.split(",")
        if len(parts) != len(header):
            raise ValueError(f"{path}: line {n} has {len(parts)} fields")
        try:
            vals = dict(zip(header, (int(p) for p in parts)))
        except ValueError:
            raise ValueError(f"{path}: line {n} is not all integers: {ln!r}") from None
        vals.setdefault("fmatch", 1)
        rows.append([vals[c] for c in COLUMNS])
    return Settings.from_dict(settings), rows


def compare(settings, rows, rules=DEFAULT_RULES):
    """Feed the bb and fmatch columns to the model's logic; -> (mismatching cycles, first mismatch or None)."""
    logic = Logic(settings, rules)
    bad, first = 0, None
    for i, row in enumerate(rows):
        r = dict(zip(COLUMNS, row))
        out = logic.edge(r["bb"], load=(i == 0), fmatch=bool(r["fmatch"]))
        got = {"gear": out.gear, "coarse": out.coarse, "fine": out.fine, "integ": out.integ,
               "lock": out.lock, "lol": out.lol, "walk": out.walk}
        diff = [c for c in COMPARED if got[c] != r[c]]
        if diff:
            bad += 1
            if first is None:
                first = (r["cycle"], {c: (r[c], got[c]) for c in diff})
    return bad, first


def main(argv):
    rules = DEFAULT_RULES
    if argv[:1] == ["--rules"] and len(argv) >= 2:
        rules, argv = argv[1], argv[2:]
    if not argv or rules not in RULES:
        print(f"usage: python3 -m model.mirror [--rules {'|'.join(RULES)}] FILE...", file=sys.stderr)
        return 2
    total = 0
    for path in argv:
        try:
            settings, rows = read_trace(path)
        except (OSError, ValueError) as exc:
            print(f"mirror: FAILED: {exc}", file=sys.stderr)
            return 1
        bad, first = compare(settings, rows, rules)
        total += bad
        where = "" if first is None else f"; first at cycle {first[0]} (trace, model): {first[1]}"
        print(f"mirror: {path}: {len(rows)} cycles, {bad} mismatching{where}", file=sys.stderr)
    print(f"mirror_mismatches = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
