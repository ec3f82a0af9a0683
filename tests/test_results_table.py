"""Tests of the results table's margins"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_margins_of_a_known_table(capsys):
    assert results_table.main(["results_table.py", str(CASES / "results_table.md")]) == 0
    lines = capsys.readouterr().out.splitlines()[2:]
    margins = [line.split("|")[6].strip() for line in lines]
    print(f"margins {margins}")
    assert margins == ["0.5", "2", "5.5", "0.6", "-0.5", ""]


def test_the_nearer_limit_counts_in_both_orders():
    assert results_table.margin("at least -5, at most 5", "-1", "4.5") == pytest.approx(0.5)
    assert results_table.margin("at least -5, at most 5", "-4.5", "1") == pytest.approx(0.5)
    assert results_table.margin("at least -5, at most 5", "-4", "4.5") == pytest.approx(0.5)
    assert results_table.margin("at least -5, at most 5", "-4.5", "4") == pytest.approx(0.5)


def test_a_lower_limit_is_not_read_as_an_upper_one():
    assert results_table.margin("at least 55", "60", "120") == pytest.approx(5)
    assert results_table.margin("at most 55", "10", "50") == pytest.approx(5)


@pytest.mark.parametrize("limit, least, greatest", [
    ("below 5", "1", "2"),
    ("at most five", "1", "2"),
    ("", "1", "2"),
    ("at most 5", "one", "2"),
    ("at most 5", "3", "2"),
])
def test_garbled_input_fails(limit, least, greatest):
    with pytest.raises(results_table.TableError):
        results_table.margin(limit, least, greatest)


def test_a_missing_table_fails(tmp_path):
    assert results_table.main(["results_table.py", str(tmp_path / "table.md")]) == 1


def test_a_table_with_another_header_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst |\n|---|---|---|\n| a | at most 1 | 0 |\n")
    assert results_table.main(["results_table.py", str(table)]) == 1


def test_a_short_row_fails(tmp_path):
    table = tmp_path / "table.md"
    lines = (CASES / "results_table.md").read_text().splitlines()
    table.write_text("\n".join(lines[:2] + ["| a | at most 1 | 0 | % | tt | 0 |"]) + "\n")
    assert results_table.main(["results_table.py", str(table)]) == 1
