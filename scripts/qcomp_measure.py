#!/usr/bin/env python3
"""Charge left at the CSA input by the quadrature compensation matrix"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import RecordError, read_columns  # noqa: E402

COLUMNS = ("time", "outp", "outn", "vcm")

CLOCK = 1 / 182.4e3
DRIVE = 5.7e3
RATE_ANGLE = 57.5
# Clocks of CSA reset before frame clock 0, and the slots fitted after it
START_CLOCKS = 16
SLOTS = 2
# Fit over the integration window, from half a clock after phir2 falls to half a clock before phir1
# rises. Before clock 8 the CSA output still settles from the clamp's release, which moved the
# fitted quadrature charge by 0.9 fC at tt.
WINDOW = (8.5, 24.0)
FEEDBACK = 1e-12
# One unit: 15.625 fF on each side, driven by 0.2 V peak of primary signal on each line
UNIT_FC = 2 * 15.625 * 0.2
UNITS = 32
LAST_CODE = 31
BITS = 5
# Full-scale quadrature: 9 fF on each electrode against the proof mass at 8.75 V
SWING_FF = 18.0
PROOF_MASS = 8.75
# The two fitted slots of one case must agree within a tenth of a unit, or the CSA has not settled
SLOT_AGREEMENT_FC = 0.1 * UNIT_FC

SIGNS = {"low": -1, "high": 1}
OFF_CASE = {"low": "off_neg", "high": "off_pos"}
FIRST_CASES = (["off_pos", "off_neg", "unit_low", "unit_high"]
               + [f"bit{bit}_{sign}" for bit in range(BITS) for sign in SIGNS])
BEST_CASES = ["best_pos", "best_neg"]


class MeasureError(Exception):
    pass


def solve(matrix, vector):
    """Solution of a 3 by 3 system by Cramer's rule."""
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = determinant(matrix)
    if abs(whole) < 1e-12 * max(abs(value) for row in matrix for value in row) ** 3:
        raise MeasureError("the fit is singular: the window holds too few points")
    answer = []
    for column in range(3):
        replaced = [[vector[row] if index == column else matrix[row][index] for index in range(3)] for row in range(3)]
        answer.append(determinant(replaced) / whole)
    return answer


def fit(time, values, begin, end, origin):
    """Offset, quadrature-phase and rate-phase amplitudes of values between begin and end.
    The quadrature charge peaks 90 degrees of drive before the rate charge, which peaks RATE_ANGLE after origin."""
    sums = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    count = 0
    for moment, value in zip(time, values):
        if begin <= moment <= end:
            angle = 2 * math.pi * DRIVE * (moment - origin) - math.radians(RATE_ANGLE - 90)
            basis = (1.0, math.cos(angle), math.sin(angle))
            for row in range(3):
                right[row] += basis[row] * value
                for column in range(3):
                    sums[row][column] += basis[row] * basis[column]
            count += 1
    if count < 20:
        raise MeasureError(f"only {count} points between {begin * 1e6:.4g} and {end * 1e6:.4g} us")
    return solve(sums, right)


def case_charge(columns, name="record"):
    """Quadrature and rate charge in fC at the CSA input, the mean of the fitted slots, and the mean vcm."""
    time = columns["time"]
    origin = START_CLOCKS * CLOCK
    if time[0] > origin + WINDOW[0] * CLOCK or time[-1] < origin + ((SLOTS - 1) * 24 + WINDOW[1]) * CLOCK:
        raise MeasureError(f"{name}: the record from {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us "
                           f"does not cover {SLOTS} slots after frame clock 0")
    difference = [p - n for p, n in zip(columns["outp"], columns["outn"])]
    slots = []
    for slot in range(SLOTS):
        begin = origin + (24 * slot + WINDOW[0]) * CLOCK
        end = origin + (24 * slot + WINDOW[1]) * CLOCK
        _, quad, rate = fit(time, difference, begin, end, origin)
        slots.append((quad * FEEDBACK * 1e15, rate * FEEDBACK * 1e15))
    spread = max(quad for quad, _ in slots) - min(quad for quad, _ in slots)
    if spread > SLOT_AGREEMENT_FC:
        raise MeasureError(f"{name}: the slots read {', '.join(f'{quad:.4g}' for quad, _ in slots)} fC, "
                           f"more than {SLOT_AGREEMENT_FC:.3g} fC apart")
    quad = sum(quad for quad, _ in slots) / SLOTS
    rate = sum(rate for _, rate in slots) / SLOTS
    return quad, rate, sum(columns["vcm"]) / len(columns["vcm"])


