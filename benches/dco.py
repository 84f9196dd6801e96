#!/usr/bin/env python3
"""DCO bench (specification, The check: rows coarse_inner_low .. coil_budget).

The DCO in transistors (coil_pi and the drawn block dco) with its real loads (bias, dco_buf with
its dummy, cml_buf into 200 fF a side) and the cells' wire loads, from $SIGNOFF_NETLIST, with the models
of $SIGNOFF_HEADER, in $SIGNOFF_DIR. The decks are plain ngspice decks beside this script:
benches/dco.sp (the DCO and its loads), dco_tank.sp (the same for an .ac) and dco_coil.sp (the coil
alone). Each run is made in a folder of its own in $SIGNOFF_DIR, named after the run, where the deck
is copied with the files it includes: the corner's models and the cells' netlist (dco_env.inc), the code
lines (dco_codes.inc) and the control block (dco_ctl.inc), all written here; a designer runs that folder's
copy by hand with the sign-off's start-up file (benches/dco.sp says how). Every figure comes from an
ngspice run made here:

  runs "bands_f0" and "bands_f255" (dco.sp, transient, trap, one fixed step of 1/50 of the fastest cycle),
      at once: every coarse band at fine code 0, and at fine code 255, the code lines stepping every few ns
      (PWL) in one long run each, from the DCO's start at band 0; the frequency of each segment is fitted
      over a fixed window after its switch. The same runs give
      device_v_max: every terminal pair, bulk included, of every MOS device of the drawn block (its parts
      dco_core, dco_coarse and dco_fine), over each window, at the highest current code.
  runs "fine_high", "fine_mid" and "fine_low" (dco.sp, transient, the same method), at once: all 256 fine
      codes in the highest, middle and lowest band (bands sorted by frequency), each from the DCO's start
      at its band and first code, the fine lines driven through the logic's fine_dec: a testbench
      (benches/dco/fine_dec_table.sv) clocks every code through rtl/fine_dec.sv in Icarus Verilog and
      the table it prints is what drives ft/fb here.
  runs "gm_op" (dco.sp, .op) and "gm_ac" (dco_tank.sp, .ac): gm and gds of one side of the pair at the
      lowest current code (one schematic device, or the extraction's fingers of it, summed), and the
      differential admittance across the tank, Y, from an .ac of the whole DCO at that operating point at
      every band's frequency, fine 0 and 255. The drawn block holds the pair, so it stays in: Re(Y) =
      G_tank + gds/2 - gm/2, where G_tank is the loaded tank's loss and gds/2 the pair's own output
      conductance (the two devices' gds in series, seen differentially). The margin (gm/2) / (G_tank +
      gds/2) (architecture, dco_core; design review, Review of the first loop, D) is then
      (gm/2) / (Re(Y) + gm/2), taken at the band of largest Re(Y).
  run "coil" (dco_coil.sp, .ac): the coil model alone, differential Q at 3.2 GHz.

The frequency sweeps run at the highest current code (ib = 7), the code at which device_voltage is
judged. A figure is printed only if its runs succeeded; any ngspice error, missing vector, window
without oscillation or unparsed line exits non-zero with the reason on stderr.
Prints (one `name = number` line each): inner_fmin_ghz inner_fmax_ghz overlap_min_pct
fine_step_max_khz fine_step_min_khz gm_margin device_v_max coil_q fine_step_mid_khz
kdco_khz_per_code band_3g2. Writes bands.csv and fine_{high,mid,low}.csv to $SIGNOFF_DIR.

Run time (design review, Review of the drawn DCO, V3): nearly all of it is five transients in two groups,
the runs of each group at once (run_at_once): the two band runs (0.65 us each at 5 ps), then the three fine
sweeps (1.33 us each at 1/50 of the fastest cycle); an ngspice start costs under a second. With free cores
the bench's wall time is one band run and one sweep: in own signoff sim runs at tt, ss and ff side by side
with six more benches' runs (27 Dec, 15-21 ngspice runs on 8 cores; failures 122) the band runs took
778-887 s and the sweeps 1487-1552 s. Three quarters of each time point is the devices' evaluation (a 60 ns
slice of the fine run at ss on the extraction with its resistors unmerged: 9.4 s of 12.1 s in the load,
3.2 Newton iterations a point; KLU and bypass gave nothing). The segments are not settled inside their
windows, so their lengths are part of the figures, and none is cut:
  - fine codes: 2.8 ns segments (2.2 ns window) in place of 4.2 ns (3.4 ns) saved 18 % of the bench's CPU
    but moved fine_step_max by +6.47 kHz at tt, -1.07 at ss and +11.87 at ff, fine_step_min by -3.46,
    +0.27 and -8.80 (a tenth of their margins: 11.7 and 7.7 kHz), single steps at the thermometer groups'
    edges by up to 44 kHz at ff: the fine bank's slow memory spreads over fewer codes' time.
  - bands: in the 8 ns segments at ss a band's frequency still moves 2.5 MHz between 4-6 and 6-8 ns after
    its switch (band 32, every coarse bit switching; read from the run's own data), so a 2 ns window after
    2 ns would move coarse_overlap from 60.8 to 45.5 % (a tenth of its margin: 3.6).
  - starts: each run starts the DCO at its own first codes, from the operating point there. When fine 0 and
    fine 255 were one band run, the fine-255 half was read while the fine bank still settled after the
    switch between them: against the band tables of the CI run of c9c3a6b, the fine-255 frequencies read
    now are 4.1-5.0 MHz lower at band 0, the first after the switch, and 0.5-0.7 MHz lower at band 63, where
    the fine-0 frequencies are 0.2-1.1 MHz lower at every band (failures 122).
"""
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

