#!/usr/bin/env python3
"""Input-referred noise from .noise runs of the channel's blocks"""

import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DRIVE_HZ = 5.7e3
SAMPLE_HZ = 2 * DRIVE_HZ / 3
WINDOW_S = 1 / (2 * DRIVE_HZ)
BOLTZMANN = 1.380649e-23
NOMINAL_V_PER_DPS = 0.4 / 300
CODE_MIDDLE = 16
TRIM_STEP = 0.02
DEFAULT_CODE = 12
LAST_CODE = 31
TRIM_TEMPERATURE = 27
TRIM_SUPPLY = 1.2
CINT_UNITS = {0: 4, 1: 1}
# Capacitor instances whose geometry the decks copy: (subcircuit, instance, parameter prefix)
CAPACITORS = [("integrator", "XCCP", "ccds"), ("integrator", "XCIP0", "cint"),
              ("notch", "XCP1P", "sample"), ("notch", "XCFAP", "feedback")]
# Amplifier noise below this cancels against what the reset or the offset storage kept, and above it is frozen
FROZEN_FROM_HZ = SAMPLE_HZ / 2
# The spectrum's least density between these sets the floor for the low-frequency corner
FLOOR_BAND_HZ = (DRIVE_HZ, 20 * DRIVE_HZ)
# Summed device spectra must give ngspice's own total within this share
DEVICE_SUM_TOLERANCE = 1e-3
# The clamped sweep at two pivot thresholds of the sparse solver must agree within this share
PIVOT_TOLERANCE = 1e-3


class NoiseError(Exception):
    pass


def window_gain(frequency, cds=True):
    """Magnitude in seconds of the window integral of a unit sinusoid at frequency, referenced to its
    value at the window start when cds is set, for the phase that gives the largest result."""
    omega = 2 * math.pi * frequency
    integral = (cmath.exp(1j * omega * WINDOW_S) - 1) / (1j * omega)
    return abs(integral - WINDOW_S) if cds else abs(integral)


def per_output(sigma):
    """Density below fs/2 of an error of sigma rms that is new in every sample of the notch."""
    return math.sqrt(2 / SAMPLE_HZ) * sigma


def csa_term(densities, csa_per_dps):
    """CSA noise through the window and the notch, from its density (V/rtHz) at the odd multiples of fs/2
    that the notch demodulates to DC, given as {frequency: density}. The signal sits at f_d."""
    if csa_per_dps <= 0:
        raise NoiseError("no CSA gain")
    power = sum(2 * (window_gain(frequency) / window_gain(DRIVE_HZ)) ** 2 * density ** 2
                for frequency, density in densities.items())
    return math.sqrt(power) / csa_per_dps


def resistor_term(density_at_output, output_per_dps):
    """White noise of R, given at the integrator output at f_d, integrated over one window."""
    current_like = density_at_output * 2 * math.pi * DRIVE_HZ
    sigma = current_like * math.sqrt(WINDOW_S / 2)
    return per_output(sigma) / sample_per_dps(output_per_dps)


def sample_per_dps(output_per_dps):
    """Window sample per deg/s from the integrator output's amplitude per deg/s at f_d."""
    return output_per_dps * window_gain(DRIVE_HZ) * 2 * math.pi * DRIVE_HZ


def sampled_term(sigma, output_per_dps):
    """A sampled error of sigma rms, new in every output, at the notch input or output."""
    if output_per_dps <= 0:
        raise NoiseError("no integrator gain")
    return per_output(sigma) / sample_per_dps(output_per_dps)


def clamp_stored_term(sigma, csa_per_dps):
    """An error of sigma rms stored on Ccds at the clamp, which the window integrates for its whole length."""
    if csa_per_dps <= 0:
        raise NoiseError("no CSA gain")
    return per_output(sigma) * WINDOW_S / window_gain(DRIVE_HZ) / csa_per_dps


def kt(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15)


