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
    with pytest.raises(channel_measure.RecordError, match="holds a reversal"):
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


def test_gain_from_the_first_rate_output(tmp_path):
    outputs = {76: ("rate", 0.38), 100: ("quad", 0.02), 124: ("rate", 0.5)}
    path = record(tmp_path / "gain.dat", outputs, clocks=140)
    figures = channel_measure.first_output_gain(channel_measure.updates(channel_measure.read_record(path)), 300)
    assert figures["gain_error_pct"] == pytest.approx(-5.0, abs=0.01)
    assert figures["gain_mv_per_dps"] == pytest.approx(0.38 / 300 * 1e3, rel=1e-4)
    negative = record(tmp_path / "negative.dat", {76: ("rate", -0.42)}, clocks=100)
    figures = channel_measure.first_output_gain(channel_measure.updates(channel_measure.read_record(negative)), -300)
    assert figures["gain_error_pct"] == pytest.approx(5.0, abs=0.01)


def test_first_output_gain_needs_a_rate_output(tmp_path):
    path = record(tmp_path / "gain.dat", {100: ("quad", 0.4)}, clocks=110)
    with pytest.raises(channel_measure.RecordError, match="no flagged rate output"):
        channel_measure.first_output_gain(channel_measure.updates(channel_measure.read_record(path)), 300)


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


RATE_CHANGES = (26, 122)
QUAD_CHANGES = (74, 170)


def signed_weight(clock, changes):
    """Mean sign of the two windows behind an output, the sign changing at each of changes."""
    signs = [(-1.0) ** sum(1 for change in changes if change <= start) for start in (clock - 20, clock - 68)]
    return sum(signs) / 2


def folded_outputs(rate_gain, quad_gain, quad_into_rate, rate_into_quad, rate_offset=0.0, quad_offset=0.0,
                   rate_clocks=(76, 124, 172), quad_clocks=(100, 148, 196), first_gain=1.0, second_offset=0.0):
    """Outputs of a run with both inputs reversed at RATE_CHANGES and QUAD_CHANGES; the first output of
    each kind carries its own input with first_gain times the later gain, and every second output has
    second_offset more offset, as from the other notch feedback capacitor."""
    outputs = {}
    for index, clock in enumerate(rate_clocks):
        own = first_gain if index == 0 else 1.0
        outputs[clock] = ("rate", own * rate_gain * signed_weight(clock, RATE_CHANGES)
                          + quad_into_rate * signed_weight(clock, QUAD_CHANGES) + rate_offset + second_offset * (index % 2))
    for index, clock in enumerate(quad_clocks):
        own = first_gain if index == 0 else 1.0
        outputs[clock] = ("quad", rate_into_quad * signed_weight(clock, RATE_CHANGES)
                          + own * quad_gain * signed_weight(clock, QUAD_CHANGES) + quad_offset + second_offset * (index % 2))
    return outputs


def folded_of(tmp_path, outputs, rate_changes=RATE_CHANGES, quad_changes=QUAD_CHANGES):
    path = record(tmp_path / "crosstalk.dat", outputs, clocks=215)
    return channel_measure.folded_crosstalk_figures(channel_measure.updates(channel_measure.read_record(path)),
                                                    rate_changes, quad_changes)


def test_window_weights_of_the_folded_run():
    assert [channel_measure.window_weight(clock, RATE_CHANGES) for clock in (76, 124, 172)] == [0, -1, 0]
    assert [channel_measure.window_weight(clock, QUAD_CHANGES) for clock in (76, 124, 172)] == [1, 0, -1]
    assert [channel_measure.window_weight(clock, RATE_CHANGES) for clock in (100, 148, 196)] == [-1, 0, 1]
    assert [channel_measure.window_weight(clock, QUAD_CHANGES) for clock in (100, 148, 196)] == [0, -1, 0]
    assert channel_measure.window_weight(124, 122) == channel_measure.window_weight(124, [122]) == 1
    with pytest.raises(channel_measure.RecordError, match="holds a reversal"):
        channel_measure.window_weight(76, (26, 60))


