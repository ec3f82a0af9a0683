"""Tests of the datasheet plots' record readers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots  # noqa: E402


def test_printed_figures_take_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("csa_dps = 1.0e-03\nnoise note\ncsa_dps = 5.0833914838e-04\ndps = 3.4e-03\n")
    figures = datasheet_plots.printed(log, ["csa_dps", "dps"])
    print(figures)
    assert figures == {"csa_dps": pytest.approx(5.0833914838e-04), "dps": pytest.approx(3.4e-3)}


def test_a_name_is_not_matched_by_its_suffix(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("csa_dps = 1.0e-03\n")
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.printed(log, ["dps"])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.printed(tmp_path / "run.log", ["dps"])


def test_row_values_by_place(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "gain,tt temp=-10 vdd=1.08,0.29,%,schematic\n"
        "gain,tt temp=90 vdd=1.32,-3.13,%,schematic\n"
        "idd,tt,0.327,mA,schematic\n")
    rows = datasheet_plots.read_values(tmp_path)
    assert datasheet_plots.row_values(rows, "gain") == {"tt temp=-10 vdd=1.08": 0.29, "tt temp=90 vdd=1.32": -3.13}
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.row_values(rows, "pm_csa")


def test_a_place_with_two_figures_has_no_single_value():
    rows = [{"row": "gain", "where": "tt temp=-10 vdd=1.08", "value": "0.3"},
            {"row": "gain", "where": "tt temp=-10 vdd=1.08", "value": "-1.2"}]
    with pytest.raises(datasheet_plots.RecordError, match="2 figures"):
        datasheet_plots.row_values(rows, "gain")


@pytest.mark.parametrize("figures", [("97.18", "64.99", "120.81"), ("120.81", "64.99", "97.18"),
                                     ("64.99", "120.81", "97.18")])
def test_margins_take_the_least_configuration_at_each_corner(figures):
    rows = [{"row": "pm_integrator", "where": "tt", "value": value} for value in figures]
    rows += [{"row": "pm_integrator", "where": "ss_1p08V_m10C", "value": "60.32"},
             {"row": "pm_integrator", "where": "ss_1p08V_m10C", "value": "88.4"},
             {"row": "pm_csa", "where": "tt", "value": "20"}]
    assert datasheet_plots.least_values(rows, "pm_integrator") == {"tt": 64.99, "ss_1p08V_m10C": 60.32}
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.least_values(rows, "pm_notch")


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.read_values(tmp_path)


def test_a_gain_point_missing_fails(tmp_path):
    rows = [{"row": "gain", "where": "tt temp=-10 vdd=1.08", "value": "0.3"}]
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.gain_plot(rows, tmp_path / "gain.png")


def test_a_linearity_record_is_read_by_column(tmp_path):
    record = tmp_path / "linearity.csv"
    lines = ["rate_dps,rate_v,line_v,deviation_pct_fs"]
    lines += [f"{rate},{rate * 1.35e-3:.6g},{rate * 1.35e-3:.6g},{0.001 * (rate / 300) ** 3:.6g}"
              for rate in range(-300, 301, 25)]
    record.write_text("\n".join(lines) + "\n")
    curve = datasheet_plots.read_curve(record)
    assert len(curve) == 25
    assert curve[0] == (-300.0, pytest.approx(-0.405), pytest.approx(-0.001))
    assert curve[-1] == (300.0, pytest.approx(0.405), pytest.approx(0.001))


def test_a_short_or_garbled_linearity_record_fails(tmp_path):
    record = tmp_path / "linearity.csv"
    record.write_text("rate_dps,rate_v,line_v,deviation_pct_fs\n-300,-0.4,-0.4,0\n300,0.4,0.4,0\n")
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.read_curve(record)
    record.write_text("rate,output\n" + "1,2\n" * 25)
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.read_curve(record)
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.read_curve(tmp_path / "missing.csv")


def write_noise_logs(spec, skip=None):
    for corner in datasheet_plots.CORNERS:
        for range75 in (0, 1):
            folder = spec / "noise" / f"{corner}_range75_{range75}"
            folder.mkdir(parents=True)
            lines = [f"{term} = {0.5e-3 * (index + 1):.4g}" for index, (term, _) in enumerate(datasheet_plots.NOISE_TERMS)
                     if term != skip]
            (folder / "command.log").write_text("\n".join(lines + ["dps = 4.5e-03"]) + "\n")


def test_the_noise_plot_reads_every_term_from_the_command_logs(tmp_path):
    print("checking the noise plot against command logs holding every term")
    write_noise_logs(tmp_path)
    datasheet_plots.noise_plot(tmp_path, tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 0


def test_the_noise_plot_fails_on_a_missing_term(tmp_path):
    write_noise_logs(tmp_path, skip="notch_amp_dps")
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.noise_plot(tmp_path, tmp_path / "noise.png")
