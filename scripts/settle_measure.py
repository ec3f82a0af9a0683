#!/usr/bin/env python3
"""CSA settling after the proof-mass ramp"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import RecordError, read_columns  # noqa: E402

COLUMNS = ("time", "proof_mass", "reset_n", "supply", "vcm", "outp", "outn")

# Differential band: 1% of the 147 mV full-scale CSA swing. The CSA held 0.1 mV without mismatch
# and 1.1 mV in the worse of two mismatch samples at tt, so anything larger is a fault or a tail that
# the CDS would not remove.
BAND_DIFFERENCE = 1.5e-3

# Common-mode band against vcm: 20 mV keeps a full-scale swing (74 mV a side) more than 150 mV
# inside the 0.25 V output range. The CMFB restores the common mode in the half clock that a
# reference capacitor is connected and lets it droop in the other half, so the steady error is
# a clock-rate sawtooth that peaked at 2.9 mV (tt), 5.5 mV (ss_1p08V_m10C) and 11.8 mV
# (ff_1p32V_90C) over the last 50 us.
BAND_COMMON = 20e-3

# Output range per side around vcm
OUTPUT_RANGE = 0.25

# Start states of the deck, one record each
STATES = ("zero", "opposite", "opposite_back", "both_high", "cmfb_low", "cmfb_high")

# Span that the outputs must stay inside their bands at the end of the record
HOLD = 50e-6

# Settling time that the startup row allows after the ramp. A record must run this long plus HOLD past the
# ramp, so that a state still outside its bands at the end gives a least settling time above it.
LIMIT = 50e-6

# Ramp start and end as fractions of the proof-mass step. The supply step at power-up couples up
# to 0.16 V into the proof mass, so the start is the last rise through its threshold.
RAMP_START = 0.01
RAMP_END = 0.999


class NotSettled(Exception):
    pass


def crossing(time, values, level, begin=0):
    """First time at or after index begin where values reach level, interpolated from the point before."""
    for index in range(begin, len(values)):
        if values[index] >= level:
            if index == 0:
                return time[index]
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def ramp(time, proof_mass):
    """Start and end of the proof-mass ramp, from the record."""
    initial, final = min(proof_mass), proof_mass[-1]
    step = final - initial
    if step < 1.0:
        raise RecordError(f"the proof mass moves by {step:.3g} V, so the record holds no ramp")
    end = crossing(time, proof_mass, initial + RAMP_END * step)

    # Start from the last point below the start threshold, which skips any glitch at power-up
    low = max(index for index, moment in enumerate(time)
              if moment < end and proof_mass[index] < initial + RAMP_START * step)
    start = crossing(time, proof_mass, initial + RAMP_START * step, low + 1)
    return start, end


def release(time, reset_n, supply, start, end):
    """Time at which rst_n rises after the ramp; rst_n must be low from the ramp start to its end."""
    for moment, level, rail in zip(time, reset_n, supply):
        if start <= moment <= end and level > rail / 2:
            raise RecordError(f"rst_n is high at {moment * 1e6:.4g} us, before the ramp ends at {end * 1e6:.4g} us")
        if moment > end and level > rail / 2:
            return moment
    raise RecordError("rst_n is never released after the ramp")


def entry_time(time, errors, band, hold, name):
    """Time at which errors enter +-band for the last time and stay inside, at least hold long, to the
    end of the record; the start of the record if they never leave it."""
    if abs(errors[-1]) > band:
        raise NotSettled(f"the {name} is {errors[-1] * 1e3:.4g} mV at the end of the record, outside +-{band * 1e3:.3g} mV")
    last = None
    for index, error in enumerate(errors):
        if abs(error) > band:
            last = index
    if last is None:
        return time[0]
    outside, inside = abs(errors[last]), abs(errors[last + 1])
    share = (outside - band) / (outside - inside)
    entry = time[last] + share * (time[last + 1] - time[last])
    if time[-1] - entry < hold:
        raise NotSettled(f"the {name} enters +-{band * 1e3:.3g} mV at {entry * 1e6:.4g} us and stays inside "
                         f"only {(time[-1] - entry) * 1e6:.3g} us to the end of the record, less than {hold * 1e6:.3g} us")
    return entry


def figures(columns, band_difference, band_common, hold):
    """settle_us, the steady errors and the peak differential during the ramp, from one record.
    settle_us counts from the ramp end and is negative where the outputs settled before it."""
    time = columns["time"]
    start, end = ramp(time, columns["proof_mass"])
    released = release(time, columns["reset_n"], columns["supply"], start, end)
    print(f"settle_measure: ramp from {start * 1e6:.4g} us to {end * 1e6:.4g} us, "
          f"rst_n released at {released * 1e6:.4g} us", file=sys.stderr)
    if time[-1] - released < hold:
        raise RecordError(f"the record ends {(time[-1] - released) * 1e6:.3g} us after the release, "
                          f"less than the {hold * 1e6:.3g} us that the outputs must hold")
    if time[-1] - end < hold + LIMIT:
        raise RecordError(f"the record ends {(time[-1] - end) * 1e6:.3g} us after the ramp, too soon to show a "
                          f"settling time of more than {LIMIT * 1e6:.3g} us with {hold * 1e6:.3g} us held")

    # Errors against vcm and zero
    difference = [p - n for p, n in zip(columns["outp"], columns["outn"])]
    common = [(p + n) / 2 - v for p, n, v in zip(columns["outp"], columns["outn"], columns["vcm"])]

    steady = [index for index, moment in enumerate(time) if moment >= time[-1] - hold]
    try:
        # Check that vcm leaves room for the output range
        for index in steady:
            vcm, rail = columns["vcm"][index], columns["supply"][index]
            if not OUTPUT_RANGE <= vcm <= rail - OUTPUT_RANGE:
                raise NotSettled(f"vcm is {vcm:.4g} V at {time[index] * 1e6:.4g} us, which leaves no room for "
                                 f"+-{OUTPUT_RANGE:g} V of output inside a {rail:.3g} V supply")

        # Last entry into both bands, from the start of the record
        entry = max(entry_time(time, difference, band_difference, hold, "differential output"),
                    entry_time(time, common, band_common, hold, "output common mode"))
    except NotSettled as reason:
        # Give the least time it can take, so that the row fails with a figure rather than none
        entry = time[-1] - hold
        print(f"settle_measure: not settled: {reason}; settle_us is the least it can be, "
              f"{(entry - end) * 1e6:.4g} us", file=sys.stderr)
    during = [abs(difference[index]) for index, moment in enumerate(time) if start <= moment <= end]
    return {
        "settle_us": (entry - end) * 1e6,
        "powerup_us": entry * 1e6,
        "ramp_peak_mv": max(during) * 1e3,
        "common_error_mv": max(abs(common[index]) for index in steady) * 1e3,
        "difference_error_mv": max(abs(difference[index]) for index in steady) * 1e3,
    }


def state_name(path):
    """State of a record named startup_STATE.dat, or the file's stem."""
    stem = Path(path).stem
    return stem[len("startup_"):] if stem.startswith("startup_") else stem


def worst(results):
    """The latest settling and the largest errors over the records."""
    return {name: max(found[name] for found in results.values()) for name in next(iter(results.values()))}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="*", help="records of the deck; default: one for each start state")
    parser.add_argument("--band-difference", type=float, default=BAND_DIFFERENCE, help="differential band, V")
    parser.add_argument("--band-common", type=float, default=BAND_COMMON, help="common-mode band against vcm, V")
    parser.add_argument("--hold", type=float, default=HOLD, help="span the outputs must stay inside at the end, s")
    options = parser.parse_args(argv[1:])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    records = options.records or [os.path.join(folder, f"startup_{state}.dat") for state in STATES]
    results = {}
    for record in records:
        try:
            print(f"settle_measure: reading {record}", file=sys.stderr)
            results[state_name(record)] = figures(read_columns(record, COLUMNS), options.band_difference,
                                                  options.band_common, options.hold)
        except (RecordError, OSError) as error:
            print(f"settle_measure: {error}", file=sys.stderr)
            return 1
    for state, found in results.items():
        print(f"settle_us_{state} = {found['settle_us']:.6g}")
    for name, value in worst(results).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
