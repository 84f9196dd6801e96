"""tools/trunk_ladder.py: the drawn trunks' worst path, in series between the coil and the block."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import trunk_ladder  # noqa: E402

SEGMENTS = """# a made-up floor plan: the pair 20 um from the landing, a bank 90 um past it, the fine MIMs 60 um away
landing tp -10 200
landing tn 10 200
segment tp landing pair 20 18 18
segment tp pair coarse_b5 90 18 18
segment tp landing fine_mim 60 16 0
segment tn landing pair 20 18 18
segment tn pair coarse_b5 90 18 18
"""


def test_worst_path_in_series():
    landing, segs = trunk_ladder.parse(SEGMENTS)
    path = trunk_ladder.worst_path(segs["tp"])
    # 60 um of met4 alone at 16 um (3.75 sq, 176 mOhm) outweighs 110 um of both metals at 18 um (108 mOhm)
    assert [s[1] for s in path] == ["fine_mim"]
    assert [s[1] for s in trunk_ladder.worst_path(segs["tn"])] == ["pair", "coarse_b5"]
    text, report = trunk_ladder.netlist("x", landing, segs)
    dev = [ln.split() for ln in text.splitlines() if ln.startswith("R")]
    # tp: one met4 resistor from the coil's side to the port; tn: two segments, each met4 || met5
    assert ["Rtp0_m4", "ta", "tp", "sky130_fd_pr__res_generic_m4", "w=16", "l=60"] in dev
    assert [d[1:3] for d in dev if d[0].startswith("Rtn")] == [["tb", "tn_1"]] * 2 + [["tn_1", "tn"]] * 2
    assert "Vct_short tc ct 0" in text
    assert "108.4 mOhm" in report[1]


@pytest.mark.parametrize("bad", ["segment tp landing pair 20 18\n", "segment tx landing pair 20 18 18\n",
                                 "landing tp 0 0\nsegment tp landing pair 0 18 18\n", "trunk tp 1 2 3\n",
                                 "landing tp 0 0\nlanding tn 0 0\nsegment tp landing a 5 5 5\n"])
def test_unreadable_or_missing_lines_fail(bad):
    with pytest.raises(SystemExit):
        trunk_ladder.parse(bad)


def test_unreached_segment_fails(tmp_path):
    src = tmp_path / "t.txt"
    src.write_text(SEGMENTS + "segment tn nowhere far 5 18 18\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "trunk_ladder.py"), str(src),
                        str(tmp_path / "o.spice")], capture_output=True, text=True)
    assert r.returncode != 0 and "not reached" in r.stderr
