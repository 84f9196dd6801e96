#!/usr/bin/env python3
"""Close the loop on the behavioural blocks (benches/behavioural/) with the product's logic in d_cosim,
through the same script as the transistor loop (benches/loop_tran.py --behavioural ...): presets and
the lock window through the register port, the register defaults' gears.

Usage: run_behavioural_loop.py RUN_FOLDER. The behavioural blocks use no kit models (the drawn trunks'
too: their stand-in is plain resistors), so the header is a stand-in written here with the typical corner's parameters (vdd 1.8 V, 27 C, coil_r 1.0).
Prints what loop_tran prints; exits with its exit code."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the dco block's stand-in (benches/behavioural/dco.spice) joins its parts' stand-ins, listed before it
CELLS = ["coil_pi", "dco_trunk", "dco_core", "dco_coarse", "dco_fine", "dco", "dco_buf", "div2_tspc", "div8", "bbpd",
         "ref_rx", "bias", "cml_buf"]


def main():
    run = os.path.abspath(sys.argv[1])
    os.makedirs(run, exist_ok=True)
    header = os.path.join(run, "header.spice")
    with open(header, "w") as fh:
        fh.write("* stand-in header for the behavioural blocks: no kit models are used\n"
                 ".temp 27\n.param vdd=1.8\n.param coil_r=1.0\n")
    netlist = os.path.join(run, "no_cells.spice")
    with open(netlist, "w") as fh:
        fh.write("* every cell is replaced by its behavioural stand-in\n")
    env = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=run,
               SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    rc = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loop_tran.py"),
                         "--behavioural", ",".join(CELLS)], env=env).returncode
    sys.exit(rc)


if __name__ == "__main__":
    main()
