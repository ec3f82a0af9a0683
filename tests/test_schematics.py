"""Tests that the committed schematics match their generators"""

import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
GENERATORS = REPOSITORY / "scripts" / "schematics"
XSCHEM = REPOSITORY / "xschem"
BLOCKS = ["frontend", "integrator", "notch", "qcomp"]


def generate(block, folder):
    subprocess.run([sys.executable, str(GENERATORS / f"{block}.py"), str(folder)], check=True,
                   capture_output=True, text=True)
    return sorted(folder.iterdir())


@pytest.mark.parametrize("block", BLOCKS)
def test_generator_output_matches_committed_files(block, tmp_path):
    written = generate(block, tmp_path)
    assert written
    for path in written:
        committed = XSCHEM / path.name
        assert committed.exists(), f"{path.name} is written by {block}.py but not committed"
        assert path.read_text() == committed.read_text(), f"xschem/{path.name} differs from {block}.py; run it again"


def test_every_cell_has_a_generator(tmp_path):
    names = set()
    for block in BLOCKS:
        folder = tmp_path / block
        folder.mkdir()
        names.update(path.name for path in generate(block, folder))
    committed = {path.name for path in XSCHEM.glob("*.sch")} | {path.name for path in XSCHEM.glob("*.sym")}
    assert committed <= names, f"no generator writes {sorted(committed - names)}"


@pytest.mark.parametrize("path", sorted(XSCHEM.glob("*.s[cy][hm]")), ids=lambda path: path.name)
def test_generated_file_names_its_generator(path):
    assert "scripts/schematics/" in path.read_text()
