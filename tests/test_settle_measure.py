"""Tests of the start-up settling measurement"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import settle_measure  # noqa: E402


def write(path, difference, common, stop=210e-6, step=0.1e-6):
    count = int(round(stop / step)) + 1
    lines = ["time difference common"]
    for index in range(count):
        time = index * step
        lines.append(f"{time:.6e} {difference(time):.6e} {common(time):.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def decay(start, size, tau):
    return lambda time: size * math.exp(-(time - start) / tau) if time > start else size


def run(path, capsys):
    assert settle_measure.main(["settle_measure", str(path)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_exponential_settling_known_answer(tmp_path, capsys):
    # 50 mV decaying with 5 us reaches 2 mV after 5 us * ln(25) = 16.1 us
    figures = run(write(tmp_path / "startup.dat", decay(110e-6, 0.05, 5e-6), lambda time: 0.6), capsys)
    assert figures["settle_us"] == pytest.approx(5 * math.log(25), abs=0.2)
    assert figures["ramp_peak_mv"] == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("difference_tau, common_tau", [(2e-6, 8e-6), (8e-6, 2e-6)])
def test_slower_of_the_two_outputs_sets_the_time(tmp_path, capsys, difference_tau, common_tau):
    figures = run(write(tmp_path / "startup.dat", decay(110e-6, 0.05, difference_tau),
                        lambda time: 0.6 + decay(110e-6, 0.125, common_tau)(time)), capsys)
    slow = max(difference_tau * math.log(25), common_tau * math.log(25))
    assert figures["settle_us"] == pytest.approx(slow * 1e6, abs=0.2)


def test_never_settling_reads_long(tmp_path, capsys):
    ringing = lambda time: 0.01 * math.sin(2 * math.pi * 100e3 * time) if time < 205e-6 else 0.0
    figures = run(write(tmp_path / "startup.dat", ringing, lambda time: 0.6), capsys)
    assert figures["settle_us"] > 90


def test_garbled_short_and_missing_records_fail(tmp_path):
    assert settle_measure.main(["settle_measure", str(tmp_path / "absent.dat")]) == 1
    bad = tmp_path / "bad.dat"
    bad.write_text("time difference\n0 0\n1 0\n2 0\n")
    assert settle_measure.main(["settle_measure", str(bad)]) == 1
    short = write(tmp_path / "short.dat", lambda time: 0.0, lambda time: 0.6, stop=115e-6)
    assert settle_measure.main(["settle_measure", str(short)]) == 1
