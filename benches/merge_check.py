#!/usr/bin/env python3
"""Merge bench of the drawn DCO's sign-off (its row merge_admittance; design review, Review of the drawn
DCO, V1): the merged extraction that every DCO bench simulates is the extraction's own circuit, as the
tank sees it.

The same .ac from the two netlists, each with the coil model and the DCO's real loads joined as the tank
bench joins them (benches/dco_tank.sp: the DCO bench's .ac deck, coil_pi, bias, dco_buf with its dummy,
cml_buf into 200 fF a side; a 1 A ac current across the tank, Y = 1 / (v(tp) - v(tn))):
  merged  $SIGNOFF_NETLIST, the extraction with its parallel fingers merged (tools/merge_parallel.py)
  raw     build/extracted/dco.spice, the sign-off's extraction that `make layout` merged, beside it: the
          same cells netlist with its block dco replaced by this one. A missing file fails the bench.
Both blocks must have the ports of cells/dco.spice in its order (the deck joins them by position), and the
merged one must hold the raw one's parasitic capacitors and its device count (the sum of m over each
kind), or the two are not the same extraction and the bench fails.

At the DCO's operating point (the .ac's own) at the product's current code (rtl/regs.sv's register default,
CTRL's ib field, as benches/loop.py reads it) and at the code of the frequency sweeps (benches/dco.py's
IB_SWEEP), the mirror-gate filter's bypass open (benches/dco_tank.sp's fast at 0 V), at bands 0, 31, 32
and 63 and fine codes 0 and 255 (the fine lines through rtl/fine_dec.sv, the DCO bench's fine_table), at
3.0, 3.2 and 3.4 GHz: the real part and the imaginary part of Y from the merged netlist against the raw one,
each as |merged - raw| / |raw|. Where a band resonates near one of the frequencies, Im(Y) nears zero and its
share reads a small absolute difference large: the log gives Y there.
One ngspice run a netlist, one thread, in $SIGNOFF_DIR/merge_raw and merge_merged (about 10-20 s a corner
in own signoff sim runs). Prints:
  y_dev_max_pct      the larger of the two below (the row's figure)
  y_dev_re_max_pct   the worst deviation of Re(Y), %, and where: y_dev_re_ib, _band, _fine, _ghz
  y_dev_im_max_pct   the worst deviation of Im(Y), %, and where: y_dev_im_ib, _band, _fine, _ghz
  dev_lines_raw, dev_lines_merged   the block's device lines in each netlist
Writes merge_check.csv (every point, both netlists). Any failed run, missing value or unparsed line exits
non-zero.
"""
import os
import re
import sys
import time
from collections import Counter

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import dco as dcob  # noqa: E402  (the DCO bench's environment, fine table, .ac deck and its runner)
import loop  # noqa: E402  (read_regs, settings_from_regs: the register defaults as the loop bench reads them)
import spicelib  # noqa: E402

BENCH = "merge"
RAW = os.path.join(ROOT, "build", "extracted", "dco.spice")
BESIDE = ["coil_pi", "bias", "dco_buf", "cml_buf"]   # as benches/tank.py joins them
BANDS = (0, 31, 32, 63)
FINES = (0, 255)
FREQS = (3.0e9, 3.2e9, 3.4e9)


def die(msg):
    dcob.die(msg)


def block_text(text, what):
    """The text of the subckt dco of a netlist."""
    blocks = {k.lower(): v for k, v in spicelib.subckts(text).items()}
    if "dco" not in blocks:
        die(f"{what}: no subckt dco")
    return blocks["dco"]


def inventory(block, what):
    """(ports, device count a kind with m summed, device lines, the other element lines as a Counter)."""
    lines = []
    for raw in block.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    ports, kinds, n_dev, other = None, Counter(), 0, Counter()
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            ports = [p.lower() for p in t[2:] if "=" not in p]
        elif k.startswith("x"):
            pos = [x for x in t[1:] if "=" not in x]
            par = dict(x.lower().split("=", 1) for x in t[1:] if "=" in x)
            try:
                m = int(par.get("m", "1"))
            except ValueError:
                die(f"{what}: {t[0]}: m={par['m']} is not a whole count")
            kinds[pos[-1].lower()] += m
            n_dev += 1
        elif not k.startswith(".ends"):
            other[" ".join(t).lower()] += 1
    if ports is None:
        die(f"{what}: the block has no .subckt line")
    return ports, kinds, n_dev, other


