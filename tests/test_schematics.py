"""Checks of the leaf-cell schematics"""

import os
import re
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
XSCHEM = REPOSITORY / "xschem"
SCHEMATICS = sorted(XSCHEM.glob("*.sch"))
MOS = re.compile(r"^C \{(?:[\w/]*)(?:nmos|pmos)[\w]*\.sym\} .*\{(.*)\}\s*$", re.M)
JUNCTIONS = ("as", "ad", "ps", "pd")


def attributes(text):
    return dict(re.findall(r"(\w+)=(\S+)", text))


def transistors(path):
    return [attributes(match[1]) for match in MOS.finditer(path.read_text())]


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2], 1)


def test_cells_are_found():
    print(f"checking {len(SCHEMATICS)} schematics")
    assert len(SCHEMATICS) >= 8


@pytest.mark.parametrize("path", SCHEMATICS, ids=lambda path: path.stem)
def test_every_mos_has_junction_areas(path):
    devices = transistors(path)
    print(f"{path.name}: {len(devices)} transistors")
    for device in devices:
        name = device.get("name", "?")
        for key in JUNCTIONS:
            assert key in device, f"{path.name}: {name} has no {key}"
            assert value(device[key]) > 0, f"{path.name}: {name} has {key}={device[key]}"
        # A junction no narrower than one finger of the end diffusion
        finger = value(device["w"]) / int(device.get("ng", "1"))
        assert value(device["as"]) >= 0.9 * finger * 0.34e-6, f"{path.name}: {name} has a source area below one finger end"


def test_mos_finder_reads_a_device_line():
    line = "C {nmos_lv.sym} 0 0 0 0 {name=M1 w=2u l=0.13u ng=2 m=1 as=0.5p ad=0.4p ps=3u pd=2u model=sg13_lv_nmos}\n"
    devices = [attributes(match[1]) for match in MOS.finditer(line)]
    assert devices == [{"name": "M1", "w": "2u", "l": "0.13u", "ng": "2", "m": "1", "as": "0.5p", "ad": "0.4p",
                        "ps": "3u", "pd": "2u", "model": "sg13_lv_nmos"}]
    assert value("0.5p") == pytest.approx(0.5e-12)
    with pytest.raises(ValueError):
        value("half")


@pytest.mark.parametrize("path", SCHEMATICS, ids=lambda path: path.stem)
def test_cell_netlists_without_a_missing_symbol(path, tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEM / "xschemrc"), "--tcl", "set undo_type memory",
               "-o", str(tmp_path), "-N", f"{path.stem}.spice", str(path)]
    run = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                         env={**os.environ, "HOME": str(home)})
    netlist = tmp_path / f"{path.stem}.spice"
    assert netlist.exists(), f"xschem wrote no netlist for {path.name}: {run.stderr[-400:]}"
    text = netlist.read_text()
    assert "IS MISSING" not in text, f"{path.name} uses a missing symbol"
    assert re.search(rf"(?mi)^\.subckt {path.stem}\b", text), f"{path.name} netlists no subcircuit"
    print(f"{path.name}: {len(text.splitlines())} netlist lines")
