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



def joined_lines(text):
    """A netlist's lines with each continuation (+) joined to the line before it and any $ comment cut."""
    lines = []
    for raw in text.splitlines():
        s = raw.split("$")[0].rstrip()
        if s.lstrip().startswith("+") and lines:
            lines[-1] += " " + s.lstrip()[1:]
        else:
            lines.append(s)
    return lines


def parse_subckts(text):
    """Every subcircuit of a netlist: name -> (ports, [(instance, nets, model, params)]), names lower-case.
    X lines only (the kit's devices are subcircuits); continuation lines joined, comments dropped; the
    extraction's capacitors and resistors (C, R lines) are left out."""
    cells, cur = {}, None
    for s in joined_lines(text):
        t = s.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            cur = t[1].lower()
            cells[cur] = ([p.lower() for p in t[2:] if "=" not in p], [])
        elif k == ".ends":
            cur = None
        elif cur and k.startswith("x"):
            toks = [x for x in t[1:] if "=" not in x]
            params = dict(x.lower().split("=", 1) for x in t[1:] if "=" in x)
            cells[cur][1].append((k, [x.lower() for x in toks[:-1]], toks[-1].lower(), params))
    return cells


def flat_devices(cells, cell, portmap, prefix):
    """The kit devices under `cell`, flattened: [(path, nets, model, params)]. `portmap` maps the cell's
    ports to the nets they meet at the level above; an inner net becomes prefix + its hierarchical name
    (ngspice's x1.x2.n), a device's path prefix + its instance names joined by dots. An extracted cell is
    flat already; a schematic cell's parts (its subcircuits in the same netlist) are walked down."""
    ports, insts = cells[cell]
    out = []
    for name, nets, model, params in insts:
        mapped = [portmap[n] if n in portmap else (n if n == "0" else prefix + n) for n in nets]
        if model in cells:
            sub_ports = cells[model][0]
            out += flat_devices(cells, model, dict(zip(sub_ports, mapped)), f"{prefix}{name}.")
        else:
            out.append((prefix + name, mapped, model, params))
    return out


def inner_net(cells, cell, hier):
    """An inner net of `cell` named as in its schematic (e.g. "xfine.fp"), as the netlist at hand names it:
    the schematic keeps the dots (ngspice's hierarchical name), an extraction is flat and the sign-off
    names the net with underscores (x1/n becomes x1_n). Fails if neither is there."""
    if cell not in cells:
        raise KeyError(f"the netlist has no subckt {cell}")
    nets = {n for _, ns, _, _ in cells[cell][1] for n in ns}
    flat = hier.replace(".", "_")
    if flat in nets:
        return flat
    parts = hier.split(".")
    if len(parts) > 1:
        sub = {name: model for name, _, model, _ in cells[cell][1]}.get(parts[0])
        if sub in cells:
            return parts[0] + "." + inner_net(cells, sub, ".".join(parts[1:]))
    elif hier in nets:
        return hier
    raise KeyError(f"{cell} has no net {hier} (nor {flat})")



# The drawn DCO's tank trunks between the coil's landing and the block (design review, Review of the drawn
# DCO, V2): the capacitance-only extraction has no wire resistance, so `make layout` writes the trunks' worst
# path as the kit's metal resistors, subckt dco_trunk (ta tb tc: the coil's side; tp tn ct: the block's),
# from the segments layout/dco.tcl drew (tools/trunk_ladder.py). Every deck that joins the coil to the
# block includes it and puts it between them, as cells/pll_top.spice does.
TRUNK = os.path.join(ROOT, "build", "dco_trunk.spice")


def trunk_include(bench):
    """The .include line of the trunks' netlist; a bench without it stops (run `make layout`)."""
    if not os.path.isfile(TRUNK):
        die(bench, f"missing {TRUNK} (the drawn trunks' resistance): run `make layout`")
    return f".include {TRUNK}\n"


def pair_side(devices, node, gate, vss):
    """One side of the cross-coupled pair among flat_devices' (path, nets, model, params): the nfets with the
    gate on the other tank node (gate) and the channel between this one (node) and vss, written either way
    round (the exact merge keeps fingers written source-for-drain as they are: failures 88)."""
    return [d for d in devices if "nfet" in d[2] and len(d[1]) == 4 and d[1][1] == gate
            and {d[1][0], d[1][2]} == {node, vss}]


# the drawn DCO block's ports in cells/dco.spice's order
DCO_PORTS = (["tp", "tn", "ct", "en", "ib0", "ib1", "ib2", "ibias", "fast"] + [f"c{k}" for k in range(6)]
             + [f"ft{k}" for k in range(15)] + [f"fb{k}" for k in range(4)] + ["fd", "vbf", "vdd", "vss"])

DCO_PART_PORTS = {"xcore": {"ct", "en", "ib0", "ib1", "ib2", "ibias", "fast", "vdd"},
                  "xcoarse": {f"c{k}" for k in range(6)},
                  "xfine": {f"ft{k}" for k in range(15)} | {f"fb{k}" for k in range(4)} | {"fd", "vbf"}}


def dco_part(nets, portmap):
    """Which part of the DCO block (xcore, xcoarse, xfine) a device of it belongs to, from its nets, for
    the schematic's hierarchy and the extraction's flat netlist alike: an inner net names its part
    (x1.n or x1_n), a block port belongs to one part's side (ct, ibias ... the core's; c0-c5 the coarse
    bank's; the fine lines and vbf the fine bank's); what touches only tp, tn and vss is the pair (core)
    or the fixed tank capacitor (coarse, the MIM). `portmap`: the block's ports -> the nets given."""
    inv = {v: k for k, v in portmap.items()}
    for n in nets:
        m = re.search(r"(?:^|\.)(xcore|xcoarse|xfine)[._]", n)
        if m:
            return m.group(1)
        port = inv.get(n)
        for part, ports in DCO_PART_PORTS.items():
            if port in ports:
                return part
    return None


DEFAULT_BAD = re.compile(r"\berror\b|simulation interrupted|failed!|timestep too small|failed to load|cannot open",
                         re.I)


def idle_workers(most):
    """How many of a bench's independent runs to start at once, at most `most`: the cores the machine has
    that its load average over the last minute leaves idle, and at least one. The sign-off already runs
    one bench a core, so a bench that started more runs than there are idle cores would only take time
    from the others (loop_tran's one long run among them); its runs are separate decks, so how many run
    at once changes no figure, only the wall time."""
    idle = (os.cpu_count() or 1) - os.getloadavg()[0]
    return max(1, min(most, int(idle)))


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
