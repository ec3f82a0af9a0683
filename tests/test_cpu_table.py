"""Tests of the CPU time table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402

FRAME = "526.3158u"


def write_run(folder, cpu, elapsed=None, tran=None):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"Total analysis time (seconds) = {elapsed if elapsed is not None else cpu}"]
    lines += [f"ngspice CPU seconds: {value}" for value in ([cpu] if not isinstance(cpu, list) else cpu)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(f"* deck\n.control\n{tran or 'op'}\n.endc\n")


def rows_of(output):
    return {line.split("|")[1].strip(): line for line in output.splitlines()[2:]}


def test_cpu_not_elapsed_time_is_summed_for_each_bench(tmp_path):
    print("checking that CPU comes from the CPU line and elapsed time stays apart")
    write_run(tmp_path / "channel" / "tt" / "trim_point", 12.5, elapsed=40)
    write_run(tmp_path / "channel" / "tt" / "channel", 30, elapsed=31)
    (tmp_path / "channel" / "tt" / "command.log").write_text("ngspice CPU seconds: 500\n")
    write_run(tmp_path / "supply" / "tt", 7.25, elapsed=7.5)
    table = cpu_table.bench_times(tmp_path)
    assert {name: (row["runs"], row["seconds"], row["elapsed"]) for name, row in table.items()} == {
        "channel": (2, 42.5, 71.0), "supply": (1, 7.25, 7.5)}


def test_the_largest_cpu_line_of_a_log_is_the_run(tmp_path):
    write_run(tmp_path / "range" / "tt", [3.0, 11.0])
    write_run(tmp_path / "range" / "ss", [11.0, 3.0])
    assert cpu_table.bench_times(tmp_path)["range"]["seconds"] == 22.0


def test_one_frame_in_a_minute_reads_one_minute_a_frame(tmp_path, capsys):
    print("checking the CPU a frame of a known run")
    write_run(tmp_path / "supply" / "tt", 60, tran=f"tran 1u {FRAME} uic")
    write_run(tmp_path / "channel" / "tt" / "channel", 240, tran=f"tran 1u {2 * 526.3158}u uic")
    table = cpu_table.bench_times(tmp_path)
    assert table["supply"]["clocks"] == pytest.approx(96, rel=1e-4)
    assert table["channel"]["clocks"] == pytest.approx(192, rel=1e-4)
    assert cpu_table.main(["cpu_table", str(tmp_path)]) == 0
    rows = rows_of(capsys.readouterr().out)
    assert "| 96 | 0.625 | 1.00 |" in rows["supply"]
    assert "| 192 | 1.25 | 2.00 |" in rows["channel"]
    assert "| 2 | 300.0 |" in rows["all benches (5.0 CPU min)"]


def test_a_stop_time_set_at_run_time_is_not_counted(tmp_path, capsys):
    write_run(tmp_path / "notch_block" / "tt", 5, tran="tran 0.5u $&stop")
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
    write_run(tmp_path / "channel" / "tt" / "channel", 60, tran=f"tran 1u {FRAME} uic")
    write_run(tmp_path / "channel" / "ff_1p32V_90C" / "channel", 90, tran=f"tran 1u {FRAME} uic")
    table = cpu_table.bench_times(tmp_path, corners=True)
    assert {name: row["seconds"] for name, row in table.items()} == {"channel ff_1p32V_90C": 90, "channel tt": 60}
    assert cpu_table.main(["cpu_table", "--corners", str(tmp_path)]) == 0
    rows = rows_of(capsys.readouterr().out)
    assert rows["channel tt"].rstrip(" |").split("|")[-2].strip() == "1.00"
    assert rows["channel ff_1p32V_90C"].rstrip(" |").split("|")[-2].strip() == "1.50"


def test_a_run_without_a_cpu_record_fails(tmp_path, capsys):
    print("checking that a log with no CPU line fails rather than drops out")
    write_run(tmp_path / "range" / "ss_1p32V_90C", 2.5)
    (tmp_path / "range" / "ff_1p08V_90C").mkdir(parents=True)
    (tmp_path / "range" / "ff_1p08V_90C" / "run.log").write_text("Total analysis time (seconds) = 2.0\n")
    (tmp_path / "range" / "ff_1p08V_90C" / "run.sp").write_text("* deck\n")
    assert cpu_table.main(["cpu_table", "--corners", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "|" not in captured.out
    assert "ff_1p08V_90C" in captured.err


def test_a_garbled_cpu_line_fails(tmp_path):
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "noise" / "tt" / "run.log").write_text("ngspice CPU seconds: 1.2.3\n")
    (tmp_path / "noise" / "tt" / "run.sp").write_text("* deck\n")
    with pytest.raises(cpu_table.LogError):
        cpu_table.bench_times(tmp_path)


def test_a_nested_sign_off_log_is_not_an_ngspice_run(tmp_path):
    print("checking that a fault's own sign-off log, with no deck beside it, is left out")
    (tmp_path / "qcomp_bit4_open").mkdir()
    (tmp_path / "qcomp_bit4_open" / "run.log").write_text("row qcomp_bits, failed\n")
    write_run(tmp_path / "qcomp_bit4_open" / "run" / "spec" / "qcomp" / "tt" / "bit4", 14.5)
    table = cpu_table.bench_times(tmp_path)
    assert table == {"qcomp_bit4_open": {"runs": 1, "seconds": 14.5, "elapsed": 14.5, "timed_seconds": 0.0, "clocks": 0.0}}
