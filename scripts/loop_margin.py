#!/usr/bin/env python3
"""Phase margin of loop-gain records"""

import cmath
import math
import os
import re
import sys
from pathlib import Path

NAME = re.compile(r"loop_(diff|cm)_([a-z0-9_]+)\.dat$")


class RecordError(Exception):
    pass


def read_record(path):
    """Frequency and complex loop gain from an ngspice wrdata file (frequency, real, imaginary)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3:
            raise RecordError(f"{path}:{number}: expected frequency, real and imaginary part, got {line!r}")
        try:
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append((frequency, complex(real, imaginary)))
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two points")
    frequencies = [row[0] for row in rows]
    if frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise RecordError(f"{path}: frequencies must be positive and rising")
    return frequencies, [row[1] for row in rows]


def unwrapped_phase(gains):
    """Phase in degrees, continuous from the first point."""
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + (step + 180.0) % 360.0 - 180.0)
    return phases


def phase_margin(frequencies, gains):
    """Worst phase margin over every downward unity crossing, and the frequency of that crossing.

    The loop gain must be positive at the lowest frequency (phase within 90 degrees of zero),
    above unity there and below unity at the highest frequency; otherwise no margin is decided.
    """
    magnitudes = [abs(gain) for gain in gains]
    phases = unwrapped_phase(gains)
    if magnitudes[0] <= 1.0:
        raise RecordError(f"loop gain is {magnitudes[0]:.3g} at {frequencies[0]:g} Hz: start the sweep below unity-gain frequency")
    if abs(phases[0]) > 90.0:
        raise RecordError(f"loop gain is not positive at {frequencies[0]:g} Hz (phase {phases[0]:.1f} deg): check its sign")
    if magnitudes[-1] >= 1.0:
        raise RecordError(f"loop gain is still {magnitudes[-1]:.3g} at {frequencies[-1]:g} Hz: extend the sweep")

    crossings = []
    for index in range(len(gains) - 1):
        above, below = magnitudes[index], magnitudes[index + 1]
        if above >= 1.0 > below:
            share = math.log(above) / (math.log(above) - math.log(below)) if above > 0 and below > 0 else 0.0
            low, high = math.log(frequencies[index]), math.log(frequencies[index + 1])
            frequency = math.exp(low + share * (high - low))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            crossings.append((180.0 + phase, frequency))
    return min(crossings)


def records(folder):
    found = {}
    for path in sorted(Path(folder).glob("loop_*.dat")):
        match = NAME.match(path.name)
        if not match:
            raise RecordError(f"{path.name}: name must be loop_diff_CONF.dat or loop_cm_CONF.dat")
        found.setdefault(match[1], []).append((match[2], path))
    return found


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = records(folder)
        missing = [kind for kind in ("diff", "cm") if kind not in found]
        if missing:
            raise RecordError(f"no loop_{missing[0]}_*.dat record in {folder}")
        for kind in ("diff", "cm"):
            for configuration, path in found[kind]:
                print(f"loop {kind} {configuration}: {path.name}", file=sys.stderr)
                margin, frequency = phase_margin(*read_record(path))
                print(f"pm_{kind}_deg = {margin:.2f}")
                print(f"pm_{kind}_{configuration}_deg = {margin:.2f}")
                print(f"fu_{kind}_{configuration}_khz = {frequency / 1e3:.4g}")
    except (RecordError, OSError) as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
