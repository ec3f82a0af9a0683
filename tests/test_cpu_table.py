"""Tests of the CPU time table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402

FRAME = "526.3158u"


def write_run(folder, seconds, tran=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    if tran is not None:
        (folder / "run.sp").write_text(f"* deck\n.control\n{tran}\n.endc\n")


def test_times_are_summed_for_each_bench(tmp_path):
    write_run(tmp_path / "channel" / "tt" / "trim_point", 12.5)
    (tmp_path / "channel" / "tt" / "command.log").write_text("Total analysis time (seconds) = 30\nother = 4\n")
    write_run(tmp_path / "supply" / "tt", 7.25)
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "noise" / "tt" / "run.log").write_text("no timing here\n")
    table = cpu_table.bench_times(tmp_path)
    assert {name: (row["runs"], row["seconds"]) for name, row in table.items()} == {"channel": (2, 42.5), "supply": (1, 7.25)}


def test_one_frame_in_a_minute_reads_one_minute_a_frame(tmp_path, capsys):
    print("checking the CPU a frame of a known run")
    write_run(tmp_path / "supply" / "tt", 60, f"tran 1u {FRAME} uic")
    write_run(tmp_path / "channel" / "tt" / "channel", 240, f"tran 1u {2 * 526.3158}u uic")
    table = cpu_table.bench_times(tmp_path)
    assert table["supply"]["clocks"] == pytest.approx(96, rel=1e-4)
    assert table["channel"]["clocks"] == pytest.approx(192, rel=1e-4)
    assert cpu_table.main(["cpu_table", str(tmp_path)]) == 0
    rows = {line.split("|")[1].strip(): line for line in capsys.readouterr().out.splitlines()[2:]}
    assert rows["supply"].rstrip(" |").endswith("1.00")
    assert rows["channel"].rstrip(" |").endswith("2.00")


def test_a_stop_time_set_at_run_time_is_not_counted(tmp_path, capsys):
    write_run(tmp_path / "notch_block" / "tt", 5, "tran 0.5u $&stop")
    table = cpu_table.bench_times(tmp_path)
    assert table["notch_block"]["clocks"] == 0
    assert cpu_table.main(["cpu_table", str(tmp_path)]) == 0
    assert "not a transient of known length" in capsys.readouterr().out


def test_spice_numbers():
    assert cpu_table.spice_number("1.42m") == pytest.approx(1.42e-3)
    assert cpu_table.spice_number("650u") == pytest.approx(650e-6)
    assert cpu_table.spice_number("2meg") == pytest.approx(2e6)
    assert cpu_table.spice_number("$&stop") is None
    assert cpu_table.spice_number("u5") is None


def test_missing_or_empty_folder_fails(tmp_path, capsys):
    assert cpu_table.main(["cpu_table", str(tmp_path / "absent")]) == 1
    assert cpu_table.main(["cpu_table", str(tmp_path)]) == 1
    assert "|" not in capsys.readouterr().out


def test_corners_are_split_on_request(tmp_path, capsys):
    write_run(tmp_path / "channel" / "tt" / "channel", 60, f"tran 1u {FRAME} uic")
    write_run(tmp_path / "channel" / "ff_1p32V_90C" / "channel", 90, f"tran 1u {FRAME} uic")
    table = cpu_table.bench_times(tmp_path, corners=True)
    assert {name: row["seconds"] for name, row in table.items()} == {"channel ff_1p32V_90C": 90, "channel tt": 60}
    assert cpu_table.main(["cpu_table", "--corners", str(tmp_path)]) == 0
    rows = {line.split("|")[1].strip(): line for line in capsys.readouterr().out.splitlines()[2:]}
    assert rows["channel tt"].rstrip(" |").endswith("1.00")
    assert rows["channel ff_1p32V_90C"].rstrip(" |").endswith("1.50")


def test_a_run_without_analysis_time_gets_its_own_row(tmp_path, capsys):
    print("checking that a log with no analysis time is listed, not dropped")
    write_run(tmp_path / "range" / "ss_1p32V_90C", 2.5)
    (tmp_path / "range" / "ff_1p08V_90C").mkdir(parents=True)
    (tmp_path / "range" / "ff_1p08V_90C" / "run.log").write_text("No. of Data Rows : 181\n")
    assert cpu_table.untimed_runs(tmp_path, corners=True) == ["range ff_1p08V_90C"]
    assert cpu_table.main(["cpu_table", "--corners", str(tmp_path)]) == 0
    rows = {line.split("|")[1].strip(): line for line in capsys.readouterr().out.splitlines()[2:]}
    assert "| 2.5 | 2.5 |" in rows["range ss_1p32V_90C"]
    assert "no analysis time" in rows["range ff_1p08V_90C"]


def test_only_untimed_runs_still_print_a_table(tmp_path, capsys):
    (tmp_path / "integrator_loop" / "tt").mkdir(parents=True)
    (tmp_path / "integrator_loop" / "tt" / "run.log").write_text("Note: Simulation executed\n")
    assert cpu_table.main(["cpu_table", "--corners", str(tmp_path)]) == 0
    assert "integrator_loop tt | no analysis time" in capsys.readouterr().out
