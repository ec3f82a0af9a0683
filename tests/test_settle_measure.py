"""Tests of the start-up settling measurement"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import settle_measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.2
VCM = 0.6
RAMP_AT = 10e-6
RAMP_END = 110e-6
RELEASE = 112.4e-6


def proof_mass(time):
    return 8.75 * min(max((time - RAMP_AT) / (RAMP_END - RAMP_AT), 0.0), 1.0)


def reset_n(time):
    return SUPPLY if time >= RELEASE else 0.0


def write(path, difference, common, vcm=lambda time: VCM, release=reset_n, mass=proof_mass, stop=215e-6, step=0.1e-6):
    """A record as the startup deck writes it, from the differential output and the common-mode error."""
    lines = ["time proof_mass reset_n supply vcm outp outn"]
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        middle = vcm(time) + common(time)
        lines.append(f"{time:.6e} {mass(time):.6e} {release(time):.6e} {SUPPLY:.6e} {vcm(time):.6e} "
                     f"{middle + difference(time) / 2:.9e} {middle - difference(time) / 2:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def decay(size, tau, start=RAMP_END):
    return lambda time: size * math.exp(-(time - start) / tau) if time > start else size


def flat(level=0.0):
    return lambda time: level


def figures(path, capsys):
    assert settle_measure.main(["settle_measure", str(path)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def fails(path, capsys, words):
    assert settle_measure.main(["settle_measure", str(path)]) == 1
    assert words in capsys.readouterr().err


def not_settled(path, capsys, words):
    """A record that never settles gives the least settling time it can have: the record ends 105 us after
    the ramp and the outputs must hold 50 us, so at least 55 us, past the row's 50 us."""
    assert settle_measure.main(["settle_measure", str(path)]) == 0
    captured = capsys.readouterr()
    assert words in captured.err and "not settled" in captured.err
    found = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    assert found["settle_us"] == pytest.approx(55, abs=0.2)


def test_common_mode_decay_known_answer(tmp_path, capsys):
    # 60 mV decaying with 8 us enters the 20 mV band after 8 us * ln(3) = 8.79 us
    found = figures(write(tmp_path / "startup.dat", flat(), decay(0.06, 8e-6)), capsys)
    assert found["settle_us"] == pytest.approx(8 * math.log(3), rel=0.02)
    # The worst error over the last 50 us is the one at its start, 55 us after the ramp
    assert found["common_error_mv"] == pytest.approx(60 * math.exp(-55 / 8), rel=0.02)
    assert found["difference_error_mv"] == 0


def test_differential_decay_known_answer(tmp_path, capsys):
    # 20 mV decaying with 5 us enters the 1.5 mV band after 5 us * ln(40 / 3) = 12.95 us
    found = figures(write(tmp_path / "startup.dat", decay(0.02, 5e-6), flat()), capsys)
    assert found["settle_us"] == pytest.approx(5 * math.log(40 / 3), rel=0.02)
    assert found["ramp_peak_mv"] == pytest.approx(20, rel=0.01)


def test_negative_excursion_counts(tmp_path, capsys):
    # A common mode that starts 60 mV below vcm settles as one that starts above it
    found = figures(write(tmp_path / "startup.dat", flat(), decay(-0.06, 8e-6)), capsys)
    assert found["settle_us"] == pytest.approx(8 * math.log(3), rel=0.02)


@pytest.mark.parametrize("difference_tau, common_tau", [(2e-6, 8e-6), (8e-6, 2e-6)])
def test_later_of_the_two_sets_the_time(tmp_path, capsys, difference_tau, common_tau):
    found = figures(write(tmp_path / "startup.dat", decay(0.02, difference_tau), decay(0.06, common_tau)), capsys)
    later = max(difference_tau * math.log(0.02 / 1.5e-3), common_tau * math.log(3))
    assert found["settle_us"] == pytest.approx(later * 1e6, rel=0.02)


def test_settling_before_the_ramp_end_reads_negative_and_power_up_is_timed(tmp_path, capsys):
    # The common mode settles from power-up with 4 us, 60 mV to 20 mV after 4 us * ln(3) = 4.39 us,
    # 105.5 us before the ramp reaches 99.9% of its step at 109.9 us
    found = figures(write(tmp_path / "startup.dat", flat(), decay(0.06, 4e-6, start=0.0)), capsys)
    assert found["settle_us"] == pytest.approx(4 * math.log(3) - 109.9, abs=0.1)
    assert found["powerup_us"] == pytest.approx(4 * math.log(3), rel=0.02)


def test_never_outside_the_bands_reads_the_whole_record(tmp_path, capsys):
    found = figures(write(tmp_path / "startup.dat", flat(), flat()), capsys)
    assert found["settle_us"] == pytest.approx(-109.9, abs=0.01)
    assert found["powerup_us"] == 0


def test_late_excursion_is_timed_from_its_end(tmp_path, capsys):
    # A 30 mV common-mode step from 140 us to 150 us sets the time at 40 us
    step = lambda time: 0.03 if 140e-6 <= time < 150e-6 else 0.0
    found = figures(write(tmp_path / "startup.dat", flat(), step), capsys)
    assert found["settle_us"] == pytest.approx(40, abs=0.2)


