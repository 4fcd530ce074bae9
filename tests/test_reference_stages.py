"""Stage decks of the reference buffer's jitter estimate"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from measure import MeasureError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

BUFFER = """.subckt refbuf_open ref_in ref refb ref_pd ref_clk vdd vss
Npin in_n ref_in vdd vdd pmos_rvt l=20n nfin=3
Nnin in_n ref_in vss vss nmos_rvt l=20n nfin=3
Npmd mid in_n vdd vdd pmos_rvt l=20n nfin=15
Nnmd mid in_n vss vss nmos_rvt l=20n nfin=15
Npgt mid vss refb_gate vdd pmos_rvt l=20n nfin=27
Npgi ref_gate mid vdd vdd pmos_slvt l=20n nfin=15
Nngi ref_gate mid vss vss nmos_slvt l=20n nfin=15
Cw_mid mid vss 1f
.ends""".splitlines()


def test_internal_stage_drops_its_driver_and_holds_the_next_node():
    print("stage after mid, ref_gate held")
    lines = BENCH.staged_refbuf(BUFFER, "mid", "ref_gate", 0.35)
    text = "\n".join(lines)
    assert lines[0].split()[1:] == ["refbuf_stage", "ref_in", "ref", "refb", "ref_pd", "ref_clk", "vdd", "vss",
                                    "stage_in"]
    assert "Npmd" not in text and "Nnmd" not in text
    # the pass gate has its drain on mid but no rail at its source, so it stays, on the new port
    assert "Npgt stage_in vss refb_gate vdd" in text
    assert "Npgi ref_gate stage_in vdd vdd" in text
    assert "Cw_mid stage_in vss 1f" in text
    assert lines[-2] == "vpin ref_gate vss 0.350000"
    assert lines[-1] == ".ends"


def test_first_stage_keeps_the_port_and_every_device():
    print("stage after ref_in")
    lines = BENCH.staged_refbuf(BUFFER, "ref_in", "mid", 0.3)
    assert lines[0].split()[-1] == "vss"
    assert len(lines) == len(BUFFER) + 1
    assert lines[-2] == "vpin mid vss 0.300000"


def test_last_stage_holds_nothing():
    lines = BENCH.staged_refbuf(BUFFER, "mid", None, 0.3)
    assert not any(line.startswith("vpin") for line in lines)


def test_missing_driver_or_garbled_subcircuit_fails():
    print("a node nothing drives, and a subcircuit without .ends")
    with pytest.raises(MeasureError, match="drives refb_gate"):
        BENCH.staged_refbuf(BUFFER, "refb_gate", None, 0.3)
    with pytest.raises(MeasureError, match=".ends"):
        BENCH.staged_refbuf(BUFFER[:-1], "mid", None, 0.3)
