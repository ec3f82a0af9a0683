"""Tests of the quadrature compensation measurement"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import qcomp_measure  # noqa: E402
import qcomp_run  # noqa: E402

CLOCK = qcomp_measure.CLOCK
ORIGIN = qcomp_measure.START_CLOCKS * CLOCK
UNIT = qcomp_measure.UNIT_FC
FULL_SCALE = 146.7
VCM = 0.6
MATRIX_NAMES = [slot[0] for slot in qcomp_measure.MATRIX_SLOTS]
BEST_NAMES = ["best_neg", "best_neg", "best_pos", "best_pos"]
# A CSA whose feedback capacitance is 3% above the nominal 1 pF reads every charge 3% low
GAIN = 1 / 1.03


def charge(time, quad_fc, rate_fc):
    angle = 2 * math.pi * qcomp_measure.DRIVE * (time - ORIGIN) - math.radians(qcomp_measure.RATE_ANGLE - 90)
    return quad_fc * math.cos(angle) + rate_fc * math.sin(angle)


def write(path, slots, step=0.5e-6, gain=GAIN, slot_gain=None):
    """A record as the qcomp deck writes it: the CSA integrates the input charge of each slot, given as
    (quadrature, rate) in fC, after its reset."""
    lines = ["time outp outn vcm"]
    stop = ORIGIN + (24 * len(slots) + 0.25) * CLOCK
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        clocks = (time - ORIGIN) / CLOCK
        difference = 0.0
        if clocks >= 4:
            slot = min(int((clocks - 4) // 24), len(slots) - 1)
            released = ORIGIN + (24 * slot + 4) * CLOCK
            quad, rate = slots[slot]
            factor = gain * (slot_gain[slot] if slot_gain else 1.0)
            difference = factor * (charge(time, quad, rate) - charge(released, quad, rate)) * 1e-3
        lines.append(f"{time:.9e} {VCM + difference / 2:.9e} {VCM - difference / 2:.9e} {VCM:.6e}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def matrix_charges(weights=None, polarity=None, leak=0.0, full_scale=FULL_SCALE, calibration=(16, 16)):
    """Quadrature charge of each matrix case for the given unit and bit weights, in units."""
    weights = weights or {"unit": 1, **{f"bit{bit}": 2 ** bit for bit in range(5)}}
    polarity = polarity or qcomp_measure.SIGNS
    charges = {"off_pos": full_scale + leak, "off_neg": -full_scale + leak,
               "cal_neg": -full_scale + leak + calibration[0] * UNIT,
               "cal_pos": full_scale + leak - calibration[1] * UNIT}
    for sign in ("low", "high"):
        quadrature = full_scale if sign == "high" else -full_scale
        unit_left = quadrature + leak - polarity[sign] * weights["unit"] * UNIT
        charges[f"unit_{sign}"] = unit_left
        for bit in range(5):
            charges[f"bit{bit}_{sign}"] = unit_left - polarity[sign] * weights[f"bit{bit}"] * UNIT
        charges[f"all_{sign}"] = unit_left - polarity[sign] * sum(weights[f"bit{bit}"] for bit in range(5)) * UNIT
    return charges


def write_matrix(path, slot_gain=None, **options):
    charges = matrix_charges(**options)
    return write(path, [(charges[name], 0.0) for name in MATRIX_NAMES], slot_gain=slot_gain)


def matrix(path):
    raw = qcomp_measure.read_record(path, MATRIX_NAMES)
    scale = qcomp_measure.calibration(raw)
    return qcomp_measure.matrix_figures(qcomp_measure.scaled(raw, scale)), scale


def test_fit_known_charge(tmp_path):
    # 146.7 fC of quadrature and 3 fC of rate through 1 pF read back in their own phases
    path = write(tmp_path / "qcomp.dat", [(FULL_SCALE, 3.0), (-20.0, 0.0)], gain=1.0)
    charges = qcomp_measure.slot_charges(qcomp_measure.read_columns(path, qcomp_measure.COLUMNS), 2)
    assert charges[0][0] == pytest.approx(FULL_SCALE, rel=1e-3)
    assert charges[0][1] == pytest.approx(3.0, abs=0.02)
    assert charges[1][0] == pytest.approx(-20.0, abs=0.02)


def test_rate_phase_is_not_quadrature(tmp_path):
    path = write(tmp_path / "qcomp.dat", [(0.0, FULL_SCALE)], gain=1.0)
    (quad, rate), = qcomp_measure.slot_charges(qcomp_measure.read_columns(path, qcomp_measure.COLUMNS), 1)
    assert abs(quad) < 0.05
    assert rate == pytest.approx(FULL_SCALE, rel=1e-3)


def test_calibration_removes_the_conversion_error(tmp_path):
    found, scale = matrix(write_matrix(tmp_path / "qcomp.dat"))
    assert scale == pytest.approx(1.03, rel=1e-3)
    assert found["full_scale_fc"] == pytest.approx(FULL_SCALE, rel=1e-3)
    assert found["bit4_high_fc"] == pytest.approx(16 * UNIT, rel=1e-3)
    assert found["bit4_low_fc"] == pytest.approx(-16 * UNIT, rel=1e-3)
    assert abs(found["bit_error_lsb"]) < 0.01
    assert abs(found["off_leak_lsb"]) < 0.01
    assert found["sign_ratio"] == pytest.approx(-1, abs=1e-3)
    # 146.7 fC is 23.47 units, so 23 units: code 22
    assert found["code_pos"] == 22
    assert found["code_neg"] == 22


def test_matrix_against_a_calibration_charge_read_high(tmp_path):
    # A calibration that reads 17 units where 16 were sent makes every unit read 16/17 of its weight
    found, _ = matrix(write_matrix(tmp_path / "qcomp.dat", calibration=(17, 17)))
    assert abs(found["bit_error_lsb"]) == pytest.approx(16 / 17, abs=0.01)
    assert found["bit4_high_fc"] == pytest.approx(16 * 16 / 17 * UNIT, rel=1e-3)


def test_unconnected_bit_fails(tmp_path):
    weights = {"unit": 1, "bit0": 1, "bit1": 2, "bit2": 4, "bit3": 8, "bit4": 0}
    found, _ = matrix(write_matrix(tmp_path / "qcomp.dat", weights=weights))
    assert abs(found["bit_error_lsb"]) == pytest.approx(16, abs=0.01)


@pytest.mark.parametrize("second, third", [(0.3, -0.4), (-0.4, 0.3)])
def test_worst_bit_error_is_the_largest(tmp_path, second, third):
    weights = {"unit": 1, "bit0": 1, "bit1": 2, "bit2": 4 + second, "bit3": 8 + third, "bit4": 16}
    found, _ = matrix(write_matrix(tmp_path / "qcomp.dat", weights=weights))
    assert abs(found["bit_error_lsb"]) == pytest.approx(0.4, abs=0.01)
    assert found["bit2_high_fc"] == pytest.approx((4 + second) * UNIT, rel=1e-3)


@pytest.mark.parametrize("low, high, worst", [(-1.0, 1.05, 0.8), (-1.05, 1.0, -0.8)])
def test_worst_bit_error_keeps_its_sign(tmp_path, low, high, worst):
    # One sign's path 5% strong: bit 4 of that sign is 0.8 units off, the other sign exact
    found, _ = matrix(write_matrix(tmp_path / "qcomp.dat", polarity={"low": low, "high": high}))
    assert found["bit_error_lsb"] == pytest.approx(worst, abs=0.01)


def test_same_polarity_fails_the_sign(tmp_path):
    found, _ = matrix(write_matrix(tmp_path / "qcomp.dat", polarity={"low": 1, "high": 1}))
    assert found["sign_ratio"] == pytest.approx(1, abs=1e-3)
    assert abs(found["bit_error_lsb"]) == pytest.approx(32, abs=0.02)
    assert found["code_neg"] == 0


def test_swapped_sign_fails_the_bits(tmp_path):
    found, _ = matrix(write_matrix(tmp_path / "qcomp.dat", polarity={"low": 1, "high": -1}))
    assert found["sign_ratio"] == pytest.approx(-1, abs=1e-3)
    assert abs(found["bit_error_lsb"]) == pytest.approx(32, abs=0.02)


def test_leak_with_the_matrix_off(tmp_path):
    found, _ = matrix(write_matrix(tmp_path / "qcomp.dat", leak=2 * UNIT))
    assert found["off_leak_lsb"] == pytest.approx(2, abs=0.01)
    assert found["full_scale_fc"] == pytest.approx(FULL_SCALE, rel=1e-3)


@pytest.mark.parametrize("calibration", [(16, 17), (17, 16)])
def test_calibrations_that_disagree_fail(tmp_path, calibration):
    raw = qcomp_measure.read_record(write_matrix(tmp_path / "qcomp.dat", calibration=calibration), MATRIX_NAMES)
    with pytest.raises(qcomp_measure.MeasureError, match="apart"):
        qcomp_measure.calibration(raw)


def test_missing_calibration_charge_fails(tmp_path):
    raw = qcomp_measure.read_record(write_matrix(tmp_path / "qcomp.dat", calibration=(0, 0)), MATRIX_NAMES)
    with pytest.raises(qcomp_measure.MeasureError, match="calibration charge"):
        qcomp_measure.calibration(raw)


def test_code_for_clamps():
    assert qcomp_measure.code_for(146.7, 6.25) == 22
    assert qcomp_measure.code_for(146.7, 3.0) == 31
    assert qcomp_measure.code_for(146.7, -6.25) == 0
    assert qcomp_measure.code_for(2.0, 6.25) == 0


def test_best_figures_use_the_matrix_calibration(tmp_path):
    path = write(tmp_path / "qcomp.dat", [(-3.3, 0.0), (-3.3, 0.0), (2.8, 1.0), (2.8, 1.0)])
    found = qcomp_measure.scaled(qcomp_measure.read_record(path, BEST_NAMES), 1.03)
    left = qcomp_measure.best_figures(found, FULL_SCALE)
    assert left["left_pos_pct"] == pytest.approx(100 * 2.8 / FULL_SCALE, abs=0.01)
    assert left["left_neg_pct"] == pytest.approx(-100 * 3.3 / FULL_SCALE, abs=0.01)
    assert left["rate_left_pos_pct"] == pytest.approx(100 / FULL_SCALE, abs=0.01)


def write_runs(folder):
    write_matrix(folder / "matrix" / "qcomp.dat")
    write(folder / "best" / "qcomp.dat", [(-3.3, 0.0), (-3.3, 0.0), (2.8, 0.0), (2.8, 0.0)])


def test_main_prints_every_figure(tmp_path, capsys):
    write_runs(tmp_path)
    assert qcomp_measure.main(["qcomp_measure", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("bit_error_lsb", "sign_ratio", "off_leak_lsb", "left_pos_pct", "left_neg_pct", "code_pos", "feedback_pf"):
        assert name in printed
    assert float(printed["feedback_pf"]) == pytest.approx(1.03, rel=1e-3)
    assert float(printed["left_pos_pct"]) == pytest.approx(100 * 2.8 / FULL_SCALE, abs=0.01)


def test_missing_run_fails(tmp_path, capsys):
    write_runs(tmp_path)
    (tmp_path / "best" / "qcomp.dat").unlink()
    assert qcomp_measure.main(["qcomp_measure", str(tmp_path)]) == 1
    assert "qcomp.dat" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    write_runs(tmp_path)
    path = tmp_path / "matrix" / "qcomp.dat"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert qcomp_measure.main(["qcomp_measure", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_short_record_fails(tmp_path):
    path = write(tmp_path / "qcomp.dat", [(FULL_SCALE, 0.0)] * 3)
    with pytest.raises(qcomp_measure.MeasureError, match="does not cover"):
        qcomp_measure.read_record(path, MATRIX_NAMES)


def test_slots_that_disagree_fail(tmp_path):
    # A CSA that has not settled reads 1% more in its first slot
    gains = [1.01] + [1.0] * (len(MATRIX_NAMES) - 1)
    with pytest.raises(qcomp_measure.MeasureError, match="off_neg .* apart"):
        qcomp_measure.read_record(write_matrix(tmp_path / "qcomp.dat", slot_gain=gains), MATRIX_NAMES)


def test_schedule_sets_each_bit_in_its_own_slots():
    lines = qcomp_run.schedule(qcomp_measure.MATRIX_SLOTS)
    assert lines[0].startswith(".param quad=-300 quad_flip=")
    # The reversal is at clock 2 of slot 10, the first with positive quadrature
    reverse = float(lines[0].split("quad_flip=")[1])
    assert reverse == pytest.approx((16 + 24 * 10 + 2) * CLOCK, rel=1e-6)
    for pin, high_slots in (("qc4", {7, 8, 17, 18}), ("qc_sign", set(range(12, 19))), ("qc_en", set(range(2, 9)) | set(range(12, 19)))):
        points = pwl_points(next(line for line in lines if line.startswith(f"v{pin} ")))
        for slot in range(len(qcomp_measure.MATRIX_SLOTS)):
            middle = (16 + 24 * slot + 12) * CLOCK
            level = "{vdd*1}" if slot in high_slots else "{vdd*0}"
            assert level_at(points, middle) == level, (pin, slot)
    calibration = pwl_points(next(line for line in lines if line.startswith("vcal_sign ")))
    assert [level_at(calibration, (16 + 24 * slot + 12) * CLOCK) for slot in (8, 9, 10, 18, 19)] == ["0", "-1", "0", "0", "1"]


def pwl_points(line):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(moment), value) for moment, value in zip(words[::2], words[1::2])]


def level_at(points, moment):
    return [value for time, value in points if time <= moment][-1]


def test_schedule_with_two_reversals_fails():
    slots = [("a", -300, 0, 0, 0, 0), ("b", 300, 0, 0, 0, 0), ("c", -300, 0, 0, 0, 0)]
    with pytest.raises(qcomp_run.deck_run.RunError, match="reverses"):
        qcomp_run.schedule(slots)


def test_sign_ratio_comes_from_all_units_at_once(tmp_path):
    # 32 units with qc_sign high against 31.5 with qc_sign low, whatever the parts read
    charges = matrix_charges()
    charges["all_low"] = charges["off_neg"] + 31.5 * UNIT
    path = write(tmp_path / "qcomp.dat", [(charges[name], 0.0) for name in MATRIX_NAMES])
    found, _ = matrix(path)
    assert found["sign_ratio"] == pytest.approx(-32 / 31.5, abs=1e-3)
    assert abs(found["bit_error_lsb"]) < 0.01


STOPPED = ("doAnalyses: TRAN:  Timestep too small; time = 0.00232989, timestep = 6.25e-19: trouble with node \"ibias\"\n"
           "ngspice CPU seconds: 20.00\n")
FINISHED = "ngspice CPU seconds: 45.50\n"
RUN_DECK = "* qcomp\n.control\ntran 0.5u $&t_stop\n.endc\n.end\n"


def fake_ngspice(monkeypatch, logs):
    """Replace ngspice by a stub that prints the given logs in turn, writes a record named after the
    run and keeps the decks it was given."""
    decks = []

    def launch(arguments, cwd):
        decks.append((Path(cwd) / arguments[-1]).read_text())
        (Path(cwd) / "qcomp.dat").write_text(f"run {len(decks)}\n")
        return 0, logs[len(decks) - 1], 3.25
    monkeypatch.setattr(qcomp_run.deck_run, "launch", launch)
    return decks


def test_a_stopped_run_is_run_again_with_a_capped_step(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [STOPPED, FINISHED])
    seconds = qcomp_run.simulate(RUN_DECK, tmp_path / "matrix")
    assert len(decks) == 2
    assert "tran 0.5u $&t_stop\n" in decks[0] and "tran 0.5u $&t_stop 0 0.1u\n" in decks[1]
    assert seconds == pytest.approx(65.5)
    assert (tmp_path / "matrix" / "qcomp.dat").read_text() == "run 2\n"


def test_a_second_stop_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [STOPPED, STOPPED])
    with pytest.raises(qcomp_run.deck_run.RunError):
        qcomp_run.simulate(RUN_DECK, tmp_path / "matrix")


def test_another_failure_is_not_run_again(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, ["Error: unknown subckt: qcomp\n" + FINISHED, FINISHED])
    with pytest.raises(qcomp_run.deck_run.RunError):
        qcomp_run.simulate(RUN_DECK, tmp_path / "matrix")
    assert len(decks) == 1


def test_a_run_without_its_cpu_line_takes_the_process_time(tmp_path, monkeypatch):
    print("checking that a deck that printed no CPU line is timed from its process")
    fake_ngspice(monkeypatch, ["Total analysis time (seconds) = 45.5\n"])
    assert qcomp_run.simulate(RUN_DECK, tmp_path / "matrix") == pytest.approx(3.25)
