"""Tests of the quadrature compensation measurement"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import qcomp_measure  # noqa: E402

CLOCK = qcomp_measure.CLOCK
ORIGIN = qcomp_measure.START_CLOCKS * CLOCK
UNIT = qcomp_measure.UNIT_FC
FULL_SCALE = 146.7
VCM = 0.6


def charge(time, quad_fc, rate_fc):
    angle = 2 * math.pi * qcomp_measure.DRIVE * (time - ORIGIN) - math.radians(qcomp_measure.RATE_ANGLE - 90)
    return quad_fc * math.cos(angle) + rate_fc * math.sin(angle)


def write(path, quad_fc, rate_fc=0.0, stop_clocks=64.5, step=0.5e-6, slot_gain=(1.0, 1.0)):
    """A record as the qcomp deck writes it: the CSA integrates the input charge after each reset."""
    lines = ["time outp outn vcm"]
    for index in range(int(round(stop_clocks * CLOCK / step)) + 1):
        time = index * step
        clocks = (time - ORIGIN) / CLOCK
        difference = 0.0
        if clocks >= 4:
            slot = int((clocks - 4) // 24)
            released = ORIGIN + (24 * slot + 4) * CLOCK
            gain = slot_gain[min(slot, len(slot_gain) - 1)]
            difference = gain * (charge(time, quad_fc, rate_fc) - charge(released, quad_fc, rate_fc)) * 1e-3
        lines.append(f"{time:.9e} {VCM + difference / 2:.9e} {VCM - difference / 2:.9e} {VCM:.6e}")
    path.write_text("\n".join(lines) + "\n")


def write_matrix(folder, weights=None, polarity=None, leak=0.0, full_scale=FULL_SCALE):
    """Records of the first cases for a matrix with the given unit and bit weights, in units."""
    weights = weights or {"unit": 1, **{f"bit{bit}": 2 ** bit for bit in range(5)}}
    polarity = polarity or qcomp_measure.SIGNS
    write(folder / "qcomp_off_pos.dat", full_scale + leak)
    write(folder / "qcomp_off_neg.dat", -full_scale + leak)
    for sign in ("low", "high"):
        quadrature = full_scale if sign == "high" else -full_scale
        unit_left = quadrature + leak - polarity[sign] * weights["unit"] * UNIT
        write(folder / f"qcomp_unit_{sign}.dat", unit_left)
        for bit in range(5):
            write(folder / f"qcomp_bit{bit}_{sign}.dat", unit_left - polarity[sign] * weights[f"bit{bit}"] * UNIT)


def matrix(folder):
    return qcomp_measure.matrix_figures(qcomp_measure.read_cases(folder, qcomp_measure.FIRST_CASES))


def test_fit_known_charge(tmp_path):
    # 146.7 fC of quadrature and 3 fC of rate through 1 pF read back in their own phases
    write(tmp_path / "case.dat", FULL_SCALE, 3.0)
    quad, rate, vcm = qcomp_measure.case_charge(qcomp_measure.read_columns(tmp_path / "case.dat", qcomp_measure.COLUMNS))
    assert quad == pytest.approx(FULL_SCALE, rel=1e-3)
    assert rate == pytest.approx(3.0, abs=0.02)
    assert vcm == pytest.approx(VCM)


def test_rate_phase_is_not_quadrature(tmp_path):
    write(tmp_path / "case.dat", 0.0, FULL_SCALE)
    quad, rate, _ = qcomp_measure.case_charge(qcomp_measure.read_columns(tmp_path / "case.dat", qcomp_measure.COLUMNS))
    assert abs(quad) < 0.05
    assert rate == pytest.approx(FULL_SCALE, rel=1e-3)


def test_nominal_matrix(tmp_path):
    write_matrix(tmp_path)
    found = matrix(tmp_path)
    assert found["full_scale_fc"] == pytest.approx(FULL_SCALE, rel=1e-3)
    assert found["full_scale_nominal_fc"] == pytest.approx(18 * 8.15)
    assert found["bit4_high_fc"] == pytest.approx(16 * UNIT, rel=1e-3)
    assert found["bit4_low_fc"] == pytest.approx(-16 * UNIT, rel=1e-3)
    assert abs(found["bit_error_lsb"]) < 0.01
    assert abs(found["off_leak_lsb"]) < 0.01
    assert found["sign_ratio"] == pytest.approx(-1, abs=1e-3)
    # 146.7 fC is 23.47 units, so 23 units: code 22
    assert found["code_pos"] == 22
    assert found["code_neg"] == 22


def test_unconnected_bit_fails(tmp_path):
    weights = {"unit": 1, "bit0": 1, "bit1": 2, "bit2": 4, "bit3": 8, "bit4": 0}
    write_matrix(tmp_path, weights)
    found = matrix(tmp_path)
    assert abs(found["bit_error_lsb"]) == pytest.approx(16, abs=0.01)


@pytest.mark.parametrize("second, third", [(0.3, -0.4), (-0.4, 0.3)])
def test_worst_bit_error_is_the_largest(tmp_path, second, third):
    weights = {"unit": 1, "bit0": 1, "bit1": 2, "bit2": 4 + second, "bit3": 8 + third, "bit4": 16}
    write_matrix(tmp_path, weights)
    found = matrix(tmp_path)
    assert abs(found["bit_error_lsb"]) == pytest.approx(0.4, abs=0.01)
    assert found["bit2_high_fc"] == pytest.approx((4 + second) * UNIT, rel=1e-3)


@pytest.mark.parametrize("low, high, worst", [(-1.0, 1.05, 0.8), (-1.05, 1.0, -0.8)])
def test_worst_bit_error_keeps_its_sign(tmp_path, low, high, worst):
    # One sign's path 5% strong: bit 4 of that sign is 0.8 units off, the other sign exact
    write_matrix(tmp_path, polarity={"low": low, "high": high})
    found = matrix(tmp_path)
    assert found["bit_error_lsb"] == pytest.approx(worst, abs=0.01)


def test_same_polarity_fails_the_sign(tmp_path):
    write_matrix(tmp_path, polarity={"low": 1, "high": 1})
    found = matrix(tmp_path)
    assert found["sign_ratio"] == pytest.approx(1, abs=1e-3)
    assert abs(found["bit_error_lsb"]) == pytest.approx(32, abs=0.02)
    assert found["code_neg"] == 0


def test_swapped_sign_fails_the_bits(tmp_path):
    write_matrix(tmp_path, polarity={"low": 1, "high": -1})
    found = matrix(tmp_path)
    assert found["sign_ratio"] == pytest.approx(-1, abs=1e-3)
    assert abs(found["bit_error_lsb"]) == pytest.approx(32, abs=0.02)


def test_leak_with_the_matrix_off(tmp_path):
    write_matrix(tmp_path, leak=2 * UNIT)
    found = matrix(tmp_path)
    assert found["off_leak_lsb"] == pytest.approx(2, abs=0.01)
    assert found["full_scale_fc"] == pytest.approx(FULL_SCALE, rel=1e-3)


def test_code_for_clamps():
    assert qcomp_measure.code_for(146.7, 6.25) == 22
    assert qcomp_measure.code_for(146.7, 3.0) == 31
    assert qcomp_measure.code_for(146.7, -6.25) == 0
    assert qcomp_measure.code_for(2.0, 6.25) == 0


def test_best_figures(tmp_path):
    write(tmp_path / "qcomp_best_pos.dat", 2.8, 1.0)
    write(tmp_path / "qcomp_best_neg.dat", -3.3)
    found = qcomp_measure.read_cases(tmp_path, qcomp_measure.BEST_CASES)
    left = qcomp_measure.best_figures(found, FULL_SCALE)
    assert left["left_pos_pct"] == pytest.approx(100 * 2.8 / FULL_SCALE, abs=0.01)
    assert left["left_neg_pct"] == pytest.approx(-100 * 3.3 / FULL_SCALE, abs=0.01)
    assert left["rate_left_pos_pct"] == pytest.approx(100 / FULL_SCALE, abs=0.01)


def test_main_prints_every_figure(tmp_path, capsys):
    write_matrix(tmp_path)
    write(tmp_path / "qcomp_best_pos.dat", 2.8)
    write(tmp_path / "qcomp_best_neg.dat", -3.3)
    assert qcomp_measure.main(["qcomp_measure", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("bit_error_lsb", "sign_ratio", "off_leak_lsb", "left_pos_pct", "left_neg_pct", "code_pos"):
        assert name in printed


def test_missing_case_fails(tmp_path, capsys):
    write_matrix(tmp_path)
    (tmp_path / "qcomp_bit3_low.dat").unlink()
    assert qcomp_measure.main(["qcomp_measure", str(tmp_path)]) == 1
    assert "qcomp_bit3_low.dat" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    write_matrix(tmp_path)
    write(tmp_path / "qcomp_best_pos.dat", 2.8)
    write(tmp_path / "qcomp_best_neg.dat", -3.3)
    path = tmp_path / "qcomp_unit_high.dat"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert qcomp_measure.main(["qcomp_measure", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_short_record_fails(tmp_path):
    write(tmp_path / "case.dat", FULL_SCALE, stop_clocks=40)
    with pytest.raises(qcomp_measure.MeasureError, match="does not cover"):
        qcomp_measure.case_charge(qcomp_measure.read_columns(tmp_path / "case.dat", qcomp_measure.COLUMNS))


def test_slots_that_disagree_fail(tmp_path):
    # A CSA that has not settled reads 1% more in its first slot
    write(tmp_path / "case.dat", FULL_SCALE, slot_gain=(1.01, 1.0))
    with pytest.raises(qcomp_measure.MeasureError, match="apart"):
        qcomp_measure.case_charge(qcomp_measure.read_columns(tmp_path / "case.dat", qcomp_measure.COLUMNS))
