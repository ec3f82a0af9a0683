#!/usr/bin/env python3
"""Settling time of the CSA outputs after the proof-mass ramp"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import RecordError, read_columns  # noqa: E402

COLUMNS = ("time", "difference", "common")


def read_record(path):
    return read_columns(path, COLUMNS)


def settle_time(time, values, ramp_end, band, tail):
    """Time from the ramp's end until the values stay within band of their mean over the last tail seconds."""
    if time[-1] - tail <= ramp_end:
        raise RecordError("the record ends too soon after the ramp to judge the final value")
    final_points = [value for moment, value in zip(time, values) if moment >= time[-1] - tail]
    final = sum(final_points) / len(final_points)
    last_outside = ramp_end
    for moment, value in zip(time, values):
        if moment > ramp_end and abs(value - final) > band:
            last_outside = moment
    return last_outside - ramp_end


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?")
    parser.add_argument("--ramp-end", type=float, default=110e-6, help="end of the proof-mass ramp, s")
    parser.add_argument("--band-difference", type=float, default=2e-3, help="differential band, V")
    parser.add_argument("--band-common", type=float, default=5e-3, help="common-mode band, V")
    parser.add_argument("--tail", type=float, default=10e-6, help="span that defines the final value, s")
    options = parser.parse_args(argv[1:])
    record = options.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat")
    try:
        print(f"settle_measure: reading {record}", file=sys.stderr)
        columns = read_record(record)
        time = columns["time"]
        settle = max(
            settle_time(time, columns["difference"], options.ramp_end, options.band_difference, options.tail),
            settle_time(time, columns["common"], options.ramp_end, options.band_common, options.tail))
        during = [abs(value) for moment, value in zip(time, columns["difference"]) if moment <= options.ramp_end]
    except (RecordError, OSError) as error:
        print(f"settle_measure: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"ramp_peak_mv = {max(during) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