def ac_control(ib_codes, vdd, fine_lines):
    """The control block: at each current code, band and fine code, the lines' levels altered, an .ac at
    FREQS, and each point's Y and frequency printed as `name = re,im`."""
    out = [".control", "set num_threads=1"]
    for ib in ib_codes:
        out += [f"alter v{n} dc = {vdd if (ib >> k) & 1 else 0}" for k, n in enumerate(dcob.IB)]
        for band in BANDS:
            for fine in FINES:
                ft, fb = fine_lines[fine]
                out += [f"alter vc{k} dc = {vdd if (band >> k) & 1 else 0}" for k in range(6)]
                out += [f"alter vft{k} dc = {vdd if ft[k] else 0}" for k in range(15)]
                out += [f"alter vfb{k} dc = {vdd if fb[k] else 0}" for k in range(4)]
                out.append(f"ac lin {len(FREQS)} {FREQS[0]:.6e} {FREQS[-1]:.6e}")
                out.append("let ymc = 1 / (v(tp) - v(tn))")
                for i in range(len(FREQS)):
                    tag = f"{ib}_{band}_{fine}_{i}"
                    out.append(f"let y_{tag} = ymc[{i}]")
                    out.append(f"let f_{tag} = real(frequency[{i}])")
                    out.append(f"print y_{tag} f_{tag}")
    out.append(".endc")
    return "\n".join(out) + "\n"


def read_points(text, name, ib_codes):
    y, f = {}, {}
    for ln in text.splitlines():
        m = re.match(r"\s*([yf])_(\d+)_(\d+)_(\d+)_(\d+)\s*=\s*(.*)$", ln)
        if not m:
            continue
        key = tuple(int(m.group(i)) for i in range(2, 6))
        val = m.group(6).strip()
        try:
            if m.group(1) == "y":
                re_, im_ = val.split(",")
                y[key] = complex(float(re_), float(im_))
            else:
                f[key] = float(val)
        except ValueError:
            die(f"run {name}: unparsed line {ln!r}")
    want = {(ib, b, fc, i) for ib in ib_codes for b in BANDS for fc in FINES for i in range(len(FREQS))}
    if set(y) != want or set(f) != want:
        die(f"run {name}: {len(y)} admittances and {len(f)} frequencies printed of {len(want)}")
    for k, v in f.items():
        if abs(v - FREQS[k[3]]) > 1.0:
            die(f"run {name}: point {k[3]} at {v:.6e} Hz, not {FREQS[k[3]]:.6e} Hz")
    return y