def test_folded_crosstalk_known_answer(tmp_path):
    print("both inputs at full scale, 8 mV of rate in the quadrature output and 14 mV of quadrature in the rate output")
    outputs = folded_outputs(0.41, -0.39, 0.014, -0.008, rate_offset=0.003, quad_offset=-0.002)
    figures = folded_of(tmp_path, outputs)
    assert figures["rate_swing_v"] == pytest.approx(0.41, abs=1e-5)
    assert figures["quad_swing_v"] == pytest.approx(-0.39, abs=1e-5)
    assert figures["rate_into_quad_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["quad_into_rate_pct"] == pytest.approx(3.5, abs=0.01)


def test_folded_crosstalk_keeps_the_leaks_apart(tmp_path):
    print("the same leaks swapped between the outputs")
    figures = folded_of(tmp_path, folded_outputs(0.41, -0.39, -0.008, 0.014))
    assert figures["rate_into_quad_pct"] == pytest.approx(3.5, abs=0.01)
    assert figures["quad_into_rate_pct"] == pytest.approx(2.0, abs=0.01)


def test_folded_crosstalk_is_free_of_offset_and_of_first_output_gain(tmp_path):
    print("offsets, a first output 0.4% low and 1.4 mV more offset on every second output leave the leaks alone")
    clean = folded_of(tmp_path, folded_outputs(0.4, 0.4, 0.01, 0.006))
    shifted = folded_of(tmp_path, folded_outputs(0.4, 0.4, 0.01, 0.006, rate_offset=0.02, quad_offset=-0.03,
                                                 first_gain=0.996, second_offset=0.0014))
    assert shifted["rate_into_quad_pct"] == pytest.approx(clean["rate_into_quad_pct"], abs=1e-4)
    assert shifted["quad_into_rate_pct"] == pytest.approx(clean["quad_into_rate_pct"], abs=1e-4)


def test_folded_crosstalk_with_swapped_reversals_reads_wrong(tmp_path):
    print("reading with the reversal clocks swapped must not give the planted leaks")
    outputs = folded_outputs(0.41, -0.39, 0.014, -0.008)
    figures = folded_of(tmp_path, outputs, rate_changes=QUAD_CHANGES, quad_changes=RATE_CHANGES)
    assert figures["rate_into_quad_pct"] != pytest.approx(2.0, abs=0.5)
    assert figures["quad_into_rate_pct"] != pytest.approx(3.5, abs=0.5)


def test_folded_crosstalk_needs_three_outputs_of_each_kind(tmp_path):
    outputs = folded_outputs(0.41, -0.39, 0.014, -0.008, quad_clocks=(100, 148))
    with pytest.raises(channel_measure.RecordError, match="need three"):
        folded_of(tmp_path, outputs)


def test_folded_crosstalk_refuses_inputs_reversed_together(tmp_path):
    outputs = folded_outputs(0.41, -0.39, 0.014, -0.008)
    with pytest.raises(channel_measure.RecordError, match="cannot separate"):
        folded_of(tmp_path, outputs, rate_changes=RATE_CHANGES, quad_changes=RATE_CHANGES)


def test_folded_mode_of_the_command_line(tmp_path, capsys):
    outputs = folded_outputs(0.4, 0.4, 0.006, -0.01)
    path = record(tmp_path / "crosstalk.dat", outputs, clocks=215)
    arguments = ["channel_measure", "folded", str(path), "--reverse-clock", "26", "122", "--quad-reverse-clock", "74", "170"]
    assert channel_measure.main(arguments) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["quad_into_rate_pct"]) == pytest.approx(1.5, abs=0.01)
    assert float(figures["rate_into_quad_pct"]) == pytest.approx(2.5, abs=0.01)


def test_worst_case_in_both_orders():
    assert channel_measure.worst({"a": 3.5, "b": -4.1}) == "b"
    assert channel_measure.worst({"b": -4.1, "a": 3.5}) == "b"
    with pytest.raises(channel_measure.RecordError):
        channel_measure.worst({})