def read_cases(folder, names):
    """Charges of the named cases from their records qcomp_NAME.dat in folder."""
    found = {}
    for name in names:
        path = Path(folder) / f"qcomp_{name}.dat"
        found[name] = case_charge(read_columns(path, COLUMNS), path.name)
        quad, rate, vcm = found[name]
        print(f"qcomp_measure: {name}: {quad:.4g} fC quadrature, {rate:.4g} fC rate, vcm {vcm:.4g} V", file=sys.stderr)
    return found


def code_for(charge_fc, unit_fc):
    """Code whose (code + 1) units come nearest to charge_fc, within 0 to 31."""
    if unit_fc <= 0:
        return 0
    return min(max(round(charge_fc / unit_fc) - 1, 0), LAST_CODE)


def matrix_figures(found):
    """Full scale, leak, bit errors, sign ratio and the best codes from the first cases."""
    missing = [name for name in FIRST_CASES if name not in found]
    if missing:
        raise MeasureError(f"no case {missing[0]}")
    quad = {name: values[0] for name, values in found.items()}
    full_scale = (quad["off_pos"] - quad["off_neg"]) / 2
    if full_scale <= 0:
        raise MeasureError(f"positive quadrature reads {full_scale:.4g} fC with the matrix off")
    vcm = sum(values[2] for values in found.values()) / len(found)
    figures = {
        "full_scale_fc": full_scale,
        "full_scale_nominal_fc": SWING_FF * (PROOF_MASS - vcm),
        "off_leak_lsb": (quad["off_pos"] + quad["off_neg"]) / 2 / UNIT_FC,
    }

    # Charge each setting takes from positive quadrature, against its nominal weight.
    # qc_sign low meets negative quadrature and high meets positive.
    totals = {}
    worst = 0.0
    for sign, polarity in SIGNS.items():
        taken = {"unit": quad[OFF_CASE[sign]] - quad[f"unit_{sign}"]}
        for bit in range(BITS):
            taken[f"bit{bit}"] = quad[f"unit_{sign}"] - quad[f"bit{bit}_{sign}"]
        for part, charge in taken.items():
            weight = 1 if part == "unit" else 2 ** int(part[3:])
            error = charge / UNIT_FC - polarity * weight
            figures[f"{part}_{sign}_fc"] = charge
            if abs(error) > abs(worst):
                worst = error
        totals[sign] = sum(taken.values())
    figures["bit_error_lsb"] = worst
    if totals["low"] == 0:
        raise MeasureError("the matrix takes no charge with qc_sign low")
    figures["sign_ratio"] = totals["high"] / totals["low"]

    # Codes from the unit that each sign measured
    figures["code_pos"] = code_for(full_scale, totals["high"] / UNITS)
    figures["code_neg"] = code_for(full_scale, -totals["low"] / UNITS)
    return figures


def best_figures(found, full_scale):
    """Quadrature and rate charge left at the best codes, in % of the full-scale charge."""
    missing = [name for name in BEST_CASES if name not in found]
    if missing:
        raise MeasureError(f"no case {missing[0]}")
    return {
        "left_pos_pct": 100 * found["best_pos"][0] / full_scale,
        "left_neg_pct": 100 * found["best_neg"][0] / full_scale,
        "rate_left_pos_pct": 100 * found["best_pos"][1] / full_scale,
        "rate_left_neg_pct": 100 * found["best_neg"][1] / full_scale,
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="folder of the qcomp_NAME.dat records")
    options = parser.parse_args(argv[1:])
    folder = options.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        print(f"qcomp_measure: reading the records in {folder}", file=sys.stderr)
        found = read_cases(folder, FIRST_CASES + BEST_CASES)
        figures = matrix_figures(found)
        figures.update(best_figures(found, figures["full_scale_fc"]))
    except (RecordError, MeasureError, OSError) as error:
        print(f"qcomp_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
