#!/usr/bin/env python3
"""Merge the parallel devices of an extracted netlist into one line each with m = their count, where the
kit's model makes that line the same circuit as the fingers (a generator: its output is a build file,
never committed).

    python3 tools/merge_parallel.py build/extracted/dco.spice build/dco_merged.spice

Magic's extraction writes a device a finger: the drawn DCO's 68 pair fingers, 512 fine-bank units and 441
coarse-switch fingers are 1,500 device lines where the schematic has about 100, and ngspice spends most of
a transient evaluating devices. The rule (design review, Review of the drawn DCO, V1):

- Only the kinds in MERGED merge: the kit's MOS devices and its MIM capacitor, whose line with m = N is N
  copies of the device (own ngspice runs at tt, ss and ff, 8 copies against one line with m = 8, each
  kind at the extraction's sizes: the operating current and the admittance at 3.2 GHz seen at the drain
  and at the gate equal to ten digits for nfet_01v8, nfet_01v8_lvt and pfet_01v8, and the admittance of
  cap_mim_m3_1).
- Every other line is copied as it is: the poly resistors (res_high_po_0p35 is a wrapper of a wrapper
  whose resistors neither m nor mult multiplies: m = 8 and mult = 8 read the current of one resistor,
  not of eight, in the same runs), any kind not in MERGED, the parasitic capacitors, the subckt lines,
  comments.
- Fingers merge only when their lines are equal but for the name: the same model, the same nets in the
  same order and the same parameters (w, l and the junction areas and perimeters ad, as, pd, ps).
  - A finger written with source and drain the other way round stays apart, even with its ad/as and
    pd/ps exchanged: at vds = 0 the model takes the written drain as the drain, and its charge split
    between drain and source (xpart 0) follows it. An on coarse switch (w = 4, both ends at 0 V) written
    both ways reads Im(Y) at its one end -96.9 against -68.4 uS at 3.2 GHz (own run at tt); merged that
    way, the extraction's tank read Im(Y) up to 2.6 % off at ss (an own signoff sim run of the merge bench).
  - Fingers whose junctions differ stay apart, one line a set of equal ones: their mean is not their sum
    in the kit's BSIM4 models. The effective perimeter clamps at zero below the gate width (permod 1:
    ps - weff, so ps = 0 ... 0.4 read the same at w = 0.47), and each device carries its own fixed 50 Ohm
    body resistances to its junctions (rbodymod 1), so a junction's share of the real part follows how
    the area is split between fingers: two fingers of as = 1 and 3 against their mean of 2 with m = 2
    read Re(Y) 17 % apart at 3.2 GHz, and one fine-bank group (one finger holding the node's whole
    diffusion, as = 42.4, fifteen with none) merged by the mean read Re(Y) 14 times smaller and Im(Y)
    4 % larger than its sixteen fingers (own runs at tt).

Whether the merged netlist is the extraction's circuit is the drawn block's own check (benches/
merge_check.py: the tank's admittance from both). Prints how many device lines went in and came out,
and the count of each kind."""
import sys
from collections import Counter, OrderedDict

# the kinds whose line with m = N is N copies (the runs above); anything else is never merged
MERGED = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
          "sky130_fd_pr__cap_mim_m3_1")
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")


def joined_lines(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


def device(line):
    """(name, nets, model, params as an ordered dict) of an X line, or None."""
    t = line.split()
    if not t or not t[0].upper().startswith("X"):
        return None
    pos = [x for x in t[1:] if "=" not in x]
    params = OrderedDict(x.split("=", 1) for x in t[1:] if "=" in x)
    return t[0], pos[:-1], pos[-1], params


def key_of(nets, model, params):
    """The merge key of a finger (its line but for the name), or None where it is not merged."""
    if model not in MERGED:
        return None
    if model in MOS and len(nets) != 4:
        sys.exit(f"merge_parallel: a {model} line with {len(nets)} nets, not 4")
    return (model, tuple(nets), tuple((k, v) for k, v in params.items() if k != "m"))


def merge(text):
    """-> (merged text, device lines in, device lines out, Counter of kinds in, Counter of kinds out)"""
    lines = joined_lines(text)
    groups = OrderedDict()
    slots = []           # the output, with a group's key where its merged line goes
    n_in, n_out = 0, 0
    kinds_in, kinds_out = Counter(), Counter()
    for line in lines:
        dev = device(line)
        if dev is None:
            slots.append(line)
            continue
        n_in += 1
        name, nets, model, params = dev
        kinds_in[model] += 1
        if "m" in params and params["m"] not in ("1", "1.0"):
            sys.exit(f"merge_parallel: {name} already has m={params['m']}: not an extraction's finger")
        key = key_of(nets, model, params)
        if key is None:
            slots.append(line)
            n_out += 1
            kinds_out[model] += 1
            continue
        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "model": model, "params": params, "n": 0}
            slots.append(key)
            n_out += 1
            kinds_out[model] += 1
        groups[key]["n"] += 1
    out = []
    for s in slots:
        if isinstance(s, str):
            out.append(s)
            continue
        g = groups[s]
        parts = [g["name"]] + g["nets"] + [g["model"]] + [f"{k}={v}" for k, v in g["params"].items()
                                                          if k != "m"]
        if g["n"] > 1:
            parts.append(f"m={g['n']}")
        out.append(" ".join(parts))
    return "\n".join(out) + "\n", n_in, n_out, kinds_in, kinds_out


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    text, n_in, n_out, kin, kout = merge(open(sys.argv[1]).read())
    header = (f"* generated by tools/merge_parallel.py from {sys.argv[1]}: parallel devices merged "
              f"({n_in} device lines into {n_out}); not to be edited\n")
    with open(sys.argv[2], "w") as f:
        f.write(header + text)
    print(f"merge_parallel: {n_in} device lines into {n_out} ("
          + ", ".join(f"{k.replace('sky130_fd_pr__', '')} {kin[k]} -> {kout[k]}" for k in sorted(kin)) + ")")


if __name__ == "__main__":
    main()
