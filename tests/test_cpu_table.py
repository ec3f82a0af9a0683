"""Tests of the CPU time table"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402


def test_times_are_summed_for_each_bench(tmp_path):
    (tmp_path / "channel" / "tt" / "trim_point").mkdir(parents=True)
    (tmp_path / "channel" / "tt" / "trim_point" / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    (tmp_path / "channel" / "tt" / "command.log").write_text("Total analysis time (seconds) = 30\nother = 4\n")
    (tmp_path / "supply" / "tt").mkdir(parents=True)
    (tmp_path / "supply" / "tt" / "run.log").write_text("Total analysis time (seconds) = 7.25\n")
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "noise" / "tt" / "run.log").write_text("no timing here\n")
    table = cpu_table.bench_times(tmp_path)
    assert table == {"channel": (2, 42.5), "supply": (1, 7.25)}


def test_missing_or_empty_folder_fails(tmp_path, capsys):
    assert cpu_table.main(["cpu_table", str(tmp_path / "absent")]) == 1
    assert cpu_table.main(["cpu_table", str(tmp_path)]) == 1
    assert "|" not in capsys.readouterr().out