def code_for_gain(sample_v_per_dps, code=DEFAULT_CODE):
    """Trim code that brings a rate gain measured at code to nominal, by R = Rmid (1 + 0.02 (code - 16))
    and a gain that goes as 1/R, within 0 to 31."""
    if sample_v_per_dps <= 0:
        raise NoiseError("no rate gain at the trim point")
    resistance = (1 + TRIM_STEP * (code - CODE_MIDDLE)) * sample_v_per_dps / NOMINAL_V_PER_DPS
    wanted = CODE_MIDDLE + (resistance - 1) / TRIM_STEP
    return min(max(round(wanted), 0), LAST_CODE), wanted


def integrate(frequencies, power, low):
    """Trapezoidal integral of power over frequency from low to the last point."""
    total = 0.0
    for index in range(1, len(frequencies)):
        start, stop = frequencies[index - 1], frequencies[index]
        if stop <= low:
            continue
        if start < low:
            share = (low - start) / (stop - start)
            power_low = power[index - 1] + share * (power[index] - power[index - 1])
            total += (stop - low) * (power_low + power[index]) / 2
        else:
            total += (stop - start) * (power[index - 1] + power[index]) / 2
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] <= low:
        raise NoiseError(f"the spectrum from {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz misses {low:.4g} Hz")
    return total


def corner(frequencies, densities, band=FLOOR_BAND_HZ):
    """Highest frequency below the band at which the spectral power is twice the band's least power."""
    floor = [density for frequency, density in zip(frequencies, densities) if band[0] <= frequency <= band[1]]
    if not floor:
        raise NoiseError("no spectrum points in the floor band")
    level = 2 * min(floor) ** 2
    for index in range(len(frequencies) - 1, 0, -1):
        if frequencies[index] > band[1]:
            continue
        low, high = densities[index - 1] ** 2, densities[index] ** 2
        if low >= level > high:
            share = math.log(low / level) / math.log(low / high)
            return math.exp(math.log(frequencies[index - 1])
                            + share * math.log(frequencies[index] / frequencies[index - 1]))
    raise NoiseError("the spectrum never rises to twice its floor")


def read_raw(path):
    """Names and columns of an ASCII ngspice raw file with real values."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values = [float(line.split("\t")[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII raw file of real values") from None
    if len(values) != count * points:
        raise NoiseError(f"{path}: {len(values)} values for {count} variables at {points} points")
    columns = {name: values[index::count] for index, name in enumerate(names)}
    return names, columns


def device_power(path, instance):
    """Frequencies and the output noise power that the devices inside instance give, from a spectrum
    written with one contribution per device. The devices' sum is checked against ngspice's total."""
    names, columns = read_raw(path)
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum")
    contributions = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    # A device's parts are named after it with a suffix, so a name is a part when it extends another name
    known = set(contributions)
    devices = [name for name in known
               if not any(name[:index] in known for index, letter in enumerate(name) if letter == "_")]
    frequencies = columns["frequency"]
    total = [sum(columns[name][index] ** 2 for name in devices) for index in range(len(frequencies))]
    for index, frequency in enumerate(frequencies):
        expected = columns["onoise_spectrum"][index] ** 2
        if abs(total[index] - expected) > DEVICE_SUM_TOLERANCE * expected:
            raise NoiseError(f"{path}: the devices give {total[index]:.4g} V^2/Hz at {frequency:.4g} Hz "
                             f"against a total of {expected:.4g}")
    inside = [name for name in devices if f".{instance}." in name]
    if not inside:
        raise NoiseError(f"{path}: no device inside {instance}")
    power = [sum(columns[name][index] ** 2 for name in inside) for index in range(len(frequencies))]
    return frequencies, power


def read_spectrum(path):
    """Frequencies and densities from wrdata of one noise vector."""
    frequencies, densities = [], []
    try:
        for line in Path(path).read_text().splitlines():
            if line.strip():
                frequency, density = (float(field) for field in line.split())
                frequencies.append(frequency)
                densities.append(density)
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise NoiseError(f"{path}: a line is not a frequency and a density") from None
    if len(frequencies) < 2:
        raise NoiseError(f"{path}: no spectrum")
    return frequencies, densities


def stated(log, name):
    """The value that a deck printed once as 'name = value'."""
    try:
        return deck_run.stated(log, name)
    except deck_run.RunError as error:
        raise NoiseError(str(error)) from None


def header_at(text, temperature, supply):
    """The corner's header at another temperature and supply."""
    text, temperatures = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={supply}", text)
    if temperatures != 1 or supplies != 1:
        raise NoiseError("the header has no single .temp and .param vdd line")
    return text


