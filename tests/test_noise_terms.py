"""Tests of the noise terms and their runs"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_terms  # noqa: E402

OMEGA = 2 * math.pi * 5.7e3
BEST_WINDOW = math.sqrt(4 + math.pi ** 2)
NETLIST = """.subckt integrator inp inn
XCCP ap inp cap_cmim w=68.3u l=68.3u m=8
XCIP0 sump outn cap_cmim w=23.545u l=23.545u m=1
.ends
.subckt notch inp inn
XCP1P p1_top_p p1_bot_p cap_cmim w=18.2u l=18.2u m=1
XCFAP fa_top_p fa_bot_p cap_cmim w=18.2u l=18.2u m=2
.ends
"""
LOG = """temperature_c = 2.7000000000e+01
csa_v_per_dps = 4.75e-04
int_v_per_dps = 3.78e-04
ccds_f = 5.6e-11
cint_unit_f = 8.35e-13
sample_unit_f = 5.0e-13
feedback_f = 1.0e-12
csa_noise_fd3 = 3.5e-07
csa_noise_fd = 1.7e-07
r_noise_int = 4.9e-07
clamped_rms = 4.1e-05
clamped_rms_pivot = 4.1e-05
"""



# Device spectra of a small .noise run, in ngspice's ASCII raw format: frequency, inoise_spectrum, then
# each device's output density and the total
SPECTRUM_NAMES = ['frequency', 'inoise_spectrum', 'onoise_n.xload.xamp.xm1.nsg13_lv_nmos', 'onoise_n.xload.xamp.xm1.nsg13_lv_nmos_flicker', 'onoise_n.xload.xamp.xrz.nr1', 'onoise_n.xload.xamp.xrz.nr1_body thermal noise', 'onoise_n.xbias.xm2.nsg13_lv_pmos', 'onoise_rphi_thermal', 'onoise_spectrum']
SPECTRUM_ROWS = [[1000.0, 1.0, 3e-08, 2.4e-08, 4e-08, 4e-08, 1e-08, 2e-09, 5.102940328869229e-08], [10000.0, 1.0, 2e-08, 1.6e-08, 4e-08, 4e-08, 1e-08, 2e-09, 4.586937976471886e-08], [100000.0, 1.0, 1e-08, 8e-09, 4e-08, 4e-08, 1e-08, 2e-09, 4.24735211631906e-08]]


def write_spectra(path):
    """Write SPECTRUM_ROWS as an ASCII raw file, as ngspice's write command does, and return its path."""
    lines = ["Title: noise terms test spectrum", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(SPECTRUM_NAMES)}", f"No. Points: {len(SPECTRUM_ROWS)}", "Variables:"]
    for index, name in enumerate(SPECTRUM_NAMES):
        kind = "frequency\tgrid=3" if index == 0 else "voltage-density"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point, row in enumerate(SPECTRUM_ROWS):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path

def flat(level, low=1e3, high=1e6, points=31):
    frequencies = [low * (high / low) ** (index / (points - 1)) for index in range(points)]
    return frequencies, [level] * points


def test_window_weighs_the_drive_frequency_at_its_best_phase():
    print("noise_terms test: window gains")
    assert noise_terms.window_gain(5.7e3) * OMEGA == pytest.approx(BEST_WINDOW, rel=1e-9)
    assert noise_terms.window_gain(5.7e3, cds=False) * OMEGA == pytest.approx(2, rel=1e-9)


def test_window_weighs_a_third_of_the_drive_frequency_less():
    # x = pi/3: |(e^jx - 1)/j - x| = |0.866 - pi/3 + 0.5j| = 0.5318, and omega is a third
    assert noise_terms.window_gain(1.9e3) * OMEGA == pytest.approx(3 * 0.53179, rel=1e-4)


def test_window_passes_the_clamp_sample_at_high_frequency():
    assert noise_terms.window_gain(5.7e6) == pytest.approx(noise_terms.WINDOW_S, rel=1e-3)


def test_csa_at_drive_frequency_alone_matches_the_single_point_estimate():
    assert noise_terms.csa_term({5.7e3: 170e-9}, 475e-6) == pytest.approx(math.sqrt(2) * 170e-9 / 475e-6, rel=1e-9)


def test_csa_adds_the_third_with_its_window_weight():
    ratio = 3 * 0.53179 / BEST_WINDOW
    expected = math.sqrt(2 * ((ratio * 350e-9) ** 2 + (170e-9) ** 2)) / 475e-6
    found = noise_terms.csa_term({1.9e3: 350e-9, 5.7e3: 170e-9}, 475e-6)
    assert found == pytest.approx(expected, rel=1e-4)
    assert found == pytest.approx(noise_terms.csa_term({5.7e3: 170e-9, 1.9e3: 350e-9}, 475e-6), rel=1e-12)
    assert found > noise_terms.csa_term({5.7e3: 170e-9}, 475e-6)


