import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SPICE = ROOT / "spice"
XSCHEM = ROOT / "xschem"
BLOCKS = ["rolda_ota", "rolda_cmfb", "rolda_cmsense", "rolda_gain",
          "rolda_bias", "rolda_cbias", "rolda_seq", "rolda_outsw"]
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "cparasitic"}
XSCHEM_CHATTER = re.compile(r"Using run time directory XSCHEM_SHAREDIR = \S+"
                            r"|Sourcing \S+ init file"
                            r"|Created \S+/\.xschem dir with template xschemrc")
NETGEN_TROUBLE = re.compile(r"\berror\b|not a parameter|cannot|could not|unable|no such",
                            re.IGNORECASE)

# the kit's own netgen setup ignores the cparasitic class, which would leave the wire
# loads unchecked, so the few rules these netlists need are given here instead. Parallel
# transistors are merged because the doubled switch units in rolda_gain would otherwise
# match only with symmetries
SETUP = """\
permute default
property default
property parallel none
foreach circuit {-circuit1 -circuit2} {
    permute "$circuit sg13_hv_nmos" 1 3
    permute "$circuit sg13_hv_pmos" 1 3
    property "$circuit sg13_hv_nmos" parallel enable
    property "$circuit sg13_hv_pmos" parallel enable
    permute "$circuit rppd" 1 2
    property "$circuit cap_cmim" parallel enable
    permute "$circuit cparasitic" 1 2
    property "$circuit cparasitic" tolerance {c 0.001}
}
"""


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run_xschem(folder):
    pdk_root = os.environ.get("PDK_ROOT", "")
    assert pdk_root and (Path(pdk_root) / "ihp-sg13g2").is_dir(), "PDK_ROOT holds no ihp-sg13g2"
    home = folder / "home"
    home.mkdir()
    result = subprocess.run(
        [tool("xschem"), "-n", "-s", "-q", "-x", "-r", "--rcfile", str(XSCHEM / "xschemrc"),
         "--tcl", "set top_is_subckt 1", "-o", str(folder), "-N", "rolda.spice",
         str(XSCHEM / "rolda.sch")],
        cwd=folder, env=dict(os.environ, HOME=str(home)),
        capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    chatter = (result.stdout + result.stderr).splitlines()
    unexpected = [line for line in chatter if line.strip() and not XSCHEM_CHATTER.fullmatch(line)]
    assert not unexpected, "\n".join(unexpected)
    text = (folder / "rolda.spice").read_text()
    assert "IS MISSING" not in text
    return text


def strip_inline_comments(text):
    # netgen reads every token after ';' as a parameter
    lines = []
    for line in text.splitlines():
        if not line.startswith("*"):
            line = line.split(";")[0].rstrip()
        lines.append(line)
    return "\n".join(lines) + "\n"


def point_includes(text, base, blocks):
    """Send every .include of a block file in spice/ to its copy in blocks."""
    found = []

    def replace(match):
        target = Path(match.group(1))
        target = (target if target.is_absolute() else base / target).resolve()
        assert target.parent == SPICE.resolve() and target.stem in BLOCKS, target
        found.append(target.stem)
        return f".include {blocks / target.name}"

    text = re.sub(r"^\.include\s+(\S+)\s*$", replace, text, flags=re.MULTILINE | re.IGNORECASE)
    assert sorted(found) == sorted(BLOCKS)
    return text


def subckt_ports(text, name):
    ports = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", text, flags=re.MULTILINE | re.IGNORECASE)
    assert len(ports) == 1, name
    return ports[0].lower().split()


def instances(text, name):
    body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text,
                     flags=re.MULTILINE | re.IGNORECASE | re.DOTALL).group(0)
    found = {}
    for line in body.lower().splitlines():
        if line.startswith("x"):
            tokens = [token for token in line.split() if "=" not in token]
            found[tokens[0]] = tokens[-1]
    return found


def read_report(path):
    cells, pins, final, property_errors = {}, [], None, []
    lines = path.read_text().splitlines()
    headers = [index for index, line in enumerate(lines)
               if line in ("Subcircuit summary:", "Subcircuit pins:")]
    finals = [index for index, line in enumerate(lines) if line.startswith("Final result:")]
    assert len(finals) == 1, f"no single final result in {path}"
    for index, end in zip(headers, headers[1:] + finals):
        header = re.match(r"Circuit 1: (\S+)\s*\|Circuit 2: (\S+)", lines[index + 1])
        assert header, f"unreadable line after {lines[index]!r}: {lines[index + 1]!r}"
        verdicts = [line for line in lines[index + 2:end]
                    if re.match(r"(Netlists |Cell pin lists |Top level cell )", line)]
        verdict = verdicts[0] if verdicts else "no verdict"
        if lines[index] == "Subcircuit summary:":
            cells[header.group(1)] = verdict
        else:
            pins.append((header.group(1), verdict))
    final = lines[finals[0]].removeprefix("Final result:").strip()
    tail = lines[finals[0] + 1:]
    if "The following cells had property errors:" in tail:
        start = tail.index("The following cells had property errors:") + 1
        property_errors = [row.strip() for row in tail[start:] if row.startswith(" ")]
    assert cells, f"no cell results in {path}"
    return {"cells": cells, "pins": pins, "final": final, "property_errors": property_errors}