def geometry(netlist_text):
    """w, l and m of each capacitor in CAPACITORS, as deck parameters."""
    params = {}
    for cell, instance, prefix in CAPACITORS:
        body = re.search(rf"(?ms)^\.subckt {cell}\s.*?^\.ends", netlist_text)
        line = body and re.search(rf"(?mi)^{instance}\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", body[0])
        if not line:
            raise NoiseError(f"the netlist has no cap_cmim {instance} in {cell}")
        values = dict(re.findall(r"(\w+)=(\S+)", line[1]))
        if not {"w", "l", "m"} <= values.keys():
            raise NoiseError(f"{instance} in {cell} lacks w, l or m")
        params.update({f"{prefix}_{key}": values[key] for key in ("w", "l", "m")})
    return params


def prepare(deck, header, netlist, params):
    """Deck text with the corner's header and netlist in place of its own cell includes, and params
    replacing the values on its .param lines."""
    title, text = Path(deck).read_text().split("\n", 1)
    for name in params:
        header = re.sub(rf"(?m)^\.param {name}=\S+\n", "", header)
    text, cells = re.subn(r"(?m)^\.include \.\./build/netlist/\S+\n", "", text)
    if cells == 0:
        raise NoiseError(f"{Path(deck).name}: no cell includes to replace")
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param\b.*?\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise NoiseError(f"{Path(deck).name}: expected one .param {name}")
    text = re.sub(r"(?m)^\.include (\w[\w.]*)$", lambda match: f'.include "{Path(deck).parent / match[1]}"', text)
    return f'{title}\n{header}\n.include "{netlist}"\n{text.replace("$ROOT", str(ROOT))}'


def run(folder, text):
    """Run ngspice on text in folder through the project's runner and return its log. Any error fails."""
    print(f"noise_terms: running {folder.name}", file=sys.stderr)
    try:
        log = deck_run.run_ngspice(folder, text)
    except deck_run.RunError as error:
        raise NoiseError(str(error)) from None
    if re.search(r"(?mi)no such vector", log):
        raise NoiseError(f"ngspice failed in {folder}: a vector that the deck uses is missing; see run.log there")
    return log


def clamped_noise(log):
    """The CSA's wideband noise with Ccds clamped, which the deck takes at two pivot thresholds of the
    sparse solver. A figure that moves with the threshold is the solver's error, not the circuit's noise."""
    first, second = stated(log, "clamped_rms"), stated(log, "clamped_rms_pivot")
    if abs(first - second) > PIVOT_TOLERANCE * max(abs(first), abs(second)):
        raise NoiseError(f"the clamped CSA noise is {first:.5g} V at one pivot threshold and {second:.5g} V "
                         "at the other: the solver, not the circuit, sets it")
    return first


