"""Small helpers shared by the project's ngspice benches: the sign-off environment, running ngspice,
reading its binary raw files, and edge times. Nothing here measures a figure by itself."""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def die(bench, msg):
    """A bench that can't run fails: say why on stderr and exit non-zero."""
    print(f"{bench}: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def signoff_env(bench):
    """The sign-off's run environment: models header, cells netlist, run folder, corner and vdd."""
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        die(bench, "environment lacks " + ", ".join(missing))
    e = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
    }
    for k in ("header", "netlist"):
        if not os.path.isfile(e[k]):
            die(bench, f"{k} file {e[k]} is missing")
    os.makedirs(e["dir"], exist_ok=True)
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        m = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", open(e["header"]).read(), re.M)
        if not m:
            die(bench, "no vdd in the environment or the header")
        vdd = m.group(1)
    e["vdd"] = float(vdd)
    return e


def subckts(text):
    """Split a SPICE netlist into {name: text of its .subckt ... .ends block}."""
    out = {}
    cur, buf = None, []
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            cur, buf = line.split()[1], [line]
        elif cur is not None:
            buf.append(line)
            if low.startswith(".ends"):
                out[cur] = "\n".join(buf) + "\n"
                cur = None
    return out


DEFAULT_BAD = re.compile(r"\berror\b|simulation interrupted|failed!|timestep too small|failed to load|cannot open",
                         re.I)


def run_ngspice(bench, deck_path, log_path, stops=0, bad=None):
    """Run one ngspice batch job, its output to log_path; a non-zero exit or any line that the
    regular expression `bad` finds fails the bench (by default DEFAULT_BAD, less lines saying "no
    error"). A deck that sets `stop when` breakpoints says how many it set: each met breakpoint
    interrupts the run once, and only those interruptions are allowed. Returns the log's text."""
    with open(log_path, "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck_path], cwd=os.path.dirname(os.path.abspath(deck_path)),
                            stdout=log, stderr=subprocess.STDOUT).returncode
    text = open(log_path, errors="replace").read()
    if bad is None:
        found = [ln for ln in text.splitlines() if DEFAULT_BAD.search(ln) and "no error" not in ln.lower()]
    else:
        found = [ln for ln in text.splitlines() if bad.search(ln)]
    met = text.count("condition met: stop")
    if met and met <= stops:
        interrupted = [ln for ln in found if ln.strip().endswith("simulation interrupted")]
        if len(interrupted) == met:
            found = [ln for ln in found if ln not in interrupted]
    if rc != 0 or found:
        die(bench, f"ngspice on {deck_path} (exit {rc}): " + " | ".join(found[:5]) + f" (log {log_path})")
    return text


def read_raw(bench, path):
    """Read an ngspice binary raw file (real transient data) into {vector name: array}."""
    if not os.path.isfile(path):
        die(bench, f"raw file {path} was not written")
    blob = open(path, "rb").read()
    idx = blob.find(b"Binary:\n")
    if idx < 0:
        die(bench, f"{path} is not a binary raw file")
    head = blob[:idx].decode(errors="replace").splitlines()
    nvars = npts = None
    names = []
    in_vars = False
    for ln in head:
        if ln.startswith("No. Variables:"):
            nvars = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Variables:"):
            in_vars = True
        elif in_vars and ln.strip():
            parts = ln.split()
            names.append(parts[1].lower())
    if nvars is None or npts is None or len(names) != nvars:
        die(bench, f"{path}: unreadable header")
    data = np.frombuffer(blob[idx + 8: idx + 8 + 8 * nvars * npts], dtype=np.float64)
    if data.size != nvars * npts:
        die(bench, f"{path}: {data.size} values, expected {nvars * npts}")
    data = data.reshape(npts, nvars)
    return {n: data[:, i] for i, n in enumerate(names)}


def edges(t, v, level, rising=True):
    """Times where v crosses level (rising or falling), by linear interpolation."""
    s = v - level
    if rising:
        i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def pwl_bsource(name, changes, vdd, tstop, t_edge, digits=4):
    """A code line as a behavioural source `B<name> <name> 0 V = vdd*pwl(time, ...)`: changes is a list of
    (t, level 0/1), each change a t_edge ramp starting at t, flat past tstop (pwl extrapolates its last
    segment). A B-source's pwl sets no breakpoints, so a fixed time step stays fixed (the DCO bench's
    method, failures 7). A line that never changes is a plain dc source."""
    pts, last = [], None
    for t, v in changes:
        if last is None:
            pts.append((0.0, v))
        elif v != last:
            pts.append((t, last))
            pts.append((t + t_edge, v))
        last = v
    if len(pts) == 1:
        return f"V{name} {name} 0 dc {vdd * pts[0][1]:.{digits}g}"
    pts.append((tstop + 1e-6, last))
    items = [f"{t:.9e}, {v}" for t, v in pts]
    rows = [", ".join(items[i:i + 8]) for i in range(0, len(items), 8)]
    return f"B{name} {name} 0 V = {vdd:.{digits}g}*pwl(time,\n+ " + ",\n+ ".join(rows) + ")"
