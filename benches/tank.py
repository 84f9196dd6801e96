#!/usr/bin/env python3
"""Tank bench of the drawn DCO's sign-off (its row drawn_range): the drawn block from its extraction, with
the coil model and the DCO's real loads beside it, still covers the specified range with a full coarse
band spared at each end.

$SIGNOFF_NETLIST holds the block `dco` (the extraction of its layout, or its schematic while designing);
the coil's pi model and the loads (bias, dco_buf with its dummy, cml_buf into 200 fF a side) are the
project's cells, included here from cells/ as the DCO bench's deck joins them (benches/dco.sp). One run,
the DCO bench's "bands" run (benches/dco.py: every coarse band at fine code 0 and at fine code 255, trap,
one fixed step of 1/50 of the fastest cycle, the highest current code), made in $SIGNOFF_DIR/bands.
The inner bands are the 62 left when the highest and the lowest band by frequency are spared. Prints:
  range_margin_mhz   min(3120 MHz - the inner bands' lowest frequency, the inner bands' highest - 3280 MHz)
  inner_fmin_ghz, inner_fmax_ghz   the two ends it is taken from
Any failed run, missing vector or band that does not oscillate exits non-zero (benches/dco.py's checks).
"""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import dco as dcob  # noqa: E402  (the DCO bench's deck, bands run and band table)

F_LOW_HZ = 3.12e9    # the inner bands reach below this (specification, the drawn block's row)
F_HIGH_HZ = 3.28e9   # and above this
# the cells beside the block, as benches/dco.sp joins them
BESIDE = ["coil_pi", "bias", "dco_buf", "cml_buf"]


def main():
    t_all = time.time()
    dcob.BENCH = "tank"  # the DCO bench's messages under this bench's name
    env = dcob.environment()
    run_dir = env["SIGNOFF_DIR"]
    cells = dcob.subckts(env["SIGNOFF_NETLIST"])
    if "dco" not in cells:
        dcob.die("the netlist has no subckt dco")
    both = os.path.join(run_dir, "tank_cells.spice")
    with open(both, "w") as f:
        f.write("* the drawn block's netlist and, beside it, the coil model and the loads (cells/)\n"
                f".include {env['SIGNOFF_NETLIST']}\n" +
                "".join(f".include {os.path.join(ROOT, 'cells', c + '.spice')}\n" for c in BESIDE))
    env["SIGNOFF_NETLIST"] = both
    fine_lines = dcob.fine_table(run_dir)
    freq, _ = dcob.run_bands(env, fine_lines, [])
    _, _, fmin, fmax = dcob.band_table(freq, run_dir)
    margin = min(F_LOW_HZ - fmin, fmax - F_HIGH_HZ)
    print(f"range_margin_mhz = {margin / 1e6:.2f}")
    print(f"inner_fmin_ghz = {fmin / 1e9:.5f}")
    print(f"inner_fmax_ghz = {fmax / 1e9:.5f}")
    dcob.log(f"done in {time.time() - t_all:.0f} s (corner {env['corner'] or 'unnamed'})")


if __name__ == "__main__":
    main()
