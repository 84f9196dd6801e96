#!/usr/bin/env bash
# logic: checks that Icarus Verilog elaborates the IP's logic (iverilog -g2012, top baoret_logic: the
# whole of rtl/, as d_cosim's Icarus path would build it; review of the loop at every corner, T13),
# builds the Verilator bench of the loop's logic (tb/tb_logic.sv over rtl/) with line, branch
# and expression coverage, runs it with a fixed seed, and prints these figures:
#   failures = N            failing checks in the bench, its listed misses left out (the row
#                           logic_failures binds it)
#   listed_miss_failures = L  failing checks of the listed misses (the bench's LISTED_MISSES, each
#                           named with its count on stderr; review of the loop at every corner, T12)
#   coverage_pct = X        the lower of line and branch coverage of rtl/, in percent
#   coverage_expr_pct = Y   expression coverage of rtl/, in percent
#   mirror_mismatches = M   cycles where the model's logic (model/mirror.py) differs from the bench's
#                           decision traces (and mirror_traces, how many traces it read)
# Line and branch coverage is Verilator's --coverage-line: a point for each statement block ("line")
# and one for each arm of every if and case ("branch"); a point counts as covered when it was reached
# at least once. Conditional operators (?:) are not branch points here.
# Expression coverage is Verilator's --coverage-expr: for each logical expression in procedural code
# (if conditions and always_comb assignments; continuous assignments have none), a point for each
# combination of its terms that decides its value; points are merged over the instances of a module
# (the bench instantiates dsm, fine_dec and pi_filter alone and inside the top) by file, line, column
# and term combination, and a point counts as covered when it was reached at least once.
# The bench writes one decision trace a case run (traces/<case>.csv, for the model's mirror; the
# bench's header gives the format).
# Works only in $SIGNOFF_DIR (a new temporary folder when unset); the bench's own log goes to stderr.
# Exits non-zero when a tool is missing, Icarus does not elaborate the top, the build fails, the bench
# stops (watchdog) or a figure line is missing.
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
dir="${SIGNOFF_DIR:-}"
if [ -z "$dir" ]; then
    dir="$(mktemp -d)"
fi
mkdir -p "$dir"
cd "$dir"

for tool in verilator verilator_coverage iverilog python3; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "logic: $tool not found" >&2
        exit 2
    fi
done

rtl=(baoret_logic loop_core regs seq band_search div_count ref_monitor freq_check pi_filter lock_detect dsm fine_dec)
srcs=("$here/tb/tb_logic.sv")
for m in "${rtl[@]}"; do
    if [ ! -f "$here/rtl/$m.sv" ]; then
        echo "logic: rtl/$m.sv missing" >&2
        exit 2
    fi
    srcs+=("$here/rtl/$m.sv")
done

# Icarus Verilog must elaborate the top (it refuses a wire used before its declaration, which
# Verilator accepts)
rm -f logic_iverilog.vvp
if ! iverilog -g2012 -s baoret_logic -o logic_iverilog.vvp "${srcs[@]:1}" > logic_iverilog.log 2>&1; then
    cat logic_iverilog.log >&2
    echo "logic: Icarus Verilog (iverilog -g2012) does not elaborate baoret_logic" >&2
    exit 3
fi
if [ ! -s logic_iverilog.vvp ]; then
    echo "logic: Icarus Verilog wrote no elaborated design" >&2
    exit 3
fi
echo "logic: Icarus Verilog elaborates baoret_logic ($(iverilog -V 2>&1 | head -n 1))" >&2

rm -rf logic_obj logic_coverage.dat logic_coverage_lb.dat logic_coverage.info
if ! verilator --binary --coverage-line --coverage-expr -I"$here/tb" --top-module tb_logic -Mdir logic_obj -o tb_logic \
        "${srcs[@]}" > logic_build.log 2>&1; then
    cat logic_build.log >&2
    echo "logic: bench build failed" >&2
    exit 3
fi

set +e
rm -rf traces
mkdir -p traces
./logic_obj/tb_logic +verilator+seed+1 +verilator+coverage+file+logic_coverage.dat +trace_dir=traces \
    > logic_run.log 2>&1
rc=$?
set -e
cat logic_run.log >&2
if [ "$rc" -ne 0 ]; then
    echo "logic: bench stopped with exit $rc" >&2
    exit 4
fi

fail_line="$(grep -E '^failures = [0-9]+$' logic_run.log || true)"
if [ "$(printf '%s\n' "$fail_line" | grep -c .)" -ne 1 ]; then
    echo "logic: no single 'failures' line from the bench" >&2
    exit 5
fi
miss_line="$(grep -E '^listed_miss_failures = [0-9]+$' logic_run.log || true)"
if [ "$(printf '%s\n' "$miss_line" | grep -c .)" -ne 1 ]; then
    echo "logic: no single 'listed_miss_failures' line from the bench" >&2
    exit 5
fi

if [ ! -s logic_coverage.dat ]; then
    echo "logic: no coverage data" >&2
    exit 6
