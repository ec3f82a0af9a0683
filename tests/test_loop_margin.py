"""Tests of the phase-margin measurement"""

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_margin  # noqa: E402


def two_pole(frequency, gain=1e4, first=10.0, second=1e5):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def sweep(function, start=1.0, stop=1e8, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequencies = [start * 10 ** (index / per_decade) for index in range(count)]
    return frequencies, [function(frequency) for frequency in frequencies]


def exact_two_pole_margin(gain=1e4, first=10.0, second=1e5):
    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def write(path, frequencies, gains):
    path.write_text("".join(f" {f:.8e} {g.real:.8e} {g.imag:.8e}\n" for f, g in zip(frequencies, gains)))


def test_two_pole_loop_gives_its_known_margin():
    expected, unity = exact_two_pole_margin()
    margin, frequency = loop_margin.phase_margin(*sweep(two_pole))
    assert margin == pytest.approx(expected, abs=0.3)
    assert frequency == pytest.approx(unity, rel=0.02)
    assert 40 < expected < 60


def test_a_lower_margin_reads_lower():
    tight, _ = loop_margin.phase_margin(*sweep(lambda f: two_pole(f, second=3e4)))
    loose, _ = loop_margin.phase_margin(*sweep(two_pole))
    assert tight < loose - 10


def test_inverted_loop_is_refused():
    with pytest.raises(loop_margin.RecordError, match="sign"):
        loop_margin.phase_margin(*sweep(lambda f: -two_pole(f)))


@pytest.mark.parametrize("order, expected", [((-100.0, -160.0), 30.0), ((-160.0, -100.0), 55.9)])
def test_worst_of_two_crossings_is_taken_in_either_order(order, expected):
    first, second = order
    frequencies = [1.0, 10.0, 100.0, 1000.0, 1e4]
    magnitudes = [10.0, 0.5, 4.0, 0.5, 0.1]
    phases = [-5.0, first, (first + second) / 2, second, -170.0]
    gains = [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]
    margin, _ = loop_margin.phase_margin(frequencies, gains)
    assert margin == pytest.approx(expected, abs=0.1)


def test_sweep_that_misses_the_crossing_is_refused():
    with pytest.raises(loop_margin.RecordError, match="extend"):
        loop_margin.phase_margin(*sweep(two_pole, stop=1e3))
    with pytest.raises(loop_margin.RecordError, match="below unity"):
        loop_margin.phase_margin(*sweep(two_pole, start=1e6))


def test_garbled_and_empty_records_are_refused(tmp_path):
    bad = tmp_path / "loop_diff_open.dat"
    bad.write_text(" 1.0e+00 2.0e+00\n")
    with pytest.raises(loop_margin.RecordError, match="expected"):
        loop_margin.read_record(bad)
    bad.write_text(" 1.0e+00 nan 0\n 2.0 1 0\n")
    with pytest.raises(loop_margin.RecordError, match="finite"):
        loop_margin.read_record(bad)
    bad.write_text("")
    with pytest.raises(loop_margin.RecordError, match="fewer"):
        loop_margin.read_record(bad)
    bad.write_text(" 2.0 1 0\n 1.0 1 0\n")
    with pytest.raises(loop_margin.RecordError, match="rising"):
        loop_margin.read_record(bad)


def test_folder_prints_each_configuration(tmp_path, capsys):
    write(tmp_path / "loop_diff_reset.dat", *sweep(two_pole))
    write(tmp_path / "loop_cm_reset.dat", *sweep(lambda f: two_pole(f, second=3e4)))
    assert loop_margin.main(["loop_margin", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["pm_diff_deg"]) > float(figures["pm_cm_deg"]) + 10
    assert "pm_cm_reset_deg" in figures and "fu_diff_reset_khz" in figures


def test_missing_kind_or_folder_fails(tmp_path, capsys):
    write(tmp_path / "loop_diff_reset.dat", *sweep(two_pole))
    assert loop_margin.main(["loop_margin", str(tmp_path)]) == 1
    assert loop_margin.main(["loop_margin", str(tmp_path / "absent")]) == 1
    assert "pm_" not in capsys.readouterr().out
