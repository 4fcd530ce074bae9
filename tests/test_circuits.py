"""Transistor-only circuit check"""

import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
KIT_MODELS = {f"{kind}_{flavour}" for kind in ("nmos", "pmos") for flavour in ("rvt", "lvt", "slvt", "sram")}
ALLOWED = {"n", "x", "r", "c"}
FORBIDDEN_CARDS = {".include", ".inc", ".lib", ".model", ".param"}
SUPPLIES = {"vdd", "vss"}

PORTS = {
    "refbuf": "ref_in ref refb ref_pd ref_clk",
    "ring": "vc b0 b1 b2 b3 sel selb ref refb p0 p1 p2 p3 p4 p5 p6 p7",
    "taps": "p0 p1 p2 p3 p4 p5 p6 p7 t0 t1 t2 t3 t4 t5 t6 t7 u0 u1 u2 u3 u4 u5 u6 u7",
    "counter": "u0 u3 mode inj_en sel selb en wrap g0 g1 g2 g3",
    "pfd": "ref_pd u7 en pd_en up upb dn dnb lk_early lk_late",
    "cp": "up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vc",
    "filter": "vc preset_en ps0 ps1 vlo vmid vhi",
    "bias": "bias_en ibias vlo vmid vhi",
    "outbuf": "t0 t1 t2 t3 t4 t5 t6 t7 ck0 ck45 ck90 ck135 ck180 ck225 ck270 ck315",
}


def netlist_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        # Drop comments and join continuations
        line = raw.split(";")[0]
        line = re.sub(r"(^|\s)\$.*", "", line)
        line = line.split("//")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                lines.append((number, line[1:].strip()))
            else:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"\{[^}]*\}|[^\s{]+", line)


def circuit_problems(text, name):
    problems = []
    subckts = {}
    current = None

    for number, line in netlist_lines(text):
        words = tokens(line)
        where = f"line {number}"

        # Check dot cards
        if line.startswith("."):
            card = words[0]
            if card in FORBIDDEN_CARDS:
                problems.append(f"{where}: {card} is not allowed in a circuit file")
            elif card == ".subckt":
                if len(words) < 2:
                    problems.append(f"{where}: .subckt without a name")
                    continue
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                current = {"name": words[1], "ports": ports, "nodes": set(), "wires": {},
                           "hierarchical": False, "line": number}
                subckts[words[1]] = current
            elif card == ".ends":
                current = None
            continue

        # Check element letters
        letter = line[0]
        if letter not in ALLOWED:
            problems.append(f"{where}: element {words[0]} is not a transistor, subcircuit, R or C")
            continue
        if current is None:
            problems.append(f"{where}: element {words[0]} outside any .subckt")
            continue

        # Check devices and passives
        if letter == "n":
            if len(words) < 6:
                problems.append(f"{where}: device {words[0]} has too few fields")
                continue
            model = words[5]
            if model not in KIT_MODELS:
                problems.append(f"{where}: device {words[0]} uses {model}, not a kit model")
            bulk = {"nmos": "vss", "pmos": "vdd"}.get(model[:4])
            if bulk and words[4] != bulk:
                problems.append(f"{where}: device {words[0]} has bulk {words[4]}, not {bulk}")
            current["nodes"].update(words[1:5])
        elif letter in "rc":
            scale = "rscale" if letter == "r" else "cscale"
            value = words[3] if len(words) > 3 else ""
            value = re.sub(r"^[rc]=", "", value)
            if not (value.startswith("{") and scale in value):
                problems.append(f"{where}: {words[0]} value {value or 'missing'} is not written with {scale}")
            current["nodes"].update(words[1:3])
            if letter == "c" and words[0].startswith("cw_"):
                current["wires"][words[0][3:]] = words[1:3]
                if not all(part in value for part in ("cwire", "wscale", "cscale")):
                    problems.append(f"{where}: wire capacitor {words[0]} is not cwire*wscale*cscale")
        else:
            current["hierarchical"] = True

    # Check the main subcircuit and helper names
    main = subckts.get(name)
    if main is None:
        problems.append(f"no .subckt named {name}")
    else:
        if main["ports"][-2:] != ["vdd", "vss"]:
            problems.append(f".subckt {name} ports do not end with vdd vss")
        if name in PORTS and main["ports"] != PORTS[name].split() + ["vdd", "vss"]:
            problems.append(f".subckt {name} ports differ from the block's fixed list")
    for helper in subckts:
        if helper != name and not helper.startswith(name + "_"):
            problems.append(f".subckt {helper} does not carry the prefix {name}_")

    # Check one wire capacitor on every internal net of a leaf subcircuit
    for subckt in subckts.values():
        if subckt["hierarchical"]:
            continue
        internal = subckt["nodes"] - set(subckt["ports"]) - SUPPLIES - {"0"}
        for net in sorted(internal):
            wire = subckt["wires"].get(net)
            if wire is None:
                problems.append(f".subckt {subckt['name']}: net {net} has no Cw_{net}")
            elif wire != [net, "vss"]:
                problems.append(f".subckt {subckt['name']}: Cw_{net} is not from {net} to vss")
    return problems


