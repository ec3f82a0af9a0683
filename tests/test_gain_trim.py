"""Tests of the trim-code choice"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gain_trim  # noqa: E402

HEADER = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp 90\n.param vdd=1.32\n"


@pytest.mark.parametrize("error_pct, expected", [(0.0, 12.0), (10.0, 16.6), (-10.0, 7.4), (37.0, 29.02), (-25.0, 0.5)])
def test_code_follows_the_trim_law(error_pct, expected):
    # R at code 12 is 0.92 Rmid; a gain high by 10% needs 10% more R
    assert gain_trim.code_for(error_pct, 12) == pytest.approx(expected, abs=0.05)


def test_high_and_low_gain_move_the_code_opposite_ways():
    assert gain_trim.code_for(5.0, 12) > 12 > gain_trim.code_for(-5.0, 12)


def test_header_temperature_and_supply_are_replaced():
    text = gain_trim.header_at(HEADER, 27, 1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 90" not in text and "vdd=1.32" not in text
    assert gain_trim.header_at(HEADER) == HEADER


def test_header_without_its_lines_is_refused():
    with pytest.raises(RuntimeError, match="temp"):
        gain_trim.header_at("* tt\n.param vdd=1.2\n", 27, 1.2)
    with pytest.raises(RuntimeError, match="vdd"):
        gain_trim.header_at("* tt\n.temp 27\n", 27, 1.2)


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain_trim.main() == 1
