"""Tests of the quadrature null from the drive-phase sweep"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import phase_null  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, points, name="values.csv"):
    lines = [f"drive_phase_leak,tt rate_angle={angle:.1f},{value},V,schematic" for angle, value in points]
    path = tmp_path / name
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return path


def test_null_known_answer(tmp_path):
    print("leakage of 7 mV a degree, zero at 57.1 deg")
    points = [(angle, 0.007 * (angle - 57.1)) for angle in (54.5, 55.5, 56.5, 57.5, 58.5, 59.5, 60.5)]
    assert phase_null.null_phase(phase_null.leak_by_phase(table(tmp_path, points))) == pytest.approx(57.1, abs=1e-6)


def test_null_in_either_order_and_sign(tmp_path):
    points = [(angle, -0.007 * (angle - 58.8)) for angle in (60.5, 58.5, 59.5, 56.5, 57.5)]
    assert phase_null.null_phase(phase_null.leak_by_phase(table(tmp_path, points))) == pytest.approx(58.8, abs=1e-6)


def test_no_crossing_or_two_crossings_fail(tmp_path):
    with pytest.raises(phase_null.SweepError, match="0 times"):
        phase_null.null_phase({-1.0: 0.001, 0.0: 0.002, 1.0: 0.003})
    with pytest.raises(phase_null.SweepError, match="2 times"):
        phase_null.null_phase({-1.0: 0.001, 0.0: -0.002, 1.0: 0.003})


def test_missing_and_garbled_tables_fail(tmp_path, capsys):
    assert phase_null.main(["phase_null", str(tmp_path / "absent.csv")]) == 1
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(HEADER + "drive_phase_leak,tt rate_angle=57.5,x,V,schematic\n")
    assert phase_null.main(["phase_null", str(garbled)]) == 1
    single = table(tmp_path, [(57.5, 0.001)], "single.csv")
    assert phase_null.main(["phase_null", str(single)]) == 1
    assert "null_angle_deg" not in capsys.readouterr().out


def test_main_prints_the_null_angle(tmp_path, capsys):
    path = table(tmp_path, [(56.5, -0.004), (57.5, 0.001), (58.5, 0.006)])
    assert phase_null.main(["phase_null", str(path)]) == 0
    out = capsys.readouterr().out
    assert "null_angle_deg = 57.300" in out