def test_ramp_peak_ignores_power_up(tmp_path, capsys):
    # 5 mV during the ramp counts; 30 mV at power-up, before the ramp starts, does not, and
    # neither does a 0.16 V glitch of the proof mass at power-up
    bump = lambda time: 0.03 if time < 5e-6 else (0.005 if 50e-6 <= time < 51e-6 else 0.0)
    glitch = lambda time: 0.16 if time < 0.5e-6 else proof_mass(time)
    found = figures(write(tmp_path / "startup.dat", bump, decay(0.06, 8e-6), mass=glitch), capsys)
    assert found["ramp_peak_mv"] == pytest.approx(5, rel=0.01)
    assert found["settle_us"] == pytest.approx(8 * math.log(3), rel=0.02)


def test_output_stuck_at_the_supply_reads_past_the_limit(tmp_path, capsys):
    not_settled(write(tmp_path / "startup.dat", flat(), flat(SUPPLY - VCM)), capsys, "output common mode")


def test_one_output_stuck_at_ground_reads_past_the_limit(tmp_path, capsys):
    # outn at 0 V with outp at vcm: 0.6 V differential, 0.3 V common-mode error
    not_settled(write(tmp_path / "startup.dat", flat(VCM), flat(-VCM / 2)), capsys, "at the end of the record")


def test_everything_at_ground_reads_past_the_limit(tmp_path, capsys):
    not_settled(write(tmp_path / "startup.dat", flat(), flat(), vcm=flat(0.0)), capsys, "vcm is 0 V")


def test_common_mode_settling_outside_the_band_reads_past_the_limit(tmp_path, capsys):
    offset = lambda time: 0.025 + decay(0.05, 5e-6)(time)
    not_settled(write(tmp_path / "startup.dat", flat(), offset), capsys, "output common mode")


def test_difference_settling_outside_the_band_reads_past_the_limit(tmp_path, capsys):
    offset = lambda time: -0.003 + decay(0.02, 5e-6)(time)
    not_settled(write(tmp_path / "startup.dat", offset, flat()), capsys, "differential output")


def test_ringing_to_the_end_reads_past_the_limit(tmp_path, capsys):
    ringing = lambda time: 0.005 * math.sin(2 * math.pi * 100e3 * time)
    not_settled(write(tmp_path / "startup.dat", ringing, flat()), capsys, "differential output")


def test_leaving_the_band_near_the_end_reads_past_the_limit(tmp_path, capsys):
    glitch = lambda time: 0.03 if 200e-6 <= time < 201e-6 else 0.0
    not_settled(write(tmp_path / "startup.dat", flat(), glitch), capsys, "less than 50 us")


def test_release_during_the_ramp_fails(tmp_path, capsys):
    early = lambda time: SUPPLY if time >= 100e-6 else 0.0
    fails(write(tmp_path / "startup.dat", flat(), flat(), release=early), capsys, "rst_n is high")


def test_no_release_fails(tmp_path, capsys):
    fails(write(tmp_path / "startup.dat", flat(), flat(), release=flat(0.0)), capsys, "never released")


def test_short_record_fails(tmp_path, capsys):
    fails(write(tmp_path / "startup.dat", flat(), flat(), stop=150e-6), capsys, "record ends")


def test_missing_and_garbled_records_fail(tmp_path, capsys):
    fails(tmp_path / "absent.dat", capsys, "absent.dat")
    fails(CASES / "startup_no_vcm.dat", capsys, "no column vcm")
    fails(CASES / "startup_garbled.dat", capsys, "not a number")
    fails(CASES / "startup_no_ramp.dat", capsys, "no ramp")


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_latest_state_sets_the_figure(tmp_path, capsys, order):
    # 8 us and 12 us decays of 60 mV enter the 20 mV band 8.79 us and 13.18 us after the ramp
    taus = {"early": 8e-6, "late": 12e-6}
    paths = [str(write(tmp_path / f"startup_{name}.dat", flat(), decay(0.06, taus[name]))) for name in order]
    assert settle_measure.main(["settle_measure"] + paths) == 0
    found = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert found["settle_us"] == pytest.approx(12 * math.log(3), rel=0.02)
    assert found["settle_us_early"] == pytest.approx(8 * math.log(3), rel=0.02)
    assert found["settle_us_late"] == pytest.approx(12 * math.log(3), rel=0.02)


def test_one_state_stuck_at_the_rail_sets_the_figure(tmp_path, capsys):
    good = write(tmp_path / "startup_zero.dat", flat(), decay(0.06, 8e-6))
    railed = write(tmp_path / "startup_both_high.dat", flat(), flat(SUPPLY - VCM))
    assert settle_measure.main(["settle_measure", str(good), str(railed)]) == 0
    found = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert found["settle_us_zero"] == pytest.approx(8 * math.log(3), rel=0.02)
    assert found["settle_us_both_high"] == pytest.approx(55, abs=0.2)
    assert found["settle_us"] == found["settle_us_both_high"]


def test_a_record_too_short_to_bound_the_limit_fails(tmp_path, capsys):
    # 90 us after the ramp is enough to hold 50 us after the release but cannot show more than 50 us
    fails(write(tmp_path / "startup.dat", flat(), flat(), stop=200e-6), capsys, "too soon")


def test_missing_state_record_fails(tmp_path, capsys, monkeypatch):
    # Every state but the last is written, so the default list finds one record missing
    for state in settle_measure.STATES[:-1]:
        write(tmp_path / f"startup_{state}.dat", flat(), decay(0.06, 8e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle_measure.main(["settle_measure"]) == 1
    assert f"startup_{settle_measure.STATES[-1]}.dat" in capsys.readouterr().err