def main():
    t_all = time.time()
    dcob.BENCH = BENCH
    env = dcob.environment()
    run_dir = env["SIGNOFF_DIR"]
    if not os.path.isfile(RAW):
        die(f"the raw extraction {RAW} is missing (`make layout` writes it)")
    cells_text = open(env["SIGNOFF_NETLIST"]).read()
    merged_block = block_text(cells_text, env["SIGNOFF_NETLIST"])
    raw_block = block_text(open(RAW).read(), RAW)
    p_m, k_m, n_m, o_m = inventory(merged_block, "merged")
    p_r, k_r, n_r, o_r = inventory(raw_block, "raw")
    want = [p.lower() for p in spicelib.DCO_PORTS]
    for what, ports in (("merged", p_m), ("raw", p_r)):
        if ports != want:
            die(f"the {what} block's ports are {' '.join(ports)}, not cells/dco.spice's {' '.join(want)}")
    if k_m != k_r:
        die("the merged block is not the raw extraction's devices: "
            + ", ".join(f"{k} {k_r.get(k, 0)} raw, {k_m.get(k, 0)} merged"
                        for k in sorted(set(k_m) | set(k_r)) if k_m.get(k) != k_r.get(k)))
    if o_m != o_r:
        diff = sum(((o_m - o_r) + (o_r - o_m)).values())
        die(f"the merged block's other element lines (parasitic capacitors) differ from the raw one's in "
            f"{diff} lines")
    dcob.log(f"raw {RAW}: {n_r} device lines; merged {env['SIGNOFF_NETLIST']}: {n_m}; "
             f"{sum(k_r.values())} devices, {sum(o_r.values())} other element lines in both")

    beside = "".join(f".include {os.path.join(ROOT, 'cells', c + '.spice')}\n" for c in BESIDE)
    nets = {}
    path = os.path.join(run_dir, "merge_merged_cells.spice")
    with open(path, "w") as f:
        f.write("* the merged netlist and, beside it, the coil model and the loads (cells/)\n"
                f".include {env['SIGNOFF_NETLIST']}\n" + beside)
    nets["merged"] = path
    if cells_text.count(merged_block) != 1:
        die(f"{env['SIGNOFF_NETLIST']}: its block dco was not found once as a whole in its text")
    path = os.path.join(run_dir, "merge_raw_cells.spice")
    with open(path, "w") as f:
        f.write(f"* the cells netlist with its block dco replaced by {RAW}, the coil model and the loads\n"
                + cells_text.replace(merged_block, raw_block) + beside)
    nets["raw"] = path

    _st, _seq, ib_product = loop.settings_from_regs(loop.read_regs())
    ib_codes = sorted({ib_product, dcob.IB_SWEEP})
    fine_lines = dcob.fine_table(run_dir)
    vdd = env["vdd"]
    codes = "* merge bench: every code line at 0 (altered in the control block)\n" + "\n".join(
        f"V{n} {n} 0 dc 0" for n in dcob.IB + dcob.FT + dcob.FB + dcob.CC) + "\n"
    ctl = ac_control(ib_codes, vdd, fine_lines)
    y = {}
    for name in ("raw", "merged"):
        e = dict(env)
        e["SIGNOFF_NETLIST"] = nets[name]
        out, _ = dcob.run_deck(e, f"merge_{name}", dcob.DECK_TANK, codes, ctl)
        y[name] = read_points(out, name, ib_codes)

    rows, worst = [], {"re": (-1.0, None), "im": (-1.0, None)}
    for k in sorted(y["raw"]):
        a, b = y["raw"][k], y["merged"][k]
        if a.real == 0.0 or a.imag == 0.0:
            die(f"point {k}: the raw netlist's Y is {a!r}: a part of it is zero")
        d_re = 100.0 * abs(b.real - a.real) / abs(a.real)
        d_im = 100.0 * abs(b.imag - a.imag) / abs(a.imag)
        rows.append((k, a, b, d_re, d_im))
        if d_re > worst["re"][0]:
            worst["re"] = (d_re, k)
        if d_im > worst["im"][0]:
            worst["im"] = (d_im, k)
    with open(os.path.join(run_dir, "merge_check.csv"), "w") as f:
        f.write("ib,band,fine,f_ghz,re_raw_s,im_raw_s,re_merged_s,im_merged_s,dev_re_pct,dev_im_pct\n")
        for (ib, band, fine, i), a, b, d_re, d_im in rows:
            f.write(f"{ib},{band},{fine},{FREQS[i] / 1e9:.1f},{a.real:.10e},{a.imag:.10e},{b.real:.10e},"
                    f"{b.imag:.10e},{d_re:.6g},{d_im:.6g}\n")
    for part in ("re", "im"):
        d, (ib, band, fine, i) = worst[part]
        a = y["raw"][(ib, band, fine, i)]
        dcob.log(f"worst {part}(Y): {d:.3g} % at ib code {ib}, band {band}, fine {fine}, "
                 f"{FREQS[i] / 1e9:.1f} GHz (raw {a.real * 1e3:+.5f} {a.imag * 1e3:+.5f}j mS, merged "
                 f"{y['merged'][(ib, band, fine, i)].real * 1e3:+.5f} "
                 f"{y['merged'][(ib, band, fine, i)].imag * 1e3:+.5f}j mS)")
    print(f"y_dev_max_pct = {max(worst['re'][0], worst['im'][0]):.4g}")
    for part in ("re", "im"):
        d, (ib, band, fine, i) = worst[part]
        print(f"y_dev_{part}_max_pct = {d:.4g}")
        print(f"y_dev_{part}_ib = {ib}")
        print(f"y_dev_{part}_band = {band}")
        print(f"y_dev_{part}_fine = {fine}")
        print(f"y_dev_{part}_ghz = {FREQS[i] / 1e9:.1f}")
    print(f"dev_lines_raw = {n_r}")
    print(f"dev_lines_merged = {n_m}")
    dcob.log(f"done in {time.time() - t_all:.0f} s (corner {env['corner'] or 'unnamed'})")


if __name__ == "__main__":
    main()
