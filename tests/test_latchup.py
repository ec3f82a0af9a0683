"""Tests of the latch-up distance check on small layouts with known answers"""

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import latchup  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "latchup.py")


def write(path, shapes, cell_name="top"):
    """Write a GDS file with one cell holding boxes given as (layer, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def substrate_tie(x1, y1, x2, y2, contacted=True):
    """A p+ tie outside NWell, with a contact unless told otherwise"""
    shapes = [(latchup.ACTIV, x1, y1, x2, y2), (latchup.PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]
    if contacted:
        shapes.append((latchup.CONT, x1 + 0.2, y1 + 0.2, x1 + 0.36, y1 + 0.36))
    return shapes


def well_tie(x1, y1, x2, y2):
    """A contacted n+ tie, to be placed inside NWell"""
    return [(latchup.ACTIV, x1, y1, x2, y2), (latchup.CONT, x1 + 0.2, y1 + 0.2, x1 + 0.36, y1 + 0.36)]


def test_nmos_part_beyond_20um_of_tie(tmp_path):
    # N+ from 0.5 to 30.5 um above a tie whose top is at 0: the part above 20 um is too far
    path = write(tmp_path / "a.gds", [(latchup.ACTIV, 0, 0.5, 5, 30.5)] + substrate_tie(-5, -1, 10, 0))
    result = latchup.check(path, "top")
    assert result["LU.b"] == ([(2.5, 25.25, 5.0, 10.5)], None)
    assert result["LU.a"] == ([], None)


def test_nmos_within_reach_reports_farthest(tmp_path):
    path = write(tmp_path / "a.gds", [(latchup.ACTIV, 0, 0.5, 5, 15.5)] + substrate_tie(-5, -1, 10, 0))
    found, distance = latchup.check(path, "top")["LU.b"]
    assert found == []
    assert distance == pytest.approx(15.5, abs=0.1)


def test_pmos_in_well_needs_well_tie(tmp_path):
    well = [(latchup.NWELL, -6, -2, 11, 32)]
    pmos = [(latchup.ACTIV, 0, 0.5, 5, 30.5), (latchup.PSD, -0.2, 0.3, 5.2, 30.7)]
    path = write(tmp_path / "a.gds", well + pmos + well_tie(-5, -1, 10, 0))
    assert latchup.check(path, "top")["LU.a"][0] == [(2.5, 25.25, 5.0, 10.5)]

    # A substrate tie outside the well is no tie for the PMOS, however near
    path = write(tmp_path / "b.gds", well + pmos + substrate_tie(-5, -5, 10, -4))
    assert latchup.check(path, "top")["LU.a"][0] == [(2.5, 15.5, 5.0, 30.0)]


def test_tie_without_contact_is_no_tie(tmp_path):
    path = write(tmp_path / "a.gds", [(latchup.ACTIV, 0, 0.5, 5, 10.5)] + substrate_tie(-5, -1, 10, 0, False))
    assert latchup.check(path, "top")["LU.b"][0] == [(2.5, 5.5, 5.0, 10.0)]


def test_guard_ring_reaches_inwards(tmp_path):
    # A 60 um ring of 0.5 um around N+ from 1 to 59 um leaves its middle, 20.5 to 39.5 um, too far
    ring = (substrate_tie(0, 0, 60, 0.5) + substrate_tie(0, 59.5, 60, 60)
            + substrate_tie(0, 0, 0.5, 60) + substrate_tie(59.5, 0, 60, 60))
    path = write(tmp_path / "a.gds", [(latchup.ACTIV, 1, 1, 59, 59)] + ring)
    assert latchup.check(path, "top")["LU.b"][0] == [(30.0, 30.0, 19.0, 19.0)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_parts_listed_in_place_order_whatever_the_drawing_order(tmp_path, order):
    tie = substrate_tie(-5, -1, 60, 0)
    devices = [[(latchup.ACTIV, 0, 0.5, 5, 30.5)], [(latchup.ACTIV, 40, 0.5, 45, 40.5)]]
    shapes = tie + devices[order[0]] + devices[order[1]]
    path = write(tmp_path / "a.gds", shapes)
    assert latchup.check(path, "top")["LU.b"][0] == [(2.5, 25.25, 5.0, 10.5), (42.5, 30.25, 5.0, 20.5)]


def test_farthest_is_the_worst_of_two_parts_in_both_orders(tmp_path):
    tie = substrate_tie(-5, -1, 60, 0)
    near = [(latchup.ACTIV, 0, 0.5, 5, 8.5)]
    far = [(latchup.ACTIV, 40, 0.5, 45, 16.5)]
    for shapes in (tie + near + far, tie + far + near):
        path = write(tmp_path / "a.gds", shapes)
        assert latchup.check(path, "top")["LU.b"][1] == pytest.approx(16.5, abs=0.1)


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="no file"):
        latchup.check(str(tmp_path / "missing.gds"), "top")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(ValueError, match="can't be read"):
        latchup.check(str(garbled), "top")
    path = write(tmp_path / "a.gds", [(latchup.ACTIV, 0, 0.5, 5, 10.5)])
    with pytest.raises(ValueError, match="no cell"):
        latchup.check(path, "other")

    # Metal alone has nothing to check, which a wrong layer map would also give
    path = write(tmp_path / "b.gds", [((8, 0), 0, 0, 5, 5)])
    with pytest.raises(ValueError, match="no N\\+ Activ"):
        latchup.check(path, "top")


def test_exit_status(tmp_path):
    def run(path):
        return subprocess.run([sys.executable, SCRIPT, path, "top"], capture_output=True, text=True)

    tie = substrate_tie(-5, -1, 10, 0)
    near = run(write(tmp_path / "near.gds", [(latchup.ACTIV, 0, 0.5, 5, 10.5)] + tie))
    assert near.returncode == 0, near.stdout
    assert "LU.b: every part within 20 um of a tie; the farthest lies 10.5 um" in near.stdout
    too_far = run(write(tmp_path / "far.gds", [(latchup.ACTIV, 0, 0.5, 5, 30.5)] + tie))
    assert too_far.returncode == 1
    assert "LU.b: 1 parts farther than 20 um from a tie, centred at (2.50, 25.25)" in too_far.stdout
    assert run(str(tmp_path / "missing.gds")).returncode == 2


def test_planted_sink_row_without_ties_fails(tmp_path):
    # Draw the CSA with the project's layout target from a copy of the layout script with the planted bug
    # applied; each of the 15 devices of the sink row then has a part too far from a tie
    os.makedirs(tmp_path / "layout")
    shutil.copy(os.path.join(ROOT, "layout", "csa_core.tcl"), tmp_path / "layout")
    patch_file = os.path.join(ROOT, "tests", "faults", "sink_row_ties_missing.patch")
    patched = subprocess.run(["patch", "-p1", "-i", patch_file], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    drawn = subprocess.run(["make", "-s", "-f", os.path.join(ROOT, "Makefile"), "layout"], cwd=tmp_path,
                           stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    assert drawn.returncode == 0, drawn.stdout[-2000:] + drawn.stderr[-2000:]
    gds = tmp_path / "build" / "layout" / "csa.gds"

    result = subprocess.run([sys.executable, SCRIPT, str(gds), "csa"], capture_output=True, text=True)
    assert result.returncode == 1, result.stdout
    assert "csa LU.b: 15 parts farther than 20 um from a tie" in result.stdout
    assert "csa LU.a: every part within 20 um of a tie" in result.stdout
