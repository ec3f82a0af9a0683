"""Tests of the trim-code choice and deck preparation"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import deck_run  # noqa: E402
import gain_trim  # noqa: E402

HEADER = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp 90\n.param vdd=1.32\n"


@pytest.mark.parametrize("error_pct, expected", [(0.0, 12.0), (10.0, 16.6), (-10.0, 7.4), (37.0, 29.02), (-25.0, 0.5)])
def test_code_follows_the_trim_law(error_pct, expected):
    # R at code 12 is 0.92 Rmid; a gain high by 10% needs 10% more R
    assert deck_run.code_for(error_pct, 12, exponent=1.0) == pytest.approx(expected, abs=0.05)


def test_weaker_gain_law_needs_a_larger_step():
    # 10% high with gain as R^-0.5 needs R up by 21%: 0.92 * 1.21 = 1.1132, code 21.66
    assert deck_run.code_for(10.0, 12, exponent=0.5) == pytest.approx(21.66, abs=0.05)


def test_wrong_sign_gain_is_refused():
    with pytest.raises(deck_run.RunError, match="wrong sign"):
        deck_run.code_for(-271.0, 14)


def test_high_and_low_gain_move_the_code_opposite_ways():
    assert deck_run.code_for(5.0, 12) > 12 > deck_run.code_for(-5.0, 12)


def test_header_temperature_and_supply_are_replaced():
    text = deck_run.header_at(HEADER, 27, 1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 90" not in text and "vdd=1.32" not in text
    assert deck_run.header_at(HEADER) == HEADER


def test_header_without_its_lines_is_refused():
    with pytest.raises(deck_run.RunError, match="temp"):
        deck_run.header_at("* tt\n.param vdd=1.2\n", 27, 1.2)
    with pytest.raises(deck_run.RunError, match="vdd"):
        deck_run.header_at("* tt\n.temp 27\n", 27, 1.2)


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain_trim.main() == 1


DECK = """* A bench
.include ../spice/brace_rate.spice
.include ../build/netlist/csa.spice
.include sensor.spice
.param trim_code=12 range75=0
x1 a b c channel_bench
.end
"""


def test_prepare_puts_the_corner_in_place_of_the_includes(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK)
    text = deck_run.prepare(deck, HEADER, "/run/cells.spice", tmp_path, 21)
    assert text.startswith("* A bench\n* tt\n")
    assert ".param trim_code=21 range75=0" in text
    assert "../build/netlist" not in text and "../spice" not in text
    assert '.include "/run/cells.spice"' in text
    assert f'.include "{tmp_path / "sensor.spice"}"' in text
    assert "$ROOT" not in (tmp_path / "brace_rate.spice").read_text()


def test_prepare_refuses_a_deck_without_its_code(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK.replace(".param trim_code=12 range75=0\n", ""))
    with pytest.raises(deck_run.RunError, match="trim_code"):
        deck_run.prepare(deck, HEADER, "/run/cells.spice", tmp_path, 21)


def test_decks_default_to_the_typical_code():
    for name in ("channel.sp", "gain_point.sp", "zro.sp"):
        text = (deck_run.ROOT / "benches" / name).read_text()
        assert f".param trim_code={deck_run.DEFAULT_CODE}" in text, name

