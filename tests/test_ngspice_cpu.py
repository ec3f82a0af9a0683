"""Tests of the CPU time that a deck records for its own ngspice run"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import ngspice_cpu  # noqa: E402

TICKS = os.sysconf("SC_CLK_TCK")


def fake_process(proc, pid, name, parent, user_ticks=0, system_ticks=0):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    # Fields 3 to 13 of stat, then utime and stime, then the rest
    middle = ["S", str(parent)] + ["0"] * 9
    (folder / "stat").write_text(f"{pid} ({name}) {' '.join(middle)} {user_ticks} {system_ticks} 0 0 20 0 1\n")


def test_user_and_system_time_of_the_ngspice_ancestor(tmp_path):
    print("checking a made-up process tree: python under sh under ngspice")
    fake_process(tmp_path, 40, "ngspice", 1, user_ticks=3 * TICKS, system_ticks=TICKS // 2)
    fake_process(tmp_path, 41, "sh", 40, user_ticks=7 * TICKS)
    fake_process(tmp_path, 42, "python3", 41, user_ticks=9 * TICKS)
    pid = ngspice_cpu.ngspice_ancestor(42, tmp_path)
    assert pid == 40
    assert ngspice_cpu.cpu_seconds(pid, tmp_path) == pytest.approx(3.5)


def test_a_name_with_spaces_and_parentheses_is_read(tmp_path):
    fake_process(tmp_path, 50, "ngspice", 1, user_ticks=TICKS, system_ticks=2 * TICKS)
    fake_process(tmp_path, 51, "odd (name) x", 50, user_ticks=4 * TICKS)
    assert ngspice_cpu.ngspice_ancestor(51, tmp_path) == 50
    assert ngspice_cpu.cpu_seconds(51, tmp_path) == pytest.approx(4.0)


def test_no_ngspice_above_fails(tmp_path):
    fake_process(tmp_path, 60, "bash", 1)
    fake_process(tmp_path, 61, "python3", 60)
    with pytest.raises(LookupError):
        ngspice_cpu.ngspice_ancestor(61, tmp_path)


def test_run_outside_ngspice_exits_non_zero():
    run = subprocess.run([sys.executable, str(SCRIPTS / "ngspice_cpu.py")], capture_output=True, text=True)
    assert run.returncode == 1
    assert "ngspice CPU seconds" not in run.stdout


def test_a_real_run_records_about_its_own_cpu_time(tmp_path):
    print("checking against the CPU time that the parent sees for a short ngspice run")
    deck = tmp_path / "busy.sp"
    deck.write_text(f"""* Busy resistor
r1 a 0 1k
v1 a 0 sin(0 1 1k)
.control
set num_threads=1
tran 1u 300m
shell {sys.executable} {SCRIPTS / 'ngspice_cpu.py'}
.endc
.end
""")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    assert status == 0
    recorded = [float(line.split(":")[1]) for line in output.splitlines() if line.startswith("ngspice CPU seconds:")]
    assert len(recorded) == 1
    measured = usage.ru_utime + usage.ru_stime
    assert measured > 0.3
    assert recorded[0] == pytest.approx(measured, rel=0.25, abs=0.05)
