"""Transistor count of an expanded deck"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from runner import device_count  # noqa: E402

CELLS = """* two levels
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
Cw y vss 1f
.ends
.subckt buffer a y vdd vss
Xfirst a m vdd vss inv
Xsecond m y vdd vss inv
Rw m x 1
.ends
"""


def test_nested_count(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    deck = "* top\nx1 in mid vdd 0 buffer\nx2 mid out vdd 0 inv\nNm1 out in 0 0 nmos_rvt l=20n nfin=1\n+ \nvdd vdd 0 0.7\n"
    assert device_count(deck, [cells]) == 7


def test_continuation_lines_and_params(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    deck = "x1 in\n+ out vdd 0 buffer\nx2 in out vdd 0 inv params: w=2\n"
    assert device_count(deck, [cells]) == 6


def test_unknown_subcircuit_counts_nothing(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    assert device_count("x1 a b nothing\n", [cells]) == 0