def test_csa_without_gain_fails():
    with pytest.raises(noise_terms.NoiseError, match="no CSA gain"):
        noise_terms.csa_term({5.7e3: 170e-9}, 0)


def test_resistor_is_integrated_over_one_window():
    # sqrt(T / fs) * omega / 3.724 = 5.441 / 3.724 = 1.4611
    assert noise_terms.resistor_term(1e-6, 1e-3) == pytest.approx(1.4611e-3, rel=1e-4)


def test_sampled_error_is_new_in_every_output():
    expected = math.sqrt(2 / 3.8e3) * 1e-4 / (BEST_WINDOW * 1e-3)
    assert noise_terms.sampled_term(1e-4, 1e-3) == pytest.approx(expected, rel=1e-9)
    assert noise_terms.sampled_term(2e-4, 1e-3) == pytest.approx(2 * expected, rel=1e-9)
    with pytest.raises(noise_terms.NoiseError, match="no integrator gain"):
        noise_terms.sampled_term(1e-4, 0)


def test_clamp_error_is_integrated_over_the_window():
    expected = math.sqrt(2 / 3.8e3) * 1e-5 * math.pi / BEST_WINDOW / 475e-6
    assert noise_terms.clamp_stored_term(1e-5, 475e-6) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("gain_ratio, code, wanted", [(1.0, 12, 12.0), (1.1, 17, 16.6), (0.9, 7, 7.4),
                                                      (0.5, 0, -11.0), (1.5, 31, 35.0)])
def test_code_follows_the_trim_law(gain_ratio, code, wanted):
    print(f"noise_terms test: trim code at {gain_ratio} of nominal")
    found, asked = noise_terms.code_for_gain(gain_ratio * 0.4 / 300)
    assert found == code
    assert asked == pytest.approx(wanted, abs=1e-9)


def test_code_without_gain_fails():
    with pytest.raises(noise_terms.NoiseError, match="no rate gain"):
        noise_terms.code_for_gain(-1e-3)


def test_integral_of_a_flat_spectrum():
    frequencies, densities = flat(1e-8)
    power = [density ** 2 for density in densities]
    assert noise_terms.integrate(frequencies, power, 1e3) == pytest.approx(1e-16 * (1e6 - 1e3), rel=1e-9)
    assert noise_terms.integrate(frequencies, power, 2.5e3) == pytest.approx(1e-16 * (1e6 - 2.5e3), rel=1e-9)


def test_integral_outside_the_spectrum_fails():
    frequencies, densities = flat(1e-8)
    with pytest.raises(noise_terms.NoiseError, match="misses"):
        noise_terms.integrate(frequencies, densities, 500)
    with pytest.raises(noise_terms.NoiseError, match="misses"):
        noise_terms.integrate(frequencies, densities, 2e6)


def test_corner_of_a_known_spectrum():
    frequencies = [10 * 10 ** (index / 40) for index in range(241)]
    densities = [1e-8 * math.sqrt(1 + (300 / frequency) ** 2) for frequency in frequencies]
    assert noise_terms.corner(frequencies, densities) == pytest.approx(300, rel=0.02)
    densities = [1e-8 * math.sqrt(1 + (3000 / frequency) ** 2) for frequency in frequencies]
    assert noise_terms.corner(frequencies, densities) == pytest.approx(3000, rel=0.02)


def test_flat_spectrum_has_no_corner():
    with pytest.raises(noise_terms.NoiseError, match="never rises"):
        noise_terms.corner(*flat(1e-8, 10, 1e6))


def test_device_power_sums_the_devices_inside_an_instance(tmp_path):
    print("noise_terms test: device spectra")
    spectra = write_spectra(tmp_path / "spectra.raw")
    frequencies, power = noise_terms.device_power(spectra, "xamp")
    assert frequencies == [1e3, 1e4, 1e5]
    assert power == pytest.approx([9e-16 + 16e-16, 4e-16 + 16e-16, 1e-16 + 16e-16], rel=1e-9)
    _, bias = noise_terms.device_power(spectra, "xbias")
    assert bias == pytest.approx([1e-16] * 3, rel=1e-9)


def test_device_power_without_the_instance_fails(tmp_path):
    with pytest.raises(noise_terms.NoiseError, match="no device inside xnotch"):
        noise_terms.device_power(write_spectra(tmp_path / "spectra.raw"), "xnotch")