def terms(main_log, spectrum, int_amp, notch_storage, notch_transfer, range75):
    """Every term in deg/s/rtHz, with the figures behind them, from the three runs' outputs."""
    temperature = stated(main_log, "temperature_c")
    csa_per_dps = stated(main_log, "csa_v_per_dps")
    int_per_dps = stated(main_log, "int_v_per_dps")
    ccds = stated(main_log, "ccds_f")
    cint = CINT_UNITS[range75] * stated(main_log, "cint_unit_f")
    sample = stated(main_log, "sample_unit_f")
    feedback = stated(main_log, "feedback_f")
    densities = {DRIVE_HZ / 3: stated(main_log, "csa_noise_fd3"), DRIVE_HZ: stated(main_log, "csa_noise_fd")}
    energy = kt(temperature)

    int_amp_rms = math.sqrt(integrate(*int_amp, FROZEN_FROM_HZ))
    notch_amp_rms = math.sqrt(integrate(*notch_storage, FROZEN_FROM_HZ))
    transfer_rms = math.sqrt(integrate(*notch_transfer, FROZEN_FROM_HZ))

    found = {
        "csa_dps": csa_term(densities, csa_per_dps),
        "integrator_dps": resistor_term(stated(main_log, "r_noise_int"), int_per_dps),
        "int_amp_dps": sampled_term(int_amp_rms, int_per_dps),
        "notch_dps": sampled_term(math.sqrt(2 * energy * (2 * sample / feedback ** 2 + 1 / feedback)), int_per_dps),
        "notch_amp_dps": sampled_term(notch_amp_rms, int_per_dps),
        "notch_transfer_dps": sampled_term(2 * sample / feedback * transfer_rms, int_per_dps),
        "reset_dps": sampled_term(math.sqrt(2 * energy / cint), int_per_dps),
        "clamp_dps": clamp_stored_term(math.sqrt(energy / (ccds / 2)), csa_per_dps),
        "frozen_dps": clamp_stored_term(clamped_noise(main_log), csa_per_dps),
    }
    # Add the terms as uncorrelated estimates. That is exact for kT/C and for sampled wideband noise. The
    # CSA's window and clamp terms share its noise: the window sum keeps their correlation below 4/3 f_d and
    # the clamp term alone is taken above it. The amplifiers' noise inside the window is left out.
    found["dps"] = math.sqrt(sum(value ** 2 for value in found.values()))
    found.update({
        "csa_nv_fd3": 1e9 * densities[DRIVE_HZ / 3],
        "csa_nv_fd": 1e9 * densities[DRIVE_HZ],
        "csa_corner_hz": corner(*spectrum),
        "int_amp_uv": 1e6 * int_amp_rms,
        "notch_amp_uv": 1e6 * notch_amp_rms,
        "notch_transfer_uv": 1e6 * transfer_rms,
        "sample_mv_dps": 1e3 * sample_per_dps(int_per_dps),
        "cint_pf": 1e12 * cint,
        "ccds_pf": 1e12 * ccds,
        "notch_sample_pf": 1e12 * sample,
        "notch_feedback_pf": 1e12 * feedback,
    })
    return found


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        range75 = int(os.environ["SIGNOFF_RANGE75"])
    except KeyError as missing:
        raise NoiseError(f"{missing.args[0]} is not set: run this through signoff with range75") from None
    except (OSError, ValueError) as error:
        raise NoiseError(f"unusable sign-off environment: {error}") from None
    if range75 not in CINT_UNITS:
        raise NoiseError(f"range75 = {range75} is neither 0 nor 1")
    return folder, header, netlist, range75


def main():
    try:
        folder, header, netlist, range75 = environment()
        shapes = geometry(Path(netlist).read_text())
        benches = ROOT / "benches"

        # Choose the code from the rate gain at the trim point
        # The .ac gain reads about 5% above the channel's transient at tt, so the code comes out two or three
        # steps above the trim run's. That raises R, and with it every term after R, so the estimate errs high.
        trim_log = run(folder / "trim_point", prepare(
            benches / "noise.sp", header_at(header, TRIM_TEMPERATURE, TRIM_SUPPLY), netlist,
            {"range75": 0, "trim_code": DEFAULT_CODE, "gain_only": 1, **shapes}))
        code, wanted = code_for_gain(sample_per_dps(stated(trim_log, "int_v_per_dps")))
        print(f"noise_terms: code {code} (law asks {wanted:.3g})", file=sys.stderr)

        # Run the CSA and integrator, the integrator amplifier and the notch amplifier
        at_corner = {"range75": range75, "trim_code": code}
        main_log = run(folder / "csa", prepare(benches / "noise.sp", header, netlist, {**at_corner, **shapes}))
        run(folder / "int_amp", prepare(benches / "noise_int_amp.sp", header, netlist,
                                        {**at_corner, **{key: shapes[key] for key in ("sample_w", "sample_l", "sample_m")}}))
        run(folder / "notch_amp", prepare(benches / "noise_notch_amp.sp", header, netlist, {}))

        # Add the terms
        found = terms(main_log, read_spectrum(folder / "csa" / "csa_spectrum.dat"),
                      device_power(folder / "int_amp" / "int_amp_spectra.raw", "xamp"),
                      device_power(folder / "notch_amp" / "notch_amp_spectra.raw", "xamp"),
                      device_power(folder / "notch_amp" / "notch_transfer_spectra.raw", "xamp"), range75)
    except (NoiseError, OSError) as error:
        print(f"noise_terms: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