BENCH = "dco"
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import spicelib  # noqa: E402  (the netlist's subcircuits, flattened)
FINE_DEC_SV = os.path.join(ROOT, "rtl", "fine_dec.sv")
FINE_TABLE_SV = os.path.join(HERE, "dco", "fine_dec_table.sv")

IB_SWEEP = 7          # current code of the frequency sweeps and of device_voltage (the highest)
IB_START = 0          # current code of startup_margin (the lowest)
T_START = 250e-9      # first segment of each fine sweep: start-up and the fine bank's inner-node settling
T_START_BANDS = 150e-9  # first segment of each of the two band runs (start-up)
T_BAND = 8e-9         # a coarse segment: 4 ns settling, 4 ns window
W_BAND = 4e-9
T_FINE = 4.2e-9       # a fine-code segment: 0.75 ns settling, 3.4 ns window
W_FINE = 3.4e-9
T_EDGE = 50e-12       # code-line edge
T_GUARD = 50e-12      # a window ends this long before the next switch
STEPS_PER_CYCLE = 50


def die(msg):
    print(f"{BENCH}: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def log(msg):
    print(f"{BENCH}: {msg}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- environment, netlist, fine table
def environment():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    miss = [k for k in need if not os.environ.get(k)]
    if miss:
        die("environment lacks " + ", ".join(miss))
    env = {k: os.environ[k] for k in need}
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[k]):
            die(f"{k} names no file: {env[k]}")
    if not os.path.isdir(env["SIGNOFF_DIR"]):
        die(f"SIGNOFF_DIR is no folder: {env['SIGNOFF_DIR']}")
    env["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    hdr = open(env["SIGNOFF_HEADER"]).read()
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", hdr, re.M | re.I)
    if not m:
        die("the header sets no .param vdd")
    env["vdd"] = float(m.group(1))
    if not re.search(r"^\s*\.param\s+coil_r\s*=", hdr, re.M | re.I):
        die("the header sets no .param coil_r")
    return env


def subckts(netlist_path):
    """The netlist's subcircuits: name -> (ports, [(instance, nets, model, params)])."""
    return spicelib.parse_subckts(open(netlist_path).read())


def fine_table(run_dir):
    """Every fine code through the RTL's fine_dec (Icarus Verilog): code -> (ft[0..14], fb[0..3])."""
    for f in (FINE_DEC_SV, FINE_TABLE_SV):
        if not os.path.isfile(f):
            die(f"missing {f}")
    vvp = os.path.join(run_dir, "fine_dec_table.vvp")
    try:
        r = subprocess.run(["iverilog", "-g2012", "-o", vvp, FINE_TABLE_SV, FINE_DEC_SV],
                           capture_output=True, text=True)
    except FileNotFoundError:
        die("iverilog is not on PATH")
    if r.returncode != 0:
        die("iverilog failed: " + r.stderr.strip())
    try:
        r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=run_dir)
    except FileNotFoundError:
        die("vvp is not on PATH")
    if r.returncode != 0:
        die("vvp failed: " + r.stderr.strip())
    table, ended = {}, False
    for line in r.stdout.splitlines():
        t = line.split()
        if not t or t[0] in ("VCD",) or "$finish" in line:
            continue
        if t[0] == "END":
            ended = True
            continue
        if t[0] != "FINE" or len(t) != 4 or not re.fullmatch(r"[01]{15}", t[2]) \
                or not re.fullmatch(r"[01]{4}", t[3]):
            die(f"fine_dec table: unparsed line {line!r}")
        n = int(t[1])
        table[n] = ([int(c) for c in reversed(t[2])], [int(c) for c in reversed(t[3])])
    if not ended or sorted(table) != list(range(256)):
        die("fine_dec table: not every code 0..255 was printed")
    return table


# ---------------------------------------------------------------- decks
FT = [f"ft{k}" for k in range(15)]
FB = [f"fb{k}" for k in range(4)]
CC = [f"c{k}" for k in range(6)]
IB = [f"ib{k}" for k in range(3)]
DCO_PINS = spicelib.DCO_PORTS  # cells/dco.spice


DECK = "dco.sp"             # the DCO with its loads: bands, fine and gm_op runs
DECK_TANK = "dco_tank.sp"   # the same at its operating point, an .ac across the tank: gm_ac
DECK_COIL = "dco_coil.sp"   # the coil alone: coil


def deck_dut(deck):
    """The circuit lines of one of the bench's decks (benches/dco.sp, dco_tank.sp): every line between its
    `.include dco_env.inc` and its `.include dco_codes.inc`."""
    path = os.path.join(HERE, deck)
    if not os.path.isfile(path):
        die(f"missing {path}")
    lines = open(path).read().splitlines()
    low = [l.strip().lower() for l in lines]
    try:
        a, b = low.index(".include dco_env.inc"), low.index(".include dco_codes.inc")
    except ValueError:
        die(f"{path}: no '.include dco_env.inc' before '.include dco_codes.inc'")
    if not a < b:
        die(f"{path}: '.include dco_env.inc' is not before '.include dco_codes.inc'")
    return "\n".join(lines[a + 1:b]) + "\n"


def top(env):
    """The DCO and its loads, joined as in pll_top (vdda = vdd, vss = 0): the circuit of benches/dco.sp,
    after the corner's models and the cells' netlist."""
    return (f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n" + spicelib.trunk_include(BENCH)
            + deck_dut(DECK))


def pwl_sources(schedule, vdd, names, value_of):
    """schedule: list of (t_start, state). One behavioural source a line, V = pwl(time, ...), edges of
    T_EDGE at each change. A B-source's pwl sets no breakpoints: with a 5-6 ps step, a breakpoint
    microseconds into a run lands within one rounding unit of the simulator's clock, below its
    minimum step (1e-11 of the step), and the run stops with 'timestep too small'."""
    out = []
    for name in names:
        pts, last = [], None
        for t0, st in schedule:
            v = value_of(name, st)
            if last is None:
                pts.append((0.0, v))
            elif v != last:
                pts.append((t0, last))
                pts.append((t0 + T_EDGE, v))
            last = v
        # the pwl function extrapolates its first and last segments: close with a flat segment
        # reaching past the end of the run
        pts.append((schedule[-1][0] + 1e-6, last))
        if len(pts) == 2:
            out.append(f"V{name} {name} 0 dc {vdd * pts[0][1]:.4g}")
        else:
            items = [f"{t:.9e}, {v}" for t, v in pts]
            rows = [", ".join(items[i:i + 8]) for i in range(0, len(items), 8)]
            body = ",\n+ ".join(rows)
            out.append(f"B{name} {name} 0 V = {vdd:.4g}*pwl(time,\n+ {body})")
    return "\n".join(out)


STEPPING_OK = re.compile(r"^Warning: singular matrix:[^\n]*\n\s*\nNote: Source stepping completed", re.M)


def check_run(rc, out, err, name, path):
    """Fail on a non-zero exit or an error line of an ngspice run (out, err: its stdout, stderr)."""
    # a singular matrix met inside source stepping that then completes is the operating point's own
    # search (seen at ff); any other singular matrix fails the run
    text = STEPPING_OK.sub("Note: Source stepping completed", out + err)
    bad = [l for l in text.splitlines()
           if re.search(r"\berror\b|no such vector|singular matrix|timestep too small|"
                        r"doAnalyses|aborted|not found|unknown", l, re.I)
           and not re.search(r"gmin stepping|source stepping", l, re.I)]
    if rc != 0 or bad:
        die(f"ngspice run {name} failed (rc {rc}): " + "; ".join(bad[:5]) +
            f" (see {path} and its .log)")


def run_ngspice(deck, name, run_dir):
    path = os.path.join(run_dir, f"dco_{name}.sp")
    with open(path, "w") as f:
        f.write(deck)
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=run_dir)
    with open(os.path.join(run_dir, f"dco_{name}.log"), "w") as f:
        f.write(r.stdout + "\n--- stderr ---\n" + r.stderr)
    check_run(r.returncode, r.stdout, r.stderr, name, path)
    log(f"run {name}: {time.time() - t0:.0f} s")
    return r.stdout