# Check the checker on known text

CLEAN = """* Test inverter
.subckt inv a y vdd vss
Nmn y a vss vss nmos_rvt l=20n nfin=2 $ fo4 sizing
Nmp y a vdd vdd pmos_lvt l=20n
+ nfin=3 $ continued line
Nmn2 mid a vss vss nmos_slvt l=20n nfin=2
Nmn3 y a mid vss nmos_slvt l=20n nfin=2
R1 y mid {2k*rscale}
C1 y vss { 1p * cscale }
Cw_mid mid vss {cwire*wscale*cscale}
* V1 y vss 0.7 mentioned in a comment only
.ends

.subckt inv_load a vdd vss
Xload a y2 vdd vss inv
.ends
"""


def test_clean_circuit_passes():
    assert circuit_problems(CLEAN, "inv") == []


@pytest.mark.parametrize("line, words", [
    ("B1 y vss V=v(a)", "element b1"),
    ("V1 y vss 0.7", "element v1"),
    ("Ibias y vss 1u", "element ibias"),
    ("E1 y vss a vss 2", "element e1"),
    ("S1 y vss a vss sw", "element s1"),
    ("C2 y vss 1p", "c2 value 1p"),
    ("C3 y vss {1p}", "c3 value {1p}"),
    ("R2 y vss 1k", "r2 value 1k"),
    ("R3 y vss {1k*cscale}", "r3 value"),
    ("Nmn4 y a vss vss nch l=20n nfin=2", "uses nch"),
    ("Nmn5 y a vss vdd nmos_rvt l=20n nfin=2", "bulk vdd"),
    ("Nmp6 y a vdd vss pmos_rvt l=20n nfin=2", "bulk vss"),
    ("Nmn7 y a loose vss nmos_rvt l=20n nfin=2", "net loose has no Cw_loose"),
    ("Cw_y y vss {cwire*wscale}", "not cwire*wscale*cscale"),
    (".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm", ".include"),
    (".lib models.lib tt", ".lib"),
    (".model sw sw vt=0.35", ".model"),
    (".param wscale=2", ".param"),
])
def test_bad_line_fails(line, words):
    text = CLEAN.replace("Cw_mid mid", line + "\nCw_mid mid", 1)
    problems = circuit_problems(text, "inv")
    assert any(words in problem for problem in problems), problems


def test_source_on_continuation_fails():
    text = CLEAN.replace("* V1 y vss", "+ 0\nV1 y vss")
    assert any("element v1" in problem for problem in circuit_problems(text, "inv"))


@pytest.mark.parametrize("old, new, words", [
    (".subckt inv a y vdd vss", ".subckt inverter a y vdd vss", "no .subckt named inv"),
    (".subckt inv a y vdd vss", ".subckt inv a y vss vdd", "do not end with vdd vss"),
    (".subckt inv_load a", ".subckt load a", "prefix inv_"),
    ("Cw_mid mid vss", "Cw_mid mid vdd", "not from mid to vss"),
])
def test_structure_fails(old, new, words):
    problems = circuit_problems(CLEAN.replace(old, new), "inv")
    assert any(words in problem for problem in problems), problems


FILTER = """* Filter ports only
.subckt filter vc preset_en ps0 ps1 vlo vmid vhi vdd vss
R1 vc mid {2k*rscale}
C1 mid vss {1p*cscale}
Cw_mid mid vss {cwire*wscale*cscale}
.ends
"""


def test_fixed_ports():
    assert circuit_problems(FILTER, "filter") == []
    swapped = FILTER.replace("ps0 ps1", "ps1 ps0", 1)
    assert any("fixed list" in problem for problem in circuit_problems(swapped, "filter"))


# Check every circuit file in the project

def circuit_files():
    if not CIRCUITS.is_dir():
        return [None]
    return sorted(CIRCUITS.glob("*.sp")) or [None]


@pytest.mark.parametrize("path", circuit_files(), ids=lambda path: path.name if path else "none")
def test_circuit_file(path):
    if path is None:
        assert CIRCUITS.is_dir(), f"{CIRCUITS} is missing"
        pytest.skip("circuits/ holds no .sp files, nothing to check")
    problems = circuit_problems(path.read_text(), path.stem)
    assert problems == [], f"{path.name}:\n" + "\n".join(problems)
