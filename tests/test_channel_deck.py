"""Tests of the zero-rate and supply-current command"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_deck  # noqa: E402
import deck_run  # noqa: E402
from test_channel_measure import record  # noqa: E402


def test_zero_rate_figures_from_the_run_record(tmp_path):
    print("a record with 0.941 mV per deg/s and 6 mV of offset gives 6.376 deg/s")
    sensitivity, offset = 0.941e-3, 6.0e-3
    record(tmp_path / "channel.dat", {76: ("rate", sensitivity * 300 + offset), 124: ("rate", sensitivity * 150 + offset)},
           clocks=140)
    figures = channel_deck.figures("zro", tmp_path, "")
    assert figures["dps"] == pytest.approx(6.376, abs=0.01)
    assert figures["sensitivity_mv_per_dps"] == pytest.approx(0.941, abs=1e-3)


def test_zero_rate_without_its_record_fails(tmp_path):
    with pytest.raises(OSError):
        channel_deck.figures("zro", tmp_path, "")


def test_supply_current_from_the_log():
    assert channel_deck.figures("supply", Path("."), "idd_ma = 3.24430e-01\n") == {"idd_ma": pytest.approx(0.32443)}
    with pytest.raises(deck_run.RunError, match="0 times"):
        channel_deck.figures("supply", Path("."), "supply_avg = -3.2e-4\n")


def test_decks_take_a_trim_code():
    for deck in channel_deck.DECKS.values():
        text = (deck_run.ROOT / "benches" / deck).read_text()
        assert f".param trim_code={deck_run.DEFAULT_CODE}\n" in text, deck


def test_missing_environment_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel_deck.main(["channel_deck", "zro"]) == 1
    assert " = " not in capsys.readouterr().out


def test_unknown_kind_is_refused():
    with pytest.raises(SystemExit):
        channel_deck.main(["channel_deck", "noise"])
