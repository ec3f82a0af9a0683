"""Tests of the model's gain figure and its DC linearity"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import linearity_run  # noqa: E402
import model_blocks  # noqa: E402
import model_run  # noqa: E402


# Gain against the transistors
def test_model_gain_from_both_full_scales():
    rows = [(300.0, 0.0, 0.41, 0.002), (-300.0, 0.0, -0.39, 0.001)]
    assert model_run.model_gain(rows) == pytest.approx(0.8 / 600)
    assert model_run.model_gain(list(reversed(rows))) == pytest.approx(0.8 / 600)


def test_model_gain_needs_both_full_scales():
    with pytest.raises(model_blocks.ModelError):
        model_run.model_gain([(300.0, 0.0, 0.41, 0.0), (150.0, 0.0, 0.2, 0.0)])


def test_gain_error_sign_and_size():
    assert model_run.gain_error_pct(1.01e-3, 1.0e-3) == pytest.approx(1.0)
    assert model_run.gain_error_pct(1.0e-3, 1.01e-3) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(model_blocks.ModelError):
        model_run.gain_error_pct(1.0e-3, 0.0)


# Linearity
def test_sweep_spans_both_ends_in_even_steps():
    rates = linearity_run.sweep(25, 300.0)
    assert len(rates) == 25 and rates[0] == -300.0 and rates[-1] == 300.0
    assert rates[12] == pytest.approx(0.0, abs=1e-12)
    assert rates[1] - rates[0] == pytest.approx(25.0)


def test_a_straight_line_is_perfectly_linear():
    rates = linearity_run.sweep(21)
    figures = linearity_run.linearity(rates, [0.003 + 0.4 / 300 * rate for rate in rates])
    assert figures["error_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert figures["full_scale_v"] == pytest.approx(0.4)


def test_a_cubic_bow_is_found_in_percent_of_full_scale():
    rates = linearity_run.sweep(21)
    # 0.4 mV of cube at full scale, against 0.4 V: the best line takes part of it
    outputs = [0.4 / 300 * rate + 0.4e-3 * (rate / 300) ** 3 for rate in rates]
    figures = linearity_run.linearity(rates, outputs)
    assert 0.02 < figures["error_pct_fs"] < 0.1
    assert abs(figures["worst_rate"]) == 300.0


@pytest.mark.parametrize("where", [2, 17])
def test_the_worst_point_is_found_wherever_it_is(where):
    rates = linearity_run.sweep(21)
    outputs = [0.4 / 300 * rate for rate in rates]
    outputs[where] += 2e-3
    outputs[20 - where] += 1e-3
    figures = linearity_run.linearity(rates, outputs)
    assert figures["worst_rate"] == rates[where]
    assert 0.4 < figures["error_pct_fs"] < 0.5


def test_linearity_refuses_a_flat_or_short_curve():
    with pytest.raises(model_blocks.ModelError):
        linearity_run.linearity([-300.0, 0.0, 300.0], [0.1, 0.1, 0.1])
    with pytest.raises(model_blocks.ModelError):
        linearity_run.linearity([-300.0, 300.0], [-0.4, 0.4])