def test_device_power_that_misses_the_total_fails(tmp_path):
    text = write_spectra(tmp_path / "spectra.raw").read_text()
    lines = text.splitlines()
    values = lines.index("Values:")
    lines[values + 3] = "\t6.000000000000000e-08"
    (tmp_path / "off.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(noise_terms.NoiseError, match="against a total"):
        noise_terms.device_power(tmp_path / "off.raw", "xamp")


def test_truncated_or_missing_raw_file_fails(tmp_path):
    text = write_spectra(tmp_path / "spectra.raw").read_text()
    (tmp_path / "short.raw").write_text("\n".join(text.splitlines()[:-4]) + "\n")
    with pytest.raises(noise_terms.NoiseError, match="values for"):
        noise_terms.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("ngspice stopped\n")
    with pytest.raises(noise_terms.NoiseError, match="not an ASCII raw file"):
        noise_terms.read_raw(tmp_path / "text.raw")
    with pytest.raises(noise_terms.NoiseError, match="No such file"):
        noise_terms.read_raw(tmp_path / "none.raw")


def test_spectrum_file_is_read_and_garbage_fails(tmp_path):
    (tmp_path / "good.dat").write_text(" 1.0e+01  4.6e-05 \n 1.0e+02  4.7e-06 \n")
    assert noise_terms.read_spectrum(tmp_path / "good.dat") == ([10.0, 100.0], [4.6e-05, 4.7e-06])
    (tmp_path / "bad.dat").write_text(" 1.0e+01  4.6e-05 \n 1.0e+02 \n")
    with pytest.raises(noise_terms.NoiseError, match="not a frequency"):
        noise_terms.read_spectrum(tmp_path / "bad.dat")
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(noise_terms.NoiseError, match="no spectrum"):
        noise_terms.read_spectrum(tmp_path / "empty.dat")


def test_stated_values_must_be_single_and_finite():
    assert noise_terms.stated("a = 1.5e-03\n", "a") == 1.5e-3
    with pytest.raises(noise_terms.NoiseError, match="0 times"):
        noise_terms.stated("b = 1\n", "a")
    with pytest.raises(noise_terms.NoiseError, match="2 times"):
        noise_terms.stated("a = 1\na = 2\n", "a")
    with pytest.raises(noise_terms.NoiseError, match="not finite"):
        noise_terms.stated("a = nan\n", "a")


def test_geometry_is_read_from_the_netlist():
    shapes = noise_terms.geometry(NETLIST)
    assert shapes["ccds_w"] == "68.3u" and shapes["ccds_m"] == "8"
    assert shapes["cint_l"] == "23.545u" and shapes["feedback_m"] == "2" and shapes["sample_m"] == "1"
    with pytest.raises(noise_terms.NoiseError, match="no cap_cmim XCFAP"):
        noise_terms.geometry(NETLIST.replace("XCFAP", "XCFAQ"))


def test_prepare_puts_the_corner_in_place(tmp_path):
    deck = tmp_path / "noise_x.sp"
    deck.write_text("Title\n.include ../build/netlist/csa.spice\n.include load.spice\n"
                    ".param range75=0\n.param a_w=1u a_m=2\nshell $ROOT/x\n")
    header = "* tt\n.temp 27\n.param vdd=1.2\n.param range75=1\n"
    text = noise_terms.prepare(deck, header, "/n/cells.spice", {"range75": 1, "a_m": 8})
    assert text.startswith("Title\n* tt\n")
    assert ".param range75=1\n" in text and text.count("range75") == 1
    assert ".param a_w=1u a_m=8\n" in text
    assert f'.include "{tmp_path / "load.spice"}"' in text and "build/netlist" not in text
    assert f"shell {noise_terms.ROOT}/x" in text
    with pytest.raises(noise_terms.NoiseError, match="one .param b"):
        noise_terms.prepare(deck, header, "/n/cells.spice", {"b": 1})


def test_header_moves_to_the_trim_point():
    text = noise_terms.header_at("* ss\n.temp -10\n.param vdd=1.08\n", 27, 1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text and "1.08" not in text
    with pytest.raises(noise_terms.NoiseError, match="single"):
        noise_terms.header_at("* ss\n.param vdd=1.08\n", 27, 1.2)


def test_terms_add_as_a_root_sum_of_squares():
    print("noise_terms test: terms from a log")
    amplifier = flat(1e-8, 1e3, 1e7)
    power = (amplifier[0], [density ** 2 for density in amplifier[1]])
    spectrum = ([10 * 10 ** (index / 10) for index in range(61)], [])
    spectrum[1].extend(1e-8 * math.sqrt(1 + (3e4 / frequency) ** 2) for frequency in spectrum[0])
    found = noise_terms.terms(LOG, spectrum, power, power, power, 0)
    names = ["csa_dps", "integrator_dps", "int_amp_dps", "notch_dps", "notch_amp_dps", "notch_transfer_dps", "reset_dps", "clamp_dps",
             "frozen_dps"]
    assert found["dps"] == pytest.approx(math.sqrt(sum(found[name] ** 2 for name in names)), rel=1e-12)
    assert found["cint_pf"] == pytest.approx(4 * 0.835, rel=1e-9)
    assert found["reset_dps"] == pytest.approx(
        noise_terms.sampled_term(math.sqrt(2 * 1.380649e-23 * 300.15 / 3.34e-12), 3.78e-4), rel=1e-9)
    assert found["int_amp_dps"] == pytest.approx(found["notch_amp_dps"], rel=1e-12)
    assert found["int_amp_uv"] == pytest.approx(1e6 * 1e-8 * math.sqrt(1e7 - 1.9e3), rel=1e-6)
    # Two 0.5 pF samples leave the summing node of a 1 pF feedback capacitor
    assert found["notch_transfer_dps"] == pytest.approx(found["notch_amp_dps"], rel=1e-12)
    narrow = noise_terms.terms(LOG, spectrum, power, power, power, 1)
    assert narrow["cint_pf"] == pytest.approx(0.835, rel=1e-9)
    assert narrow["reset_dps"] == pytest.approx(2 * found["reset_dps"], rel=1e-9)


def test_terms_without_a_figure_fail():
    amplifier = flat(1e-8, 1e3, 1e7)
    with pytest.raises(noise_terms.NoiseError, match="clamped_rms 0 times"):
        noise_terms.terms(LOG.replace("clamped_rms", "clamped"), flat(1e-8, 10, 1e6), amplifier, amplifier, amplifier, 0)


def test_clamped_noise_agrees_at_both_pivot_thresholds():
    assert noise_terms.clamped_noise(LOG) == pytest.approx(4.1e-5, rel=1e-12)
    close = LOG.replace("clamped_rms_pivot = 4.1e-05", "clamped_rms_pivot = 4.10002e-05")
    assert noise_terms.clamped_noise(close) == pytest.approx(4.1e-5, rel=1e-12)


@pytest.mark.parametrize("first, second", [(1.8181, 5.4642e-05), (5.4642e-05, 1.8181), (4.1e-05, 8.2e-05),
                                           (8.2e-05, 4.1e-05), (4.1e-05, 4.11e-05)])
def test_clamped_noise_that_moves_with_the_pivot_threshold_fails(first, second):
    log = LOG.replace("clamped_rms = 4.1e-05", f"clamped_rms = {first}").replace(
        "clamped_rms_pivot = 4.1e-05", f"clamped_rms_pivot = {second}")
    with pytest.raises(noise_terms.NoiseError, match="pivot threshold"):
        noise_terms.clamped_noise(log)


def test_clamped_noise_without_the_second_threshold_fails():
    with pytest.raises(noise_terms.NoiseError, match="clamped_rms_pivot 0 times"):
        noise_terms.clamped_noise(LOG.replace("clamped_rms_pivot = 4.1e-05\n", ""))
    with pytest.raises(noise_terms.NoiseError, match="clamped_rms_pivot"):
        noise_terms.clamped_noise(LOG.replace("clamped_rms_pivot = 4.1e-05", "clamped_rms_pivot = nan"))


def test_environment_needs_signoff_and_a_range(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_RANGE75", raising=False)
    with pytest.raises(noise_terms.NoiseError, match="SIGNOFF_RANGE75"):
        noise_terms.environment()
    monkeypatch.setenv("SIGNOFF_RANGE75", "2")
    with pytest.raises(noise_terms.NoiseError, match="neither 0 nor 1"):
        noise_terms.environment()
    monkeypatch.setenv("SIGNOFF_RANGE75", "1")
    assert noise_terms.environment()[3] == 1
    assert noise_terms.main() == 1


def test_run_returns_the_log_of_a_good_deck(tmp_path):
    print("noise_terms test: a divider in ngspice")
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet out = v(b)\nprint out\n.endc\n.end\n"
    log = noise_terms.run(tmp_path / "good", deck)
    assert noise_terms.stated(log, "out") == pytest.approx(0.75, abs=1e-6)
    assert (tmp_path / "good" / "run.log").read_text() == log


def test_run_refuses_a_failed_deck(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a b 1k\nxmissing b 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(noise_terms.NoiseError, match="ngspice failed"):
        noise_terms.run(tmp_path / "bad", deck)


def test_run_refuses_a_noise_run_without_an_ac_input(tmp_path):
    deck = ("* no ac\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nnoise v(b) v1 dec 10 1k 10k\n"
            "print onoise_total\n.endc\n.end\n")
    with pytest.raises(noise_terms.NoiseError, match="ngspice failed"):
        noise_terms.run(tmp_path / "noac", deck)
