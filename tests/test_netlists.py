import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
TOP_FILE = ROOT / "design" / "boaquell.spice"
TOP = "boaquell"

LOAD_PREFIXES = ("load_", "xload_", "rload_", "cload_", "eload_", "vload_", "cw_load_")

# Node positions count from 0 after the instance name.
COPIES = {
    "boaquell_enhancer_off": {
        "file": ROOT / "bench" / "psr.sp",
        "extra_ports": ["vin_quiet"],
        "changes": {"xcore": {4: "vin_quiet"}},
    },
    "boaquell_break_vb": {
        "file": ROOT / "bench" / "loop.sp",
        "extra_ports": ["vb_ea", "vb_core"],
        "changes": {"xea": {4: "vb_ea"}, "xcore": {3: "vb_core"}, "cw_vb": {0: "vb_core"}},
    },
}


# Plain SPICE parsing

def logical_lines(text):
    lines = []
    for raw_line in text.lower().splitlines():
        line = re.sub(r"\s[$;].*", "", raw_line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw_line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def split_instance(line):
    name, *tokens = line.split()
    parameters = sorted(token for token in tokens if "=" in token)
    positional = [token for token in tokens if "=" not in token]
    if not positional:
        raise ValueError(f"instance line without a cell or value: {line!r}")
    return name, {"nodes": positional[:-1], "cell": positional[-1], "parameters": parameters}


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = {"ports": [word for word in words[2:] if "=" not in word], "instances": {}, "duplicates": []}
            found[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and not line.startswith("."):
            name, instance = split_instance(line)
            if name in current["instances"]:
                current["duplicates"].append(name)
            current["instances"][name] = instance
    return found


def read_subcircuit(path, name, text=None):
    found = subcircuits(path.read_text() if text is None else text)
    assert name in found, f"{path.name} has no .subckt {name}"
    return found[name]


# Comparison

def differences(top, copy, changes, extra_ports):
    found = []

    common = len(top["ports"])
    if copy["ports"][:common] != top["ports"]:
        found.append(f"ports {copy['ports'][:common]} differ from the top's {top['ports']}")
    if copy["ports"][common:] != extra_ports:
        found.append(f"extra ports {copy['ports'][common:]} are not {extra_ports}")

    for name in copy["duplicates"]:
        found.append(f"{name} appears more than once")

    for name in changes:
        if name not in top["instances"]:
            found.append(f"{name} is changed in the copy but the top has no such instance")

    for name, expected in top["instances"].items():
        if name not in copy["instances"]:
            found.append(f"{name} is missing")
            continue
        actual = copy["instances"][name]
        nodes = list(expected["nodes"])
        for position, node in changes.get(name, {}).items():
            if position >= len(nodes):
                found.append(f"{name} has no node {position} to change")
                continue
            nodes[position] = node
        if actual["nodes"] != nodes:
            found.append(f"{name} nodes {actual['nodes']} are not {nodes}")
        if actual["cell"] != expected["cell"]:
            found.append(f"{name} cell {actual['cell']} is not {expected['cell']}")
        if actual["parameters"] != expected["parameters"]:
            found.append(f"{name} parameters {actual['parameters']} are not {expected['parameters']}")

    for name in copy["instances"]:
        if name not in top["instances"] and not name.startswith(LOAD_PREFIXES):
            found.append(f"{name} is not in the top and is not a load")

    return found


def compare(name, bench_text=None):
    entry = COPIES[name]
    top = read_subcircuit(TOP_FILE, TOP)
    copy = read_subcircuit(entry["file"], name, bench_text)
    return differences(top, copy, entry["changes"], entry["extra_ports"])


# Copies against the top

def test_top_is_parsed():
    top = read_subcircuit(TOP_FILE, TOP)
    assert top["ports"] == ["vin", "vss", "vout", "vref", "ibias", "en", "range"]
    assert {"xbias", "xea", "xcore", "xbleed", "xdiv", "xcout", "cw_vout", "cw_vb"} <= set(top["instances"])
    assert top["instances"]["xcore"]["cell"] == "boaquell_core"
    assert top["instances"]["xcore"]["nodes"][3:5] == ["vb", "vin"]
    assert top["instances"]["cw_vb"] == {"nodes": ["vb", "vss"], "cell": "20f", "parameters": []}
    assert top["duplicates"] == []


@pytest.mark.parametrize("name", COPIES)
def test_copy_matches_top(name):
    assert compare(name) == []


@pytest.mark.parametrize("name", COPIES)
def test_changed_nodes_are_only_in_the_copy(name):
    # A change in the table must really differ from the top, or the copy would not open the path
    top = read_subcircuit(TOP_FILE, TOP)
    for instance, nodes in COPIES[name]["changes"].items():
        for position, node in nodes.items():
            assert top["instances"][instance]["nodes"][position] != node
            assert node not in top["instances"][instance]["nodes"]


# Parser details

def test_parser_joins_and_strips():
    text = """title
* a comment line
.subckt cell A B C
X1 A
+ B net1 ; inline comment
+ leaf W = 2 l=1 $ another
R2 net1 C 1k
.ends cell
"""
    cell = subcircuits(text)["cell"]
    assert cell["ports"] == ["a", "b", "c"]
    assert cell["instances"]["x1"] == {"nodes": ["a", "b", "net1"], "cell": "leaf", "parameters": ["l=1", "w=2"]}
    assert cell["instances"]["r2"] == {"nodes": ["net1", "c"], "cell": "1k", "parameters": []}


# Edited copies must be caught

EDITS = [
    ("xdiv node", "boaquell_break_vb",
     "xdiv VOUT FB VSS boaquell_divider", "xdiv VOUT VB_EA VSS boaquell_divider", "xdiv"),
    ("xbleed dropped", "boaquell_enhancer_off",
     "xbleed VIN VSS VOUT ON2 ENB boaquell_bleeder\n", "", "xbleed"),
    ("wire load value", "boaquell_break_vb",
     "cw_vout VOUT VSS 200f", "cw_vout VOUT VSS 100f", "cw_vout"),
    ("path left closed", "boaquell_enhancer_off",
     "xcore VIN VSS VOUT VB VIN_QUIET", "xcore VIN VSS VOUT VB VIN", "xcore"),
    ("wrong cell", "boaquell_break_vb",
     "PB ON1 ON2 VG1 GMREF boaquell_core", "PB ON1 ON2 VG1 GMREF boaquell_core_old", "xcore"),
    ("extra instance", "boaquell_break_vb",
     "xdiv VOUT FB VSS boaquell_divider", "xdiv VOUT FB VSS boaquell_divider\nxspare VOUT VSS boaquell_outcap",
     "xspare"),
    ("duplicate instance", "boaquell_break_vb",
     "xcout VOUT VSS boaquell_outcap", "xcout VOUT VSS boaquell_outcap\nxcout VOUT VSS boaquell_outcap", "xcout"),
    ("ports reordered", "boaquell_enhancer_off",
     "boaquell_enhancer_off VIN VSS VOUT VREF IBIAS EN RANGE VIN_QUIET",
     "boaquell_enhancer_off VIN VSS VOUT IBIAS VREF EN RANGE VIN_QUIET", "ports"),
    ("extra port missing", "boaquell_break_vb",
     "boaquell_break_vb VIN VSS VOUT VREF IBIAS EN RANGE VB_EA VB_CORE",
     "boaquell_break_vb VIN VSS VOUT VREF IBIAS EN RANGE VB_EA", "extra ports"),
]


@pytest.mark.parametrize("label, name, old, new, reported", EDITS, ids=[edit[0] for edit in EDITS])
def test_edit_is_reported(label, name, old, new, reported):
    path = COPIES[name]["file"]
    text = path.read_text()

    # Edit only inside the copy, not in the bench lines around it
    start = text.index(f".subckt {name} ")
    end = text.index(f".ends {name}", start)
    body = text[start:end]
    assert body.count(old) == 1, f"{old!r} is not in {name} exactly once"
    edited = text[:start] + body.replace(old, new) + text[end:]

    found = compare(name, edited)
    assert found, f"{label} was not reported"
    assert any(reported in line for line in found), found
