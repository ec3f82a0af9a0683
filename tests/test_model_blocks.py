"""Tests of the channel model's block-run parsing, fits and model run"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import deck_run  # noqa: E402
import model_blocks  # noqa: E402


def step_log(name, pairs):
    return "".join(f"{name}_q{step} = {q:.9e}\n{name}_v{step} = {v:.9e}\n" for step, (q, v) in enumerate(pairs))


def curved(charges, slope, square, cube, offset=0.0):
    outputs = []
    for charge in charges:
        linear = slope * charge
        outputs.append(offset + linear * (1 + square * linear + cube * linear ** 2))
    return outputs


CHARGES = [0.84e-12 * (step - 4) / 4 for step in range(model_blocks.STEPS)]


# Fits
def test_polynomial_fit_recovers_a_cubic():
    xs = [-2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0]
    ys = [1.5 - 0.25 * x + 0.125 * x ** 2 + 2.0 * x ** 3 for x in xs]
    for found, wanted in zip(model_blocks.polynomial_fit(xs, ys, 3), [1.5, -0.25, 0.125, 2.0]):
        assert found == pytest.approx(wanted, abs=1e-9)


def test_polynomial_fit_needs_more_points_than_terms():
    with pytest.raises(model_blocks.ModelError):
        model_blocks.polynomial_fit([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 3)


def test_swing_fit_returns_slope_and_normalised_terms():
    outputs = curved(CHARGES, 6.0e11, -0.02, 0.05, offset=1e-3)
    fit = model_blocks.swing_fit(list(zip(CHARGES, outputs)))
    assert fit["slope"] == pytest.approx(6.0e11, rel=1e-9)
    assert fit["square"] == pytest.approx(-0.02, abs=1e-9)
    assert fit["cube"] == pytest.approx(0.05, abs=1e-9)
    assert fit["offset"] == pytest.approx(1e-3, abs=1e-12)


def test_swing_fit_refuses_a_falling_output():
    outputs = curved(CHARGES, -6.0e11, 0.0, 0.0)
    with pytest.raises(model_blocks.ModelError):
        model_blocks.swing_fit(list(zip(CHARGES, outputs)))


# Parsing a block run
def test_charge_steps_reads_every_step_in_order():
    pairs = list(zip(CHARGES, curved(CHARGES, 6.0e11, 0.0, 0.0)))
    found = model_blocks.charge_steps(step_log("int300", pairs), "int300")
    assert found == [pytest.approx(pair, rel=1e-8) for pair in pairs]


def test_charge_steps_fails_on_a_missing_step():
    pairs = list(zip(CHARGES, curved(CHARGES, 6.0e11, 0.0, 0.0)))
    log = step_log("int300", pairs).replace("int300_v8", "int300_x8")
    with pytest.raises(deck_run.RunError):
        model_blocks.charge_steps(log, "int300")


def test_charge_steps_fails_on_a_garbled_value():
    pairs = list(zip(CHARGES, curved(CHARGES, 6.0e11, 0.0, 0.0)))
    log = step_log("csa", pairs).replace("csa_v3 = ", "csa_v3 = nan")
    with pytest.raises(deck_run.RunError):
        model_blocks.charge_steps(log, "csa")


def test_cpu_seconds_come_from_the_process_not_the_analysis_time():
    log = "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2.25\nngspice CPU seconds: 9.75\n"
    assert model_blocks.cpu_seconds(log) == pytest.approx(9.75)
    with pytest.raises(model_blocks.ModelError):
        model_blocks.cpu_seconds("Total analysis time (seconds) = 1.5\n")


def test_prepare_block_replaces_models_and_cells(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("Title\n.lib cornerMOSlv.lib mos_tt\n.include ../build/netlist/csa.spice\n"
                    ".param vdd=1.2\n.param trim_code=12\n.include sensor.spice\nr1 a 0 1k\n.end\n")
    text = model_blocks.prepare_block(deck, "* header", "/cells.spice", {"trim_code": 20})
    assert text.startswith("Title\n* header\n.include \"/cells.spice\"\n")
    assert ".lib" not in text and "../build/netlist" not in text and ".param vdd" not in text
    assert ".param trim_code=20" in text
    assert f'.include "{tmp_path / "sensor.spice"}"' in text


def test_prepare_block_puts_the_root_in_place(tmp_path):
    print("checking that a block deck's CPU line reaches the project's script")
    deck = tmp_path / "block.sp"
    deck.write_text("Title\n.include ../build/netlist/notch.spice\n.control\nshell python3 $ROOT/scripts/ngspice_cpu.py\n"
                    ".endc\n.end\n")
    text = model_blocks.prepare_block(deck, "* header", "/cells.spice")
    assert "$ROOT" not in text
    assert f"shell python3 {model_blocks.ROOT}/scripts/ngspice_cpu.py" in text


def test_prepare_block_fails_without_the_parameter_or_cells(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("Title\n.include ../build/netlist/csa.spice\nr1 a 0 1k\n.end\n")
    with pytest.raises(model_blocks.ModelError):
        model_blocks.prepare_block(deck, "* header", "/cells.spice", {"trim_code": 20})
    deck.write_text("Title\nr1 a 0 1k\n.end\n")
    with pytest.raises(model_blocks.ModelError):
        model_blocks.prepare_block(deck, "* header", "/cells.spice")


# Points printed by the model's sweep bench
def test_read_points_checks_the_count():
    text = "point 300 0 0.4 0.001\npoint -300 0 -0.4 -0.001\npoints = 2\n"
    assert model_blocks.read_points(text, 2) == [(300.0, 0.0, 0.4, 0.001), (-300.0, 0.0, -0.4, -0.001)]
    with pytest.raises(model_blocks.ModelError):
        model_blocks.read_points(text, 3)
    with pytest.raises(model_blocks.ModelError):
        model_blocks.read_points(text.replace("points = 2\n", ""), 2)


def test_read_points_fails_on_a_garbled_line():
    with pytest.raises(model_blocks.ModelError):
        model_blocks.read_points("point 300 0 zero 0.001\npoints = 1\n", 1)


# The model in Icarus against the window integral worked out here
def window_output(rate_dps, params, code, steps=20000):
    """Notch output of a rate window by the equations of the signal path: charge, CSA, CDS with droop
    and the far plate, the integral into Cint, and (s+ - s-) / 2 of two windows of opposite sign."""
    drive = 2 * math.pi * 5.7e3
    charge = 2 * 9e-15 / 300 * (8.75 - params["input_cm"]) * rate_dps
    amplitude = -charge * params["csa_v_per_fc"] * 1e15
    resistance = params["r_mid"] * (1 + 0.02 * (code - 16))
    total = params["ccds"] + params["far_cap"]
    start = math.radians(90.0 - 57.1)
    step = math.pi / drive / steps
    far, state, last = 0.0, 0.0, amplitude * math.cos(start)
    for index in range(1, steps + 1):
        now = amplitude * math.cos(start + drive * step * index)
        after = far + params["ccds"] / total * (now - last) - step * far / (resistance * total)
        state += step * (far + after) / (2 * resistance * params["cint_300"])
        far, last = after, now
    return params["notch_gain"] * state


def test_model_matches_the_window_integral(tmp_path):
    params = {"input_cm": 0.6, "csa_v_per_fc": 1.0e-3, "csa_square": 0.0, "csa_cube": 0.0, "r_mid": 11.5e6,
              "ccds": 56e-12, "far_cap": 0.8e-12, "cint_300": 3.34e-12, "int_square_300": 0.0,
              "int_cube_300": 0.0, "notch_gain": 0.99}
    rows = model_blocks.simulate_model(tmp_path, params, [(300.0, 0.0), (-150.0, 0.0)], code=12)
    wanted = window_output(300.0, params, 12)
    assert 0.3 < wanted < 0.5
    assert rows[0][2] == pytest.approx(wanted, rel=2e-3)
    assert rows[1][2] == pytest.approx(-wanted / 2, rel=2e-3)


def test_model_gain_follows_the_trim_law_and_the_range(tmp_path):
    params = {"cint_300": 3.34e-12, "cint_75": 0.835e-12, "csa_square": 0.0, "csa_cube": 0.0,
              "int_square_300": 0.0, "int_cube_300": 0.0,
              "int_square_75": 0.0, "int_cube_75": 0.0}
    rows = model_blocks.simulate_model(tmp_path / "code16", params, [(300.0, 0.0)], code=16)
    low = model_blocks.simulate_model(tmp_path / "code6", params, [(300.0, 0.0)], code=6)
    narrow = model_blocks.simulate_model(tmp_path / "range75", params, [(75.0, 0.0)], code=16, range75=1)
    # R is 20% lower at code 6, so the gain rises by a little less than 1 / 0.8 with the droop
    assert 1.15 < low[0][2] / rows[0][2] < 1.25
    assert narrow[0][2] == pytest.approx(rows[0][2], rel=1e-6)
