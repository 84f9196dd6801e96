"""tools/merge_parallel.py: which lines merge. Only fingers whose lines are equal but for the name, of the
kinds the kit's models multiply by m, become one line with m = N; everything else is copied as it is.
(Whether the merged netlist is the extraction's circuit is the drawn block's merge bench, benches/
merge_check.py, not this test.)"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_parallel  # noqa: E402

LVT = "sky130_fd_pr__nfet_01v8_lvt"
NETLIST = f"""* test
.subckt dco tp tn vss
X0 tp tn vss vss {LVT} ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X1 tp tn vss vss {LVT} ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X2 tp tn vss vss {LVT} ad=1 pd=4 as=3 ps=8 w=5 l=0.15
X3 vss tn tp vss {LVT} ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X4 tn tp vss vss {LVT} ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X5 a vss vss sky130_fd_pr__res_high_po_0p35 l=44
X6 a vss vss sky130_fd_pr__res_high_po_0p35 l=44
X7 tp a sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
X8 tp a sky130_fd_pr__cap_mim_m3_1 l=3.4
+ w=3.4
X9 a tp sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
X10 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X11 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 tp vss 1f
.ends dco
"""


def test_which_lines_merge():
    text, n_in, n_out, kin, kout = merge_parallel.merge(NETLIST)
    dev = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert (n_in, n_out) == (12, 10) and len(dev) == 10
    # two equal fingers: one line, m=2, in the first one's place
    assert dev[0] == f"X0 tp tn vss vss {LVT} ad=1 pd=4 as=1 ps=4 w=5 l=0.15 m=2"
    # other junction areas, or source and drain written the other way round: lines of their own
    assert dev[1].startswith("X2 ") and "m=" not in dev[1]
    assert dev[2].startswith("X3 vss tn tp vss") and "m=" not in dev[2]
    assert dev[3].startswith("X4 tn tp vss vss") and "m=" not in dev[3]
    # resistors are never merged (the kit's res_high_po_0p35 is not multiplied by m)
    assert [d.split()[0] for d in dev if "res_high_po" in d] == ["X5", "X6"]
    # capacitors: equal lines (a continuation line joined) merge, plates in the other order stay apart
    assert dev[6] == "X7 tp a sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4 m=2"
    assert dev[7].startswith("X9 a tp") and "m=" not in dev[7]
    # a kind the merge has not been shown to scale stays as it is
    assert [d.split()[0] for d in dev if "g5v0d10v5" in d] == ["X10", "X11"]
    assert "C0 tp vss 1f" in text
    assert kin["sky130_fd_pr__res_high_po_0p35"] == kout["sky130_fd_pr__res_high_po_0p35"] == 2
    assert (kin[LVT], kout[LVT]) == (5, 4)


def test_an_extraction_with_m_is_refused():
    try:
        merge_parallel.merge(f"X0 tp tn vss vss {LVT} w=5 l=0.15 m=4\n")
    except SystemExit:
        return
    raise AssertionError("a line with m=4 was merged")
