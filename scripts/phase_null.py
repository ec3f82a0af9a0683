#!/usr/bin/env python3
"""Clock phase of the quadrature null from the drive-phase sweep"""

import argparse
import csv
import re
import sys

class SweepError(Exception):
    pass


def leak_by_phase(path, row="drive_phase_leak"):
    """Leakage of full-scale rate into the quadrature output, by the rate angle after a rising clk edge in degrees."""
    points = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SweepError(f"{path}: not a sign-off values table")
        for line in reader:
            if line["row"] != row:
                continue
            found = re.search(r"\brate_angle=(\S+)", line["where"])
            if not found:
                raise SweepError(f"{path}: no phase in '{line['where']}'")
            try:
                points[float(found[1])] = float(line["value"])
            except ValueError:
                raise SweepError(f"{path}: '{line['value']}' is not a number") from None
    if len(points) < 2:
        raise SweepError(f"{path}: {len(points)} points of {row}, need two")
    return dict(sorted(points.items()))


def null_phase(points):
    """Angle at which the leakage changes sign, by linear interpolation; exactly one crossing."""
    phases = list(points)
    crossings = []
    for low, high in zip(phases, phases[1:]):
        first, second = points[low], points[high]
        if first == 0:
            crossings.append(low)
        elif first * second < 0:
            crossings.append(low + (high - low) * first / (first - second))
    if phases and points[phases[-1]] == 0:
        crossings.append(phases[-1])
    if len(crossings) != 1:
        raise SweepError(f"the leakage changes sign {len(crossings)} times over the sweep, expected once")
    return crossings[0]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the sweep")
    options = parser.parse_args(argv[1:])
    try:
        points = leak_by_phase(options.values)
        null = null_phase(points)
    except (OSError, SweepError) as error:
        print(f"phase_null: {error}", file=sys.stderr)
        return 1
    print("| Rate charge peak after clk (deg) | Rate in quadrature (mV) | (%FS) |")
    print("|---|---|---|")
    for angle, leak in points.items():
        print(f"| {angle:.1f} | {1e3 * leak:.2f} | {100 * leak / 0.4:.2f} |")
    print()
    print(f"null_angle_deg = {null:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
