"""tools/merge_parallel.py: parallel fingers of an extraction become one device with m = N."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_parallel  # noqa: E402

NETLIST = """* test
.subckt dco tp tn vss
X0 vss tn tp vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=3 ps=8 w=5 l=0.15
X1 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X2 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X3 a vss vss sky130_fd_pr__res_high_po_0p35 l=44
X4 vss a vss sky130_fd_pr__res_high_po_0p35 l=44
X5 tp a sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
X6 a tp sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
C0 tp vss 1f
.ends dco
"""


def test_merge():
    text, n_in, n_out = merge_parallel.merge(NETLIST)
    assert (n_in, n_out) == (7, 5)
    dev = [l for l in text.splitlines() if l.startswith("X")]
    # the two tp-side fingers, one of them written the other way round: one device, m=2, the swapped
    # finger's source and drain areas exchanged before the mean
    assert dev[0] == ("X0 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=6 as=1 ps=4 w=5 l=0.15 m=2")
    assert dev[1].startswith("X2 tn tp vss vss") and "m=" not in dev[1]
    assert dev[2].endswith("l=44 m=2")
    # capacitors keep their plates' order: the two are not parallel in the same sense
    assert sum(1 for d in dev if "cap_mim" in d) == 2
    assert "C0 tp vss 1f" in text
