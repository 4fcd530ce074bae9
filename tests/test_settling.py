"""Settling-run deck and stand-in parameter checks"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from settling import Curve, StandIn, settling_top, stand_in, subckt  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.hold import phase_edges  # noqa: E402
from measure.injection import Injection  # noqa: E402
from measure.raw import check_log, check_output, dot_analyses  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CELLS = """
.subckt ring vc b0 b1 b2 b3 sel selb ref refb p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
.ends
.subckt taps p0 p1 p2 p3 p4 p5 p6 p7 t0 t1 t2 t3 t4 t5 t6 t7 u0 u1 u2 u3 u4 u5 u6 u7 vdd vss
.ends
.subckt counter u0 u3 mode inj_en sel selb en wrap g0 g1 g2 g3 vdd vss
.ends
.subckt filter vc preset_en ps0 ps1 vlo vmid vhi vdd vss
Rzero vc fz 600
Rpair fz fy 10
Cint fz vss 1p
Rleak vlo vmid 1k
.ends
"""

MDLL = """
.subckt mdll ref_in vc pd_en ck0 vdd vss
xrefbuf ref_in ref refb ref_pd ref_clk vdd vss refbuf
xring vc b0 b1 b2 b3 sel selb ref refb p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring
xtaps p0 p1 p2 p3 p4 p5 p6 p7 t0 t1 t2 t3 t4 t5 t6 t7 u0 u1 u2 u3 u4 u5 u6 u7 vdd vss taps
xoutbuf t0 t1 t2 t3 t4 t5 t6 t7 ck0 c1 c2 c3 c4 c5 c6 c7 vdd vss outbuf
xload1 u1 vdd vss mdll_tapload
xcounter u0 u3 mode inj_en sel selb en wrap g0 g1 g2 g3 vdd vss counter
xpfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd vss pfd
xfilter vc preset_en ps0 ps1 vlo vmid vhi vdd vss filter
.ends
.subckt mdll_tapload in vdd vss
.ends
"""

MODEL = StandIn(frequency=4e9, gain=6e9, bend=-5e10, vc=0.30, count=16, rest=-0.12, nth=15.9, select=15.55,
                enter=15.25, leave=0.2, edge=1e-12, ramp=0.02, tap=17e-12)


def test_oscillator_side_replaced():
    top = settling_top(MDLL, CELLS, MODEL)
    lines = top.text.splitlines()
    assert lines[0] == ".subckt mdll_settling ref_in vc pd_en ck0 vdd vss"
    names = [line.split()[0] for line in lines[1:-1]]
    assert "xrefbuf" in names and "xpfd" in names and "xfilter" in names
    for gone in ("xring", "xtaps", "xoutbuf", "xload1", "xcounter"):
        assert gone not in names
    ring = next(line for line in lines if line.startswith("xring_phase"))
    assert ring.split()[1:4] == ["vc", "ref", "refb"] and ring.split()[10] == "u7"
    assert next(line for line in lines if line.startswith("xcounter_phase")).split()[7] == "en"
    assert "ropen_ck0 ck0 vss 1g" in lines
    assert top.filter_nodes == ["xdut.xfilter.fy", "xdut.xfilter.fz"]
    assert top.driven == ["xdut.u7", "xdut.en"]


def test_rewired_nets_follow_mdll():
    # A detector whose enable is tied low keeps it so, and the stand-in drives the counter's net
    mdll = MDLL.replace("xpfd ref_pd u7 en pd_en", "xpfd ref_pd u7 vss pd_en").replace(
        "u0 u3 mode inj_en sel selb en wrap", "u0 u3 mode inj_en sel selb enable wrap")
    top = settling_top(mdll, CELLS, MODEL)
    assert "xpfd ref_pd u7 vss pd_en" in top.text
    assert next(line for line in top.text.splitlines() if line.startswith("xcounter_phase")).split()[7] == "enable"


def test_missing_block_fails():
    with pytest.raises(MeasureError, match="no counter instance"):
        settling_top(MDLL.replace("xcounter u0 u3 mode inj_en sel selb en wrap g0 g1 g2 g3 vdd vss counter\n", ""),
                     CELLS, MODEL)
    with pytest.raises(MeasureError, match="no subcircuit"):
        settling_top(MDLL, CELLS.replace(".subckt taps", ".subckt tapz"), MODEL)


def test_project_mdll_is_read():
    ports, body = subckt((ROOT / "circuits/mdll.sp").read_text(), "mdll")
    assert "vc" in ports and any(line.split()[-1] == "ring" for line in body)


def test_stand_in_from_fits():
    curve = Curve(band=7, vc=0.30, fit=np.array([-5e10, 6e9, 3.98e9]), points={}, seconds=0.0, steps=0.0)
    injection = Injection(delay=30e-12, wait=700e-12, count=16, period=250e-12, nth=3.98e-9, error=4e-12, enter=60e-12,
                          select=135e-12, leave=50e-12, tap=17e-12, gate_fall=8e-12, u7_rise=5e-12)
    model = stand_in(curve, injection, 0.7, 0.30)
    assert model.vc == 0.30
    assert model.frequency == pytest.approx(4e9)
    assert model.gain == pytest.approx(6e9 * 4e9 / 3.98e9)
    assert model.bend == pytest.approx(-5e10 * 4e9 / 3.98e9)
    assert model.rest == pytest.approx(-0.12)
    assert model.nth == pytest.approx(15.92)
    assert model.select == pytest.approx(15.54)
    assert model.enter == pytest.approx(15.24)
    assert model.leave == pytest.approx(0.2)
    assert model.ramp == pytest.approx(8e-12 * 4e9 / (2 * np.arctanh(0.6)))


def test_stand_in_taken_about_the_realigned_vc():
    curve = Curve(band=7, vc=0.30, fit=np.array([-5e10, 6e9, 3.98e9]), points={}, seconds=0.0, steps=0.0)
    injection = Injection(delay=30e-12, wait=700e-12, count=16, period=250e-12, nth=3.98e-9, error=4e-12, enter=60e-12,
                          select=135e-12, leave=50e-12, tap=17e-12, gate_fall=8e-12, u7_rise=5e-12)
    model = stand_in(curve, injection, 0.7, 0.302)
    free = 3.98e9 + 6e9 * 0.002 - 5e10 * 0.002 ** 2
    assert model.vc == 0.302
    assert model.hertz(0.302) == pytest.approx(4e9)
    assert model.gain == pytest.approx((6e9 - 2 * 5e10 * 0.002) * 4e9 / free)
    # the scaled curve keeps the free ring's shape: its ratio to the free curve is the same at any vc
    for vc in (0.29, 0.31):
        assert model.hertz(vc) / np.polyval(curve.fit, vc - 0.30) == pytest.approx(4e9 / free, rel=1e-12)


def test_stand_in_curve_inverts():
    for hertz in (3.96e9, 4e9, 4.05e9):
        assert MODEL.hertz(MODEL.vc_at(hertz)) == pytest.approx(hertz, rel=1e-12)
    assert MODEL.vc_at(3.96e9) < MODEL.vc < MODEL.vc_at(4.05e9)
    with pytest.raises(MeasureError, match="never reaches"):
        MODEL.vc_at(4.5e9)


# Carry a run's state into the next deck

def test_state_at_interpolates_and_skips_device_nodes():
    from runner import state_at
    waves = {"time": np.array([0.0, 1e-9, 2e-9]), "v(vc)": np.array([0.30, 0.32, 0.34]),
             "v(n.xdut.xcp.nbit0#di)": np.zeros(3), "i(vdd)": np.ones(3)}
    assert state_at(waves, 1.5e-9) == {"vc": pytest.approx(0.33)}
    with pytest.raises(MeasureError, match="no state"):
        state_at(waves, 2.5e-9)


def test_ic_lines_and_driven_nodes():
    from runner import driven_nodes, ic_lines
    lines = ic_lines({f"n{k}": k / 10 for k in range(8)}, per_line=3)
    assert lines[0] == ".ic v(n0)=0 v(n1)=0.1 v(n2)=0.2"
    assert lines[-1] == "+ v(n6)=0.6 v(n7)=0.7"
    assert ic_lines({}) == []
    deck = "* title\nvdd vdd 0 {vdd}\nvpd_en pd_en 0 PWL(0 0 1n 0.7)\nrsource a b 200\nvx a b 0\n"
    assert driven_nodes(deck) == {"vdd", "pd_en"}


# Run the stand-ins alone on a held vc

PDK = Path(os.environ["PDK_ROOT"]) if os.environ.get("PDK_ROOT") else None
F0 = 4e9
REST = -0.12
T_REF = 4e-9


def stand_in_run(tmp_path, nth, vc):
    """The stand-in ring and counter with a held vc and an ideal reference, three reference cycles."""
    rises = [0.5e-9 + k * T_REF for k in range(4)]
    ref = " ".join(f"{r:.6e} 0 {r + 10e-12:.6e} 0.7 {r + 2e-9:.6e} 0.7 {r + 2e-9 + 10e-12:.6e} 0" for r in rises)
    model = StandIn(frequency=F0, gain=6e9, bend=0.0, vc=0.30, count=16, rest=REST, nth=nth, select=15.55,
                    enter=15.25, leave=0.2, edge=1e-12, ramp=0.02, tap=17e-12)
    deck = "\n".join([
        "* stand-in alone",
        f".include {PDK}/asap7/models/ngspice/7nm_TT.pm",
        f'.include "{ROOT / "benches/standins/ring_phase.sp"}"',
        f'.include "{ROOT / "benches/standins/counter_phase.sp"}"',
        "vdd vdd 0 0.7",
        f"vref ref 0 PWL(0 0 {ref})",
        "vrefb refb 0 0",
        f"vvc vc 0 {vc}",
        model.ring_line("vc", "ref", "refb", "u7").replace("vdd vss", "vdd 0"),
        model.counter_line("en").replace("vdd vss", "vdd 0"),
        "cu7 u7 0 0.3f",
        "cen en 0 0.3f",
        ".ic " + " ".join(f"v({node[5:]})={value}" for node, value in model.start(0.5e-9).items()),
        ".options method=trap reltol=1e-5",
        f".tran 1p {rises[-1] + 0.3e-9:.6e} 0 5p uic",
        ".save v(u7) v(en) v(phase_a) v(phase_b) v(run_a) v(run_b)",
        ".end",
    ])
    (tmp_path / "standin.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    done = subprocess.run(["ngspice", "-b", "-r", "standin.raw", "-o", "standin.log", "standin.sp"], cwd=tmp_path,
                          capture_output=True, text=True, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr[-400:]
    check_log((tmp_path / "standin.log").read_text(), rises[-1] + 0.3e-9, "standin")
    return check_output(tmp_path / "standin.raw", dot_analyses(deck)[0], "standin"), rises, model


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or PDK is None or not (PDK / "asap7").is_dir(),
                                   reason="ngspice is not installed, or PDK_ROOT does not hold the kit")


@pytest.mark.ngspice
@needs_ngspice
def test_stand_in_edges_follow_phase_and_vc(tmp_path):
    # Time the Nth edge after each reference edge for two Nth phases and two control voltages
    timing = {}
    for nth, vc in ((15.9, 0.30), (16.0, 0.30), (15.9, 0.31)):
        waves, rises, model = stand_in_run(tmp_path, nth, vc)
        t = waves["time"]
        u7 = crossings(t, waves["v(u7)"], 0.35)
        en_up, en_down = crossings(t, waves["v(en)"], 0.35), crossings(t, waves["v(en)"], 0.35, rising=False)
        # Look from half a reference period on, since the Nth edge comes just after the next reference edge
        delays = [u7[(u7 > r + T_REF / 2) & (u7 < r + 1.5 * T_REF)][0] - r for r in rises[:-1]]
        timing[nth, vc] = delays[-1]

        # Count N p0 edges and one u7 pulse inside en in every reference cycle
        edges = np.concatenate([phase_edges(t, waves[f"v(phase_{side})"], waves[f"v(run_{side})"], 16)
                                for side in "ab"])
        for start, stop in zip(rises[:-1], rises[1:]):
            assert np.count_nonzero((edges > start) & (edges <= stop)) == 16
            assert np.count_nonzero((u7 > start + T_REF / 2) & (u7 <= stop + T_REF / 2)) == 1
        for edge in u7[u7 > rises[0] + 1e-9]:
            assert np.any((en_up < edge) & (en_up > edge - 0.5e-9))
            assert np.any((en_down > edge) & (en_down < edge + 0.5e-9))

    # Move the Nth edge by a tenth of a period, and by the fitted curve for a higher vc
    assert timing[16.0, 0.30] - timing[15.9, 0.30] == pytest.approx(0.1 / F0, abs=0.05e-12)
    faster = F0 + 6e9 * 0.01
    expected = 15.9 * (1 / faster - 1 / F0)
    assert timing[15.9, 0.31] - timing[15.9, 0.30] == pytest.approx(expected, abs=0.1e-12)


# Which deck a stand-in run starts with

def _settling_runs(monkeypatch, stalls):
    """simulate_settling against a simulate that stalls on the decks named in stalls; returns the decks run."""
    import settling
    from runner import Result
    ran = []

    def simulate(corner, name, text, tstop):
        ran.append(text)
        if text in stalls:
            raise MeasureError(f"{name}: timestep too small")
        return Result({"time": np.array([0.0, tstop])}, "", 0.0, 2)

    monkeypatch.setattr(settling, "simulate", simulate)
    return settling, ran


def _deck(held):
    return ("held deck" if held else "free deck"), None


def test_a_stalled_deck_is_run_again_held(monkeypatch):
    print("the free deck stalls")
    settling, ran = _settling_runs(monkeypatch, {"free deck"})
    result = settling.simulate_settling(None, "calibration", _deck, 1e-9)
    assert ran == ["free deck", "held deck"] and result.held


def test_a_free_deck_that_runs_is_kept(monkeypatch):
    print("the free deck runs")
    settling, ran = _settling_runs(monkeypatch, set())
    result = settling.simulate_settling(None, "calibration", _deck, 1e-9)
    assert ran == ["free deck"] and not result.held


def test_a_held_start_runs_the_held_deck_alone(monkeypatch):
    print("the run starts held")
    settling, ran = _settling_runs(monkeypatch, {"free deck"})
    result = settling.simulate_settling(None, "settling", _deck, 1e-9, held=True)
    assert ran == ["held deck"] and result.held


def test_a_held_deck_that_stalls_fails(monkeypatch):
    print("the held deck stalls as well")
    settling, ran = _settling_runs(monkeypatch, {"free deck", "held deck"})
    with pytest.raises(MeasureError):
        settling.simulate_settling(None, "settling", _deck, 1e-9, held=True)
    assert ran == ["held deck"]