def run_deck(env, name, deck, codes=None, ctl=None):
    """Run one of the bench's decks (benches/dco.sp, dco_tank.sp, dco_coil.sp) in the run folder's folder
    `name`: the deck copied there with the files it includes, dco_env.inc (the corner's models and the
    cells' netlist), dco_codes.inc (codes) and dco_ctl.inc (ctl). Returns its stdout and
    the folder."""
    src = os.path.join(HERE, deck)
    if not os.path.isfile(src):
        die(f"missing {src}")
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, deck)
    shutil.copy(src, path)
    files = {"dco_env.inc": f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
                            + spicelib.trunk_include(BENCH),
             "dco_codes.inc": codes, "dco_ctl.inc": ctl}
    for fname, text in files.items():
        if text is not None:
            with open(os.path.join(folder, fname), "w") as f:
                f.write(text)
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"dco_{name}.log"), "w") as f:
        f.write(r.stdout + "\n--- stderr ---\n" + r.stderr)
    check_run(r.returncode, r.stdout, r.stderr, name, path)
    log(f"run {name}: {time.time() - t0:.0f} s")
    return r.stdout, folder


def read_raw(path):
    """ngspice binary raw file (real data): dict name -> array."""
    if not os.path.isfile(path):
        die(f"ngspice wrote no {path}")
    with open(path, "rb") as f:
        data = f.read()
    pos = data.find(b"Binary:\n")
    if pos < 0:
        die(f"{path}: not a binary raw file")
    head = data[:pos].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, l in enumerate(head):
        if l.startswith("No. Variables:"):
            nvar = int(l.split(":")[1])
        elif l.startswith("No. Points:"):
            npts = int(l.split(":")[1])
        elif l.startswith("Flags:") and "complex" in l:
            die(f"{path}: complex data where real was expected")
        elif l.startswith("Variables:"):
            for v in head[i + 1:i + 1 + nvar]:
                names.append(v.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        die(f"{path}: unparsed header")
    arr = np.frombuffer(data[pos + 8:pos + 8 + 8 * nvar * npts], dtype="<f8")
    if arr.size != nvar * npts:
        die(f"{path}: truncated data")
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


# ---------------------------------------------------------------- frequency measurement
def crossings(t, v):
    """Zero crossings of v (both directions), cubic-interpolated on the four points about each."""
    s = np.signbit(v)
    idx = np.nonzero(s[:-1] != s[1:])[0]
    idx = idx[(idx >= 1) & (idx + 2 < len(v))]
    out = np.empty(len(idx))
    for j, i in enumerate(idx):
        tt, vv = t[i - 1:i + 3], v[i - 1:i + 3]
        x0 = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        c = np.polyfit(tt - x0, vv, 3)
        r = np.roots(c)
        r = r[np.isreal(r)].real + x0
        r = r[(r >= t[i]) & (r <= t[i + 1])]
        out[j] = r[0] if len(r) else x0
    return out


def window_freq(tc, t0, t1, what):
    """Frequency over [t0, t1) from a least-squares fit of the crossing times (both directions) against
    their count k: t_k = t_0 + k T/2 + d (-1)^k. The alternating term d takes the duty's unequal half
    periods: a straight line alone is biased by them whenever the window holds an even count (at ff band 0
    the half periods differ by 0.35 ps, +-22 kHz a window; failures 97)."""
    c = tc[(tc >= t0) & (tc < t1)]
    if len(c) < 16:
        die(f"{what}: only {len(c)} crossings in its window: no steady oscillation")
    k = np.arange(len(c))
    a = np.column_stack([np.ones(len(c)), k, (-1.0) ** k])
    slope = np.linalg.lstsq(a, c, rcond=None)[0][1]
    hp = np.diff(c)
    if hp.max() > 1.5 * hp.min():
        # alternate half periods differ by duty; the fit of both directions averages them, but a
        # missed or extra crossing is an error
        pair = hp[:-1] + hp[1:]
        if pair.max() > 1.05 * pair.min():
            die(f"{what}: irregular crossings in its window")
    return 1.0 / (2.0 * slope)


def check_step(t, t0, t1, dt, what):
    """Inside a window the simulator must have taken the fixed step."""
    m = (t >= t0) & (t <= t1)
    d = np.diff(t[m])
    if len(d) == 0 or np.max(np.abs(d - dt)) > 1e-3 * dt:
        die(f"{what}: time step not fixed at {dt:.3e} s in its window "
            f"(from {d.min():.3e} to {d.max():.3e})")


# ---------------------------------------------------------------- runs
def tran_files(env, title, schedule, tstop, dt, save, fine_lines):
    """The code lines and the control block of a transient of benches/dco.sp: the current code at IB_SWEEP,
    the code lines following schedule (t0, (coarse, fine)); writes dco_{title}.raw."""
    vdd = env["vdd"]

    def value(name, st):
        coarse, fine = st
        if name.startswith("c"):
            return (coarse >> int(name[1:])) & 1
        ft, fb = fine_lines[fine]
        if name.startswith("ft"):
            return ft[int(name[2:])]
        return fb[int(name[2:])]

    src = pwl_sources(schedule, vdd, FT + FB + CC, value)
    ibs = "\n".join(f"V{n} {n} 0 dc {vdd if (IB_SWEEP >> k) & 1 else 0}" for k, n in enumerate(IB))
    codes = f"* DCO bench, run {title}: current code {IB_SWEEP}, the code lines stepping\n{ibs}\n{src}\n"
    ctl = f""".control
set num_threads=1
set filetype=binary
save {' '.join(save)}
tran {dt:.4e} {tstop:.6e} 0 {dt:.4e}
write dco_{title}.raw {' '.join(save)}
.endc
"""
    return codes, ctl


def block_devices(cells):
    """Every kit device of the drawn block as benches/dco.sp joins it (instance xdco, vss on 0), flattened
    through the schematic's parts or as the extraction has it: [(path, [nets], model, params)]."""
    if "dco" not in cells:
        die("the netlist has no subckt dco")
    ports = cells["dco"][0]
    nets = dict(zip(DCO_PINS, DCO_PINS))
    nets["vss"] = "0"
    if ports != DCO_PINS:
        die(f"dco's ports are {' '.join(ports)}, not {' '.join(DCO_PINS)} as benches/dco.sp joins them")
    return spicelib.flat_devices(cells, "dco", nets, "xdco.")


def device_nodes(cells):
    """Every MOS device of the drawn block: (label, [net of d, g, s, b])."""
    out = []
    for path, nets, model, _ in block_devices(cells):
        if "fet" not in model:
            continue
        if len(nets) != 4:
            die(f"{path}: expected 4 terminals")
        out.append((path, nets))
    if not out:
        die("dco: no MOS device found")
    return out


def vec(raw, node, what):
    if node == "0":
        return 0.0
    key = f"v({node})"
    if key not in raw:
        die(f"{what}: vector {key} missing from the raw file")
    return raw[key]


def run_at_once(jobs):
    """jobs: [(fn, args)], each an independent ngspice run (each in its own folder, each one thread). All are
    started at once and the first failure, in list order, stops the bench. The DCO bench is the longest of
    the sign-off with loop_tran: at once, its runs take a larger share of a busy machine, so its wall time
    falls while its core time stays the same (each run starts the DCO itself: a few per cent more deck)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futs = [pool.submit(fn, *args) for fn, args in jobs]
        concurrent.futures.wait(futs)
    return [f.result() for f in futs]


def run_bands(env, fine_lines, devs):
    """Every coarse band at fine code 0 and at fine code 255: two transients at once, one for each fine
    code ("bands_f0", "bands_f255"), each starting the DCO at band 0 and stepping the bands."""
    dt = 5e-12  # 1/50 of a 4 GHz cycle: covers the fastest band at every corner
    nodes = sorted({n for _, h in devs for n in h if n != "0"} | {"tp", "tn"})
    jobs = []
    for fine in (0, 255):
        sched, windows = [], []
        t = 0.0
        for band in range(64):
            seg = T_START_BANDS if band == 0 else T_BAND
            sched.append((t, (band, fine)))
            windows.append((band, fine, t + seg - W_BAND - T_GUARD, t + seg - T_GUARD))
            t += seg
        jobs.append((bands_half, (env, fine_lines, devs, nodes, f"bands_f{fine}", sched, windows, t, dt)))
    freq, vmax, vwhere = {}, 0.0, ""
    for f, (v, where) in run_at_once(jobs):
        freq.update(f)
        if v > vmax:
            vmax, vwhere = v, where
    if devs:
        log(f"device_v_max at {vwhere}")
    return freq, vmax


def bands_half(env, fine_lines, devs, nodes, title, sched, windows, tstop, dt):
    codes, ctl = tran_files(env, title, sched, tstop, dt, [f"v({n})" for n in nodes], fine_lines)
    _, folder = run_deck(env, title, DECK, codes, ctl)
    raw = read_raw(os.path.join(folder, f"dco_{title}.raw"))
    tt = raw.get("time")
    if tt is None:
        die(f"{title}: no time vector")
    vd = vec(raw, "tp", title) - vec(raw, "tn", title)
    tc = crossings(tt, vd)
    freq = {}
    vmax, vwhere = 0.0, ""
    for band, fine, t0, t1 in windows:
        check_step(tt, t0, t1, dt, f"{title}: band {band} fine {fine}")
        freq[(band, fine)] = window_freq(tc, t0, t1, f"{title}: band {band} fine {fine}")
        m = (tt >= t0) & (tt < t1)
        for label, hier in devs:
            v = [vec(raw, n, title) for n in hier]
            v = [x[m] if isinstance(x, np.ndarray) else np.zeros(m.sum()) for x in v]
            for i in range(4):
                for j in range(i + 1, 4):
                    d = np.max(np.abs(v[i] - v[j]))
                    if d > vmax:
                        vmax = d
                        vwhere = f"{label} terminals {'dgsb'[i]}{'dgsb'[j]}, band {band} fine {fine}"
    return freq, (vmax, vwhere)


def run_fine(band, up):
    """One sweep: the DCO started at the band and its first code for T_START, then every code for T_FINE."""
    sched, windows = [], []
    t = 0.0
    codes = list(range(256)) if up else list(range(255, -1, -1))
    for j, n in enumerate(codes):
        seg = T_START if j == 0 else T_FINE
        sched.append((t, (band, n)))
        windows.append((n, t + seg - W_FINE - T_GUARD, t + seg - T_GUARD))
        t += seg
    return sched, windows, t


def measure_fine(env, fine_lines, plan, fmax):
    """plan: [(label, band, ascending)]: one transient a sweep ("fine_<label>"), all at once."""
    dt = np.floor(1.0 / (STEPS_PER_CYCLE * fmax * 1.02) / 1e-14) * 1e-14
    dt = min(dt, 6.25e-12)
    got = run_at_once([(fine_sweep, (env, fine_lines, label, band, up, dt)) for label, band, up in plan])
    return {label: f for (label, _, _), f in zip(plan, got)}, dt


def fine_sweep(env, fine_lines, label, band, up, dt):
    title = f"fine_{label}"
    sched, windows, tstop = run_fine(band, up)
    codes, ctl = tran_files(env, title, sched, tstop, dt, ["v(tp)", "v(tn)"], fine_lines)
    _, folder = run_deck(env, title, DECK, codes, ctl)
    raw = read_raw(os.path.join(folder, f"dco_{title}.raw"))
    tt = raw.get("time")
    if tt is None:
        die(f"{title}: no time vector")
    tc = crossings(tt, vec(raw, "tp", title) - vec(raw, "tn", title))
    res = {}
    for n, t0, t1 in windows:
        check_step(tt, t0, t1, dt, f"{title}: code {n}")
        res[n] = window_freq(tc, t0, t1, f"{title}: code {n}")
    return res


def run_gm(env, cells, freq):
    """The start-up margin at the lowest current code: the pair's gm and gds at the operating point, and
    the differential admittance across the tank at every band's frequency (fine 0 and 255) with the pair
    in it. The pair is one side's devices of the block that have the drain on one tank node and the gate on
    the other (one schematic device, or the extraction's fingers, summed); ngspice's @m[gm] of a device
    already counts its m. The .ac's Re(Y) = G_tank + gds/2 - gm/2, so the loaded tank's loss with the pair's
    own is G_tank + gds/2 = Re(Y) + gm/2 and the margin is (gm/2) / (Re(Y) + gm/2)."""
    devs = block_devices(cells)
    pair = [(path, nets, model) for path, nets, model, _ in spicelib.pair_side(devs, "tp", "tn", "0")]
    other = spicelib.pair_side(devs, "tn", "tp", "0")
    if not pair or not other:
        die("dco: did not find the cross-coupled pair (drain on one tank node, gate on the other)")
    vdd = env["vdd"]
    ibs = "\n".join(f"V{n} {n} 0 dc {vdd if (IB_START >> k) & 1 else 0}" for k, n in enumerate(IB))
    codes = "\n".join(f"V{n} {n} 0 dc 0" for n in FT + FB + CC)
    vecs = {q: [f"@m.{path}.m{model}[{q}]" for path, _, model in pair] for q in ("gm", "gds", "id")}
    alters_hi = "\n".join(f"alter v{n} dc = {vdd if (IB_SWEEP >> k) & 1 else 0}"
                           for k, n in enumerate(IB))
    prints = "\n".join(f"print {v}" for q in ("gm", "gds", "id") for v in vecs[q])
    ctl_op = f""".control
set num_threads=1
op
print v(ct)
{prints}
echo "code_hi"
{alters_hi}
op
{chr(10).join(f"print {v}" for v in vecs["id"])}
.endc
"""
    out, _ = run_deck(env, "gm_op", DECK,
                      f"* DCO bench, run gm_op: current code {IB_START}, every code line at 0\n{ibs}\n{codes}\n",
                      ctl_op)
    if "code_hi" not in out:
        die("gm_op: the second operating point was not printed")
    lo, hi = out.split("code_hi", 1)

    def read(text, names):
        got = {}
        for l in text.splitlines():
            m = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", l)
            if m and m.group(1).lower() in names:
                got[m.group(1).lower()] = float(m.group(2))
        if len(got) != len(names):
            die(f"gm_op: {len(names) - len(got)} of {len(names)} values not printed")
        return got

    val = read(lo, {v.lower() for q in vecs for v in vecs[q]} | {"v(ct)"})
    gm = sum(val[v.lower()] for v in vecs["gm"])
    gds = sum(val[v.lower()] for v in vecs["gds"])
    idd = sum(abs(val[v.lower()]) for v in vecs["id"])   # a finger written source-for-drain reads -id
    vct = val["v(ct)"]
    idhi = sum(abs(x) for x in read(hi, {v.lower() for v in vecs["id"]}).values())
    if not gds > 0.0:
        die(f"gm_op: gds of the pair's side is {gds!r}, not positive")
    log(f"pair: {len(pair)} device(s) a side; dc current of the pair (the DAC's): {2 * idd * 1e3:.3f} mA at "
        f"ib code {IB_START}, {2 * idhi * 1e3:.3f} mA at ib code {IB_SWEEP}")
    # .ac of the whole DCO at that operating point: one line a band and fine code
    lines = []
    for (band, fine), f in sorted(freq.items()):
        alters = []
        for k in range(6):
            alters.append(f"alter vc{k} dc = {vdd if (band >> k) & 1 else 0}")
        for k in range(15):
            alters.append(f"alter vft{k} dc = {vdd if fine == 255 else 0}")
        for k in range(4):
            alters.append(f"alter vfb{k} dc = {vdd if fine == 255 else 0}")
        lines.append("\n".join(alters) + f"\nac lin 1 {f:.6e} {f:.6e}\n"
                     f"let g_{band}_{fine} = real(1/(v(tp)-v(tn)))\nprint g_{band}_{fine}")
    ctl_ac = f""".control
set num_threads=1
{chr(10).join(lines)}
.endc
"""
    out, _ = run_deck(env, "gm_ac", DECK_TANK,
                      f"* DCO bench, run gm_ac: current code {IB_START}, every code line at 0\n{ibs}\n{codes}\n",
                      ctl_ac)
    g = {}
    for l in out.splitlines():
        if not l.startswith("g_"):
            continue
        m = re.match(r"g_(\d+)_(\d+)\s*=\s*([-+0-9.eE]+)\s*$", l)
        if not m:
            die(f"gm_ac: unparsed line {l!r}")
        g[(int(m.group(1)), int(m.group(2)))] = float(m.group(3))
    if set(g) != set(freq):
        die(f"gm_ac: {len(g)} of {len(freq)} conductances printed")
    worst = max(g, key=lambda k: g[k])
    loss = g[worst] + gm / 2.0
    log(f"gm {gm * 1e3:.2f} mS, gds {gds * 1e3:.3f} mS at id {idd * 1e3:.3f} mA, v(ct) {vct:.3f} V "
        f"(ib code {IB_START}); Re(Y) across the tank {g[worst] * 1e3:.3f} mS at band {worst[0]} fine "
        f"{worst[1]} (the largest); the loaded tank's loss with the pair's gds/2 {loss * 1e3:.3f} mS, "
        f"of which the pair's gds/2 {gds / 2 * 1e3:.3f} mS")
    if not loss > 0.0:
        die(f"gm_ac: the tank's loss reads {loss!r} S, not positive")
    return (gm / 2.0) / loss


def run_coil(env):
    out, _ = run_deck(env, "coil", DECK_COIL)
    for l in out.splitlines():
        t = l.split()
        if len(t) == 2 and t[0] == "COILQ":
            return float(t[1])
    die("coil: Q not printed")


def band_table(freq, run_dir):
    """The band table from the bands run: writes bands.csv; returns the bands (band, f at fine 0, f at fine
    255), the same sorted by frequency (the middle of each band's range, highest first), and the inner
    bands' (one spared at each end) lowest and highest frequency."""
    bands = []
    for b in range(64):
        f0, f255 = freq[(b, 0)], freq[(b, 255)]
        bands.append((b, f0, f255))
    with open(os.path.join(run_dir, "bands.csv"), "w") as f:
        f.write("band,f_fine0_hz,f_fine255_hz\n")
        for b, f0, f255 in bands:
            f.write(f"{b},{f0:.6f},{f255:.6f}\n")
    for b, f0, f255 in bands:
        if not f255 < f0:
            die(f"band {b}: fine code 255 ({f255:.6e} Hz) is not below fine code 0 ({f0:.6e} Hz)")
    srt = sorted(bands, key=lambda x: -(x[1] + x[2]) / 2)  # highest first
    inner = srt[1:-1]
    return bands, srt, min(x[2] for x in inner), max(x[1] for x in inner)


# ---------------------------------------------------------------- main
def main():
    t_all = time.time()
    env = environment()
    run_dir = env["SIGNOFF_DIR"]
    cells = subckts(env["SIGNOFF_NETLIST"])
    for c in ("coil_pi", "dco", "dco_buf", "cml_buf", "bias"):
        if c not in cells:
            die(f"the netlist has no subckt {c}")
    fine_lines = fine_table(run_dir)
    devs = device_nodes(cells)

    coil_q = run_coil(env)
    freq, vmax = run_bands(env, fine_lines, devs)

    bands, srt, inner_fmin, inner_fmax = band_table(freq, run_dir)
    ovl = []
    for a, b in zip(srt[:-1], srt[1:]):
        shared = min(a[1], b[1]) - max(a[2], b[2])
        narrow = min(a[1] - a[2], b[1] - b[2])
        ovl.append(100.0 * shared / narrow)
    b32 = min(bands, key=lambda x: abs((x[1] + x[2]) / 2 - 3.2e9))
    kdco = (b32[1] - b32[2]) / 255.0

    # fine sweeps: highest, middle and lowest band by frequency
    high, mid, low = srt[0][0], srt[len(srt) // 2][0], srt[-1][0]
    plan = [("high", high, True), ("mid", mid, False), ("low", low, True)]
    fmax = max(x[1] for x in bands)
    fine, dt = measure_fine(env, fine_lines, plan, fmax)
    steps_all, mean_mid = [], None
    for label, band, _ in plan:
        f = fine[label]
        st = np.array([f[n] - f[n + 1] for n in range(255)])
        steps_all.append(st)
        if label == "mid":
            mean_mid = (f[0] - f[255]) / 255.0
        with open(os.path.join(run_dir, f"fine_{label}.csv"), "w") as fh:
            fh.write(f"# band {band}, fixed step {dt:.4e} s\ncode,f_hz,step_hz\n")
            for n in range(256):
                fh.write(f"{n},{f[n]:.3f},{(f[n] - f[n + 1]) if n < 255 else float('nan'):.3f}\n")
        log(f"fine {label} band {band}: {f[0] / 1e9:.6f} .. {f[255] / 1e9:.6f} GHz, steps "
            f"{st.min() / 1e3:.1f} .. {st.max() / 1e3:.1f} kHz")
    steps = np.concatenate(steps_all)

    gm_margin = run_gm(env, cells, freq)

    print(f"inner_fmin_ghz = {inner_fmin / 1e9:.5f}")
    print(f"inner_fmax_ghz = {inner_fmax / 1e9:.5f}")
    print(f"overlap_min_pct = {min(ovl):.2f}")
    print(f"fine_step_max_khz = {steps.max() / 1e3:.2f}")
    print(f"fine_step_min_khz = {steps.min() / 1e3:.2f}")
    print(f"gm_margin = {gm_margin:.3f}")
    print(f"device_v_max = {vmax:.4f}")
    print(f"coil_q = {coil_q:.4f}")
    print(f"fine_step_mid_khz = {mean_mid / 1e3:.2f}")
    print(f"kdco_khz_per_code = {kdco / 1e3:.2f}")
    print(f"band_3g2 = {b32[0]}")
    log(f"done in {time.time() - t_all:.0f} s (corner {env['corner'] or 'unnamed'})")


if __name__ == "__main__":
    main()