fi
# line and branch figures from the line and branch points alone: verilator_coverage writes expression
# points into the info file as further branch arms of their line, so they are left out here
python3 - logic_coverage.dat logic_coverage_lb.dat <<'EOF' || { echo "logic: coverage could not be split" >&2; exit 7; }
import sys
kept = dropped = 0
with open(sys.argv[1], encoding="latin-1") as f, open(sys.argv[2], "w", encoding="latin-1") as g:
    for raw in f:
        if raw.startswith("C '") and "\x01t\x02expr\x01" in raw:
            dropped += 1
            continue
        kept += raw.startswith("C '")
        g.write(raw)
if kept == 0 or dropped == 0:
    sys.exit("expected both line/branch and expression points, found %d and %d" % (kept, dropped))
EOF
verilator_coverage --write-info logic_coverage.info logic_coverage_lb.dat >&2

cov="$(python3 - "$here/rtl" logic_coverage.info <<'EOF'
import os, sys
rtl = os.path.realpath(sys.argv[1]) + os.sep
lines, branches = {}, {}
src = None
with open(sys.argv[2]) as f:
    for raw in f:
        rec = raw.strip()
        if rec.startswith("SF:"):
            path = os.path.realpath(rec[3:])
            src = path if path.startswith(rtl) else None
        elif src is None:
            continue
        elif rec.startswith("DA:"):
            ln, cnt = rec[3:].split(",")[:2]
            key = (src, ln)
            lines[key] = max(lines.get(key, 0), int(cnt))
        elif rec.startswith("BRDA:"):
            ln, blk, br, cnt = rec[5:].split(",")
            key = (src, ln, blk, br)
            branches[key] = branches.get(key, 0) + (0 if cnt == "-" else int(cnt))
if not lines or not branches:
    sys.exit("no line or branch points for rtl/ in the coverage data")
lp = 100.0 * sum(1 for c in lines.values() if c > 0) / len(lines)
bp = 100.0 * sum(1 for c in branches.values() if c > 0) / len(branches)
for key, c in sorted(lines.items()):
    if c == 0:
        print("uncovered line %s:%s" % key, file=sys.stderr)
for key, c in sorted(branches.items()):
    if c == 0:
        print("uncovered branch %s:%s block %s arm %s" % key, file=sys.stderr)
print("lines %.2f %% of %d, branches %.2f %% of %d" % (lp, len(lines), bp, len(branches)),
      file=sys.stderr)
print("%.2f" % min(lp, bp))
EOF
)" || { echo "logic: coverage could not be read" >&2; exit 7; }

expr="$(python3 - "$here/rtl" logic_coverage.dat <<'EOF'
import os, sys
rtl = os.path.realpath(sys.argv[1]) + os.sep
points = {}
with open(sys.argv[2], encoding="latin-1") as f:
    for raw in f:
        if not raw.startswith("C '"):
            continue
        body, cnt = raw.rstrip("\n").rsplit("' ", 1)
        rec = dict(p.partition("\x02")[::2] for p in body[3:].split("\x01") if p)
        if rec.get("t") != "expr":
            continue
        path = os.path.realpath(rec["f"])
        if not path.startswith(rtl):
            continue
        key = (path, int(rec["l"]), rec.get("n", ""), rec["o"])
        points[key] = points.get(key, 0) + int(cnt)
if not points:
    sys.exit("no expression points for rtl/ in the coverage data")
for (path, ln, col, term), c in sorted(points.items()):
    if c == 0:
        print("uncovered expression %s:%d col %s %s" % (path, ln, col, term), file=sys.stderr)
cov = sum(1 for c in points.values() if c > 0)
print("expressions %.2f %% of %d" % (100.0 * cov / len(points), len(points)), file=sys.stderr)
print("%.2f" % (100.0 * cov / len(points)))
EOF
)" || { echo "logic: expression coverage could not be read" >&2; exit 7; }

# the model's logic against the bench's decision traces (architecture, Model: the logic mirrored cycle for
# cycle): model.mirror replays each trace's decisions through model/logic.py and counts the cycles whose
# gear, coarse, fine, integrator, lock, lol or walk differ; it exits non-zero on a trace it can't read
traces=(traces/*.csv)
if [ ! -e "${traces[0]}" ]; then
    echo "logic: the bench wrote no decision trace for the mirror" >&2
    exit 8
fi
mirror="$(cd "$here" && python3 -m model.mirror "$dir"/traces/*.csv)" \
    || { echo "logic: the model's mirror could not read the traces" >&2; exit 8; }
mirror_line="$(printf '%s\n' "$mirror" | grep -E '^mirror_mismatches = [0-9]+$' || true)"
if [ "$(printf '%s\n' "$mirror_line" | grep -c .)" -ne 1 ]; then
    echo "logic: no single 'mirror_mismatches' line from the mirror" >&2
    exit 8
fi

echo "$fail_line"
echo "$miss_line"
echo "coverage_pct = $cov"
echo "coverage_expr_pct = $expr"
echo "$mirror_line"
echo "mirror_traces = ${#traces[@]}"