def compare(folder, xschem_netlist, cell):
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    for block in BLOCKS:
        text = (SPICE / f"{block}.spice").read_text()
        (blocks / f"{block}.spice").write_text(strip_inline_comments(text))
    reference = folder / "reference.spice"
    reference.write_text(point_includes((SPICE / "rolda.spice").read_text(), SPICE, blocks))
    drawn = folder / "drawn.spice"
    drawn.write_text(point_includes(xschem_netlist, folder, blocks))
    setup = folder / "setup.tcl"
    setup.write_text(SETUP)
    report = folder / f"{cell}.lvs"

    result = subprocess.run(
        [tool("netgen"), "-batch", "lvs", f"{reference} {cell}", f"{drawn} {cell}",
         str(setup), str(report)],
        cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    trouble = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
               if NETGEN_TROUBLE.search(line)]
    assert not trouble, "\n".join(trouble)
    # xschem writes a subcircuit after its first call, so only the kit's devices stay undefined
    undefined = set(re.findall(r"Call to undefined subcircuit (\S+)", result.stdout))
    assert undefined - set(BLOCKS) - {"rolda_core"} == KIT_DEVICES

    return read_report(report)


def problems(outcome, cell):
    found = []
    expected = set(BLOCKS) | {"rolda_core", cell}
    missing = expected - set(outcome["cells"])
    if missing:
        found.append(f"cells not compared: {sorted(missing)}")
    for name, verdict in outcome["cells"].items():
        if verdict != "Netlists match uniquely.":
            found.append(f"{name}: {verdict}")
    unmatched = {"rolda_core", cell} - {name for name, _ in outcome["pins"]}
    if unmatched:
        found.append(f"pins not compared: {sorted(unmatched)}")
    for name, verdict in outcome["pins"]:
        if verdict != "Cell pin lists are equivalent.":
            found.append(f"{name} pins: {verdict}")
    if outcome["final"] != "Circuits match uniquely.":
        found.append(f"final result: {outcome['final']}")
    if outcome["property_errors"]:
        found.append(f"property errors: {outcome['property_errors']}")
    return found


@pytest.mark.parametrize("name", BLOCKS + ["rolda_core", "rolda"])
def test_symbol_ports_follow_subcircuit(name):
    """xschem puts the pins of an included subcircuit in its .subckt order, so the netlist
    alone would not show a symbol whose pins are out of order."""
    source = SPICE / (f"{name}.spice" if name in BLOCKS else "rolda.spice")
    symbol = (XSCHEM / f"{name}.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=\w+\}$", symbol, flags=re.MULTILINE)
    assert pins == subckt_ports(source.read_text(), name)


@pytest.fixture(scope="module")
def xschem_netlist(tmp_path_factory):
    return run_xschem(tmp_path_factory.mktemp("xschem"))


@pytest.mark.parametrize("cell", ["rolda_core", "rolda"])
def test_schematic_matches_spice(tmp_path, xschem_netlist, cell):
    spice = (SPICE / "rolda.spice").read_text()
    assert subckt_ports(xschem_netlist, cell) == subckt_ports(spice, cell)
    assert instances(xschem_netlist, cell) == instances(spice, cell)
    assert problems(compare(tmp_path, xschem_netlist, cell), cell) == []


@pytest.mark.parametrize("original, changed, verdict", [
    ("xota sump sumn ota_outp", "xota sumn sump ota_outp", "Netlists do not match."),
    ("xwnc vbnc vss", "xwnc vbpc vss", "Netlists do not match."),
    ("outn gain2 vdd vss rolda_gain", "outn vdd gain2 vss rolda_gain", "Netlists do not match."),
    ("xwib ibias vss cparasitic C=50f", "xwib ibias vss cparasitic C=55f",
     "Netlists match uniquely with property errors."),
], ids=["ota_inputs_swapped", "wire_load_moved", "gain_select_swapped",
     "wire_load_changed"])
@pytest.mark.parametrize("cell", ["rolda_core", "rolda"])
def test_changed_netlist_is_caught(tmp_path, xschem_netlist, cell, original, changed, verdict):
    assert xschem_netlist.count(original) == 1
    outcome = compare(tmp_path, xschem_netlist.replace(original, changed), cell)
    assert outcome["cells"]["rolda_core"] == verdict
    assert problems(outcome, cell)
