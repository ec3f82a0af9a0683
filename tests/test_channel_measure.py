"""Tests of the whole-channel measurement"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import channel_measure  # noqa: E402

PERIOD = 1 / 182.4e3
RELEASE = 3.3 * PERIOD


def record(path, outputs, clocks=340, release=RELEASE, vdd=1.2, droop=0.0, reset=None):
    """A record with the real clock, rst_n and drdy timing; outputs maps frame clocks of drdy to (kind, value).

    Each held output moves by droop volts a second from its update, and rst_n is low over the frame
    clocks of reset, a (first, last) pair."""
    frame_start = (int(release / PERIOD) + 1 + channel_measure.SYNCHRONIZER_EDGES) * PERIOD
    rate = quad = 0.0
    rate_since = quad_since = 0.0
    lines = ["time rst_n clk drdy rate quad"]
    steps = 8 * (clocks + 8)
    for step in range(steps):
        time = step * PERIOD / 8
        clock_phase = (step % 8) < 4
        frame_clock = (time - frame_start) / PERIOD
        drdy = 0.0
        for flagged, (kind, value) in outputs.items():
            if flagged - 1.5 <= frame_clock < flagged:
                if kind == "rate":
                    rate, rate_since = value, time if rate != value else rate_since
                else:
                    quad, quad_since = value, time if quad != value else quad_since
            if flagged <= frame_clock < flagged + 1:
                drdy = vdd
        released = time > release and not (reset and reset[0] <= frame_clock <= reset[1])
        rate_now = rate + droop * (time - rate_since)
        quad_now = quad + droop * (time - quad_since)
        lines.append(f"{time:.9e} {vdd if released else 0.0} {vdd if clock_phase else 0.0} {drdy} {rate_now:.7f} {quad_now:.7f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def weight(clock, reverse):
    """Mean sign of the two windows (frame clocks c-20 to c-4 and c-68 to c-52) behind an output."""
    signs = [1.0 if start + 16 <= reverse else -1.0 for start in (clock - 20, clock - 68)]
    return sum(signs) / 2


def reversal_outputs(rate_swing, quad_swing, offset=0.0, reverse=128, rate_clocks=(76, 124, 172, 220), quad_clocks=(100, 148, 196)):
    outputs = {}
    for clock in rate_clocks:
        outputs[clock] = ("rate", rate_swing * weight(clock, reverse) + offset)
    for clock in quad_clocks:
        outputs[clock] = ("quad", quad_swing * weight(clock, reverse) + offset)
    return outputs


def figures_of(path, *arguments):
    return channel_measure.channel_figures(channel_measure.updates(channel_measure.read_record(path)), *arguments)


def test_known_gain_and_crosstalk(tmp_path):
    path = record(tmp_path / "channel.dat", reversal_outputs(0.42, 0.01))
    figures = figures_of(path, 128)
    assert figures["rate_gain_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["crosstalk_pct"] == pytest.approx(2.5, abs=0.01)
    assert figures["rate_step_pct"] == pytest.approx(0.0, abs=0.01)


def test_offset_cancels_and_sign_counts(tmp_path):
    shifted = figures_of(record(tmp_path / "a.dat", reversal_outputs(0.38, 0.0, offset=0.003)), 128)
    assert shifted["rate_gain_error_pct"] == pytest.approx(-5.0, abs=0.01)
    inverted = figures_of(record(tmp_path / "b.dat", reversal_outputs(-0.4, 0.0)), 128)
    assert inverted["rate_gain_error_pct"] == pytest.approx(-200.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.40, 0.41), (0.41, 0.40)])
def test_step_between_consecutive_outputs_in_either_order(tmp_path, first, second):
    outputs = reversal_outputs(0.4, 0.0)
    outputs[76] = ("rate", first)
    outputs[124] = ("rate", second)
    figures = figures_of(record(tmp_path / "channel.dat", outputs), 128)
    assert figures["rate_step_pct"] == pytest.approx(100 * 0.01 / abs(figures["rate_fs_v"]), rel=1e-3)
    assert figures["rate_step_pct"] > 2


def test_drdy_off_its_clock_is_refused(tmp_path):
    outputs = reversal_outputs(0.4, 0.0)
    outputs[75] = outputs.pop(76)
    with pytest.raises(channel_measure.RecordError, match="ends no update"):
        figures_of(record(tmp_path / "channel.dat", outputs), 128)


def test_window_holding_the_reversal_is_refused(tmp_path):
    with pytest.raises(channel_measure.RecordError, match="holds the reversal"):
        figures_of(record(tmp_path / "channel.dat", reversal_outputs(0.4, 0.0)), 110)


def test_outputs_of_one_weight_are_refused(tmp_path):
    outputs = reversal_outputs(0.4, 0.0, rate_clocks=(76, 124), quad_clocks=(100, 148))
    with pytest.raises(channel_measure.RecordError, match="cannot be separated"):
        figures_of(record(tmp_path / "channel.dat", outputs), 500)


def test_zero_rate_output_known_answer(tmp_path):
    sensitivity, offset = 0.941e-3, 6.0e-3
    outputs = {76: ("rate", sensitivity * 300 + offset), 124: ("rate", sensitivity * 150 + offset)}
    path = record(tmp_path / "zro.dat", outputs, clocks=140)
    figures = channel_measure.zro_figures(channel_measure.updates(channel_measure.read_record(path)), 300)
    assert figures["dps"] == pytest.approx(6.376, abs=0.01)
    assert figures["dps"] > 6
    assert figures["sensitivity_mv_per_dps"] == pytest.approx(0.941, abs=1e-3)


@pytest.mark.parametrize("offset", [0.0, 0.0025, -0.0025])
def test_two_output_gain_is_free_of_offset(tmp_path, offset):
    outputs = {76: ("rate", 0.38 + offset), 124: ("rate", offset)}
    path = record(tmp_path / "gain.dat", outputs, clocks=140)
    figures = channel_measure.gain_figures(channel_measure.updates(channel_measure.read_record(path)), 300)
    assert figures["gain_error_pct"] == pytest.approx(-5.0, abs=0.01)
    assert figures["gain_mv_per_dps"] == pytest.approx(0.38 / 300 * 1e3, rel=1e-4)


def test_two_output_gain_needs_two_outputs(tmp_path):
    path = record(tmp_path / "gain.dat", {76: ("rate", 0.4)}, clocks=100)
    with pytest.raises(channel_measure.RecordError, match="need two"):
        channel_measure.gain_figures(channel_measure.updates(channel_measure.read_record(path)), 300)


def test_negative_zero_rate_output(tmp_path):
    outputs = {76: ("rate", 0.3 - 0.002), 124: ("rate", 0.15 - 0.002)}
    path = record(tmp_path / "zro.dat", outputs, clocks=140)
    figures = channel_measure.zro_figures(channel_measure.updates(channel_measure.read_record(path)), 300)
    assert figures["dps"] == pytest.approx(-2.0, abs=0.01)


def test_garbled_missing_and_unreleased_records_fail(tmp_path, capsys):
    assert channel_measure.main(["channel_measure", "channel", str(tmp_path / "absent.dat")]) == 1
    bad = tmp_path / "bad.dat"
    bad.write_text("time rst_n clk drdy rate\n0 0 0 0 0\n")
    assert channel_measure.main(["channel_measure", "channel", str(bad)]) == 1
    bad.write_text("time rst_n clk drdy rate quad\n0 0 0 0 0 x\n1 0 0 0 0 0\n2 0 0 0 0 0\n")
    assert channel_measure.main(["channel_measure", "zro", str(bad)]) == 1
    held = record(tmp_path / "held.dat", {}, clocks=20, release=1.0)
    assert channel_measure.main(["channel_measure", "zro", str(held)]) == 1
    assert " = " not in capsys.readouterr().out


def test_main_prints_figures(tmp_path, capsys):
    path = record(tmp_path / "channel.dat", reversal_outputs(0.4, 0.0))
    assert channel_measure.main(["channel_measure", "channel", str(path), "--reverse-clock", "128"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["rate_gain_error_pct"]) == pytest.approx(0.0, abs=0.01)
    assert float(figures["rate_updates"]) == 4


def test_frame_starts_after_the_synchronizer(tmp_path):
    print("checking that frame clock 0 is the third rising edge after the release")
    path = record(tmp_path / "channel.dat", {76: ("rate", 0.4), 100: ("quad", 0.01)})
    columns = channel_measure.read_record(path)
    assert [(kind, clock) for kind, clock, _ in channel_measure.updates(columns)] == [("rate", 76), ("quad", 100)]
    shifted = record(tmp_path / "late.dat", {77: ("rate", 0.4)})
    with pytest.raises(channel_measure.RecordError, match="ends no update"):
        channel_measure.updates(channel_measure.read_record(shifted))


def crosstalk_of(tmp_path, outputs, driven):
    path = record(tmp_path / "crosstalk.dat", outputs, clocks=170)
    return channel_measure.crosstalk_figures(channel_measure.updates(channel_measure.read_record(path)), 74, driven)


def test_rate_driven_crosstalk_known_answer(tmp_path):
    print("rate at full scale reversed at clock 74, 8 mV of it in the quadrature output")
    outputs = reversal_outputs(0.41, -0.008, offset=0.002, reverse=74, rate_clocks=(76, 124), quad_clocks=(100, 148))
    figures = crosstalk_of(tmp_path, outputs, "rate")
    assert figures["swing_v"] == pytest.approx(0.41, abs=1e-5)
    assert figures["leak_v"] == pytest.approx(-0.008, abs=1e-6)
    assert figures["crosstalk_pct"] == pytest.approx(2.0, abs=0.01)


def test_crosstalk_mode_of_the_command_line(tmp_path, capsys):
    outputs = reversal_outputs(0.006, -0.39, reverse=74, rate_clocks=(76, 124), quad_clocks=(100, 148))
    path = record(tmp_path / "crosstalk.dat", outputs, clocks=170)
    assert channel_measure.main(["channel_measure", "crosstalk", str(path), "--reverse-clock", "74", "--driven", "quad"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["leak_v"]) == pytest.approx(0.006, abs=1e-6)
    assert float(figures["crosstalk_pct"]) == pytest.approx(1.5, abs=0.01)


def test_quadrature_driven_crosstalk_reads_the_rate_output(tmp_path):
    print("quadrature at full scale, 6 mV of it in the rate output")
    outputs = reversal_outputs(0.006, -0.39, offset=-0.001, reverse=74, rate_clocks=(76, 124), quad_clocks=(100, 148))
    figures = crosstalk_of(tmp_path, outputs, "quad")
    assert figures["swing_v"] == pytest.approx(-0.39, abs=1e-5)
    assert figures["crosstalk_pct"] == pytest.approx(1.5, abs=0.01)
    swapped = crosstalk_of(tmp_path, outputs, "rate")
    assert swapped["crosstalk_pct"] == pytest.approx(97.5, abs=0.01)


def test_crosstalk_needs_outputs_of_both_kinds(tmp_path):
    outputs = reversal_outputs(0.4, 0.0, reverse=74, rate_clocks=(76, 124), quad_clocks=(100,))
    with pytest.raises(channel_measure.RecordError, match="quad: 1 flagged"):
        crosstalk_of(tmp_path, outputs, "rate")


def test_quadrature_left_with_the_matrix_on(tmp_path):
    print("a static quadrature residue of 6 mV under the rate reversal reads as 1.5% left")
    outputs = reversal_outputs(0.4, 0.002, reverse=128)
    for clock, (kind, value) in outputs.items():
        if kind == "quad":
            outputs[clock] = (kind, value + 0.006)
    figures = figures_of(record(tmp_path / "channel.dat", outputs), 128)
    assert figures["quad_left_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["crosstalk_pct"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("droop", [2.0, -2.0])
def test_hold_change_known_answer_in_both_directions(tmp_path, droop):
    print(f"held outputs moving {droop} V/s over 45 clocks")
    path = record(tmp_path / "hold.dat", reversal_outputs(0.4, 0.01, reverse=500), clocks=240, droop=droop)
    changes = channel_measure.hold_changes(channel_measure.read_record(path))
    assert {(kind, clock) for kind, clock, _ in changes} == {("rate", 76), ("rate", 124), ("rate", 172), ("quad", 100), ("quad", 148)}
    for _, _, change in changes:
        assert change == pytest.approx(droop * 45 * PERIOD, rel=0.02)


def test_hold_broken_by_a_reset_is_left_out(tmp_path):
    print("rst_n low over frame clocks 130 to 131, so the next frame starts at 134")
    outputs = {76: ("rate", 0.4), 100: ("quad", 0.0), 124: ("rate", 0.4), 210: ("rate", 0.4), 258: ("rate", 0.4),
               234: ("quad", 0.0), 282: ("quad", 0.0)}
    path = record(tmp_path / "hold.dat", outputs, clocks=300, droop=1.0, reset=(130, 131))
    changes = channel_measure.hold_changes(channel_measure.read_record(path))
    assert [(kind, clock) for kind, clock, _ in changes] == [("rate", 76), ("rate", 76), ("quad", 100)]


def test_no_held_output_fails(tmp_path):
    path = record(tmp_path / "hold.dat", {76: ("rate", 0.4), 100: ("quad", 0.0)}, clocks=110)
    with pytest.raises(channel_measure.RecordError, match="no output is held"):
        channel_measure.hold_changes(channel_measure.read_record(path))


@pytest.mark.parametrize("first, second", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_case_by_magnitude_in_either_order(first, second):
    assert channel_measure.worst({"a": first, "b": second}) == ("a" if abs(first) > abs(second) else "b")
    assert channel_measure.worst({"b": second, "a": first}) == ("a" if abs(first) > abs(second) else "b")


def test_worst_of_nothing_fails():
    with pytest.raises(channel_measure.RecordError):
        channel_measure.worst({})
