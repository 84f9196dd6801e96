#!/usr/bin/env python3
"""cml bench: the cml_buf cell at one corner.

Drives two copies of cml_buf from ideal tank sinusoids (1.0 V DC, 0.4 V and 0.8 V peak a side,
the tank's range, 3.2 GHz), each with the bench's 200 fF on outp and outn and an ideal 50 uA
standing in for the bias cell's ibias_cml. Prints:
  cml_peak_mv  smallest (max - min) / 2 of any output over the last 2 ns of 6 ns (trap, 2 ps step)
  cml_i_ma     largest supply current of one copy (its vdd plus the 50 uA reference it sinks)
  cml_cin_ff   differential input capacitance seen by the tank: Im(Y) / (2 pi f) at 3.2 GHz from an
               .ac at the copy's bias point (tank at 1.0 V DC)
Checks: cml_peak_mv >= 300 (architecture, Blocks: >= 300 mV peak a side into 200 fF),
cml_i_ma <= 2.5 (the same row), cml_cin_ff <= 30 (this block's own bound: 2.5 % of the tank's
~1.24 pF differential at 3.2 GHz). Exits non-zero on an ngspice error, a failed measure or a miss.
Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, works in SIGNOFF_DIR.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicelib import run_ngspice  # noqa: E402

F0 = 3.2e9


def die(msg):
    sys.stderr.write("cml bench: " + msg + "\n")
    sys.exit(1)


def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        wdir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    except KeyError as e:
        die("missing environment variable %s" % e)
    for p in (header, netlist):
        if not os.path.isfile(p):
            die("missing file %s" % p)
    deck = f"""* cml bench
.include {header}
.include {netlist}
Vdda vdda 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Iba vdda iba 50u
Ibb vddb ibb 50u
* copy a: 0.4 V peak a side, carries the differential .ac source for the input capacitance
Vpa inpa 0 dc 1.0 sin(1.0 0.4 {F0:g}) ac 0.5
Vna inna 0 dc 1.0 sin(1.0 -0.4 {F0:g}) ac 0.5 180
Xa inpa inna outpa outna iba vdda 0 cml_buf
Cpa outpa 0 200f
Cna outna 0 200f
* copy b: 0.8 V peak a side
Vpb inpb 0 dc 1.0 sin(1.0 0.8 {F0:g})
Vnb innb 0 dc 1.0 sin(1.0 -0.8 {F0:g})
Xb inpb innb outpb outnb ibb vddb 0 cml_buf
Cpb outpb 0 200f
Cnb outnb 0 200f
.control
set num_threads=1
option method=trap
ac lin 1 {F0:g} {F0:g}
let yin = -i(vpa)
print imag(yin)
tran 2p 6n 0 2p
meas tran ahi_p max v(outpa) from=4n to=6n
meas tran alo_p min v(outpa) from=4n to=6n
meas tran ahi_n max v(outna) from=4n to=6n
meas tran alo_n min v(outna) from=4n to=6n
meas tran bhi_p max v(outpb) from=4n to=6n
meas tran blo_p min v(outpb) from=4n to=6n
meas tran bhi_n max v(outnb) from=4n to=6n
meas tran blo_n min v(outnb) from=4n to=6n
meas tran ia avg i(vdda) from=4n to=6n
meas tran ib avg i(vddb) from=4n to=6n
.endc
.end
"""
    path = os.path.join(wdir, "cml_bench.sp")
    with open(path, "w") as f:
        f.write(deck)
    out = run_ngspice("cml", path, os.path.join(wdir, "cml_bench.log"), bad=re.compile(r"error|fail", re.I))
    num = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    vals = {}
    for name in ("ahi_p", "alo_p", "ahi_n", "alo_n", "bhi_p", "blo_p", "bhi_n", "blo_n", "ia", "ib"):
        m = re.findall(r"^%s\s*=\s*%s" % (name, num), out, re.M)
        if len(m) != 1:
            die("measure %s did not run" % name)
        vals[name] = float(m[0])
    m = re.findall(r"^imag\(yin\)\s*=\s*%s" % num, out, re.M)
    if len(m) != 1:
        die("the .ac input admittance was not printed")
    cin_ff = float(m[0]) / (2 * math.pi * F0) * 1e15
    peaks = [(vals[p + "hi_" + s] - vals[p + "lo_" + s]) / 2 for p in "ab" for s in "pn"]
    peak_mv = min(peaks) * 1e3
    # supply current of a copy: its vdd source plus the 50 uA it sinks from the reference
    i_ma = max(-vals["ia"], -vals["ib"]) * 1e3
    sys.stderr.write("peaks a side (mV): 0.4 V tank p/n %.1f %.1f, 0.8 V tank p/n %.1f %.1f\n"
                     % tuple(p * 1e3 for p in peaks))
    print("cml_peak_mv = %.1f" % peak_mv)
    print("cml_i_ma = %.3f" % i_ma)
    print("cml_cin_ff = %.2f" % cin_ff)
    misses = []
    if not peak_mv >= 300.0:
        misses.append("cml_peak_mv %.1f < 300" % peak_mv)
    if not i_ma <= 2.5:
        misses.append("cml_i_ma %.3f > 2.5" % i_ma)
    if not (0.0 < cin_ff <= 30.0):
        misses.append("cml_cin_ff %.2f outside (0, 30]" % cin_ff)
    if misses:
        die("miss: " + "; ".join(misses))


if __name__ == "__main__":
    main()
