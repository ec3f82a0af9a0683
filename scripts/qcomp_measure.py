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
SLOT_CLOCKS = 24
# Clocks of CSA reset before frame clock 0
START_CLOCKS = 16
# Fit over the integration window, from half a clock after phir2 falls to half a clock before phir1
# rises. Before clock 8 the CSA output still settles from the clamp's release, which moved the
# fitted quadrature charge by 0.9 fC at tt.
WINDOW = (8.5, 24.0)
# Charge read through the nominal Cf before calibration
FEEDBACK = 1e-12
# One unit: 15.625 fF on each side, driven by 0.2 V peak of primary signal on each line
UNIT_FC = 2 * 15.625 * 0.2
UNITS = 32
LAST_CODE = 31
BITS = 5
# Full-scale quadrature: 9 fF on each electrode against the proof mass at 8.75 V
SWING_FF = 18.0
PROOF_MASS = 8.75
# Slots of one case must agree within a tenth of a unit, or the CSA has not settled
SLOT_AGREEMENT_FC = 0.1 * UNIT_FC
# The calibration charge is 16 units of the kit's MIM capacitor model, with no switch or wiring.
# Both signs must give the same conversion within this share, or the stimulus is broken.
CALIBRATION_UNITS = 16
CALIBRATION_AGREEMENT = 0.005

SIGNS = {"low": -1, "high": 1}
OFF_CASE = {"low": "off_neg", "high": "off_pos"}
CALIBRATION_CASE = {"low": "cal_neg", "high": "cal_pos"}

# Slots of the matrix run: case, quadrature in dps, qc_en, qc_sign, code, calibration charge sign.
# Each qc_sign setting and calibration meets the quadrature that it cancels, so the CSA never swings
# past full scale, and the quadrature reverses once. The first case of each half repeats, to show that
# the CSA has settled, and the calibration comes last in each half: a unit read right after it was
# 1.2% low at tt. The sign ratio takes all 32 units at code 31 in one slot, because a sum of the
# parts gathers the small slot-to-slot error of each part (0.25% at ff_1p32V_90C).
MATRIX_SLOTS = (
    [("off_neg", -300, 0, 0, 0, 0), ("off_neg", -300, 0, 0, 0, 0), ("unit_low", -300, 1, 0, 0, 0)]
    + [(f"bit{bit}_low", -300, 1, 0, 2 ** bit, 0) for bit in range(BITS)]
    + [("all_low", -300, 1, 0, LAST_CODE, 0), ("cal_neg", -300, 0, 0, 0, -1)]
    + [("off_pos", 300, 0, 0, 0, 0), ("off_pos", 300, 0, 0, 0, 0), ("unit_high", 300, 1, 1, 0, 0)]
    + [(f"bit{bit}_high", 300, 1, 1, 2 ** bit, 0) for bit in range(BITS)]
    + [("all_high", 300, 1, 1, LAST_CODE, 0), ("cal_pos", 300, 0, 0, 0, 1)]
)
MATRIX_CASES = list(dict.fromkeys(slot[0] for slot in MATRIX_SLOTS))
BEST_CASES = ["best_neg", "best_pos"]


def best_slots(code_pos, code_neg):
    """Slots of the run at the best codes, qc_sign low against negative quadrature first.
    Each case takes two slots: with one, the two signs read 0.15% FS apart at ss_1p08V_m10C."""
    return [("best_neg", -300, 1, 0, code_neg, 0)] * 2 + [("best_pos", 300, 1, 1, code_pos, 0)] * 2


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


def slot_charges(columns, count, name="record"):
    """Quadrature and rate charge in fC through the nominal Cf, fitted in each of count slots."""
    time = columns["time"]
    origin = START_CLOCKS * CLOCK
    if time[0] > origin + WINDOW[0] * CLOCK or time[-1] < origin + ((count - 1) * SLOT_CLOCKS + WINDOW[1]) * CLOCK:
        raise MeasureError(f"{name}: the record from {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us "
                           f"does not cover {count} slots after frame clock 0")
    difference = [p - n for p, n in zip(columns["outp"], columns["outn"])]
    charges = []
    for slot in range(count):
        begin = origin + (SLOT_CLOCKS * slot + WINDOW[0]) * CLOCK
        end = origin + (SLOT_CLOCKS * slot + WINDOW[1]) * CLOCK
        _, quad, rate = fit(time, difference, begin, end, origin)
        charges.append((quad * FEEDBACK * 1e15, rate * FEEDBACK * 1e15))
    return charges


def case_charges(columns, names, name="record"):
    """Quadrature and rate charge of each case, the mean of its slots, and the mean vcm.
    names gives the case of each slot in order."""
    charges = slot_charges(columns, len(names), name)
    vcm = sum(columns["vcm"]) / len(columns["vcm"])
    found = {}
    for case in dict.fromkeys(names):
        slots = [charge for slot_name, charge in zip(names, charges) if slot_name == case]
        quads = [quad for quad, _ in slots]
        if max(quads) - min(quads) > SLOT_AGREEMENT_FC:
            raise MeasureError(f"{name}: the slots of {case} read {', '.join(f'{quad:.4g}' for quad in quads)} fC, "
                               f"more than {SLOT_AGREEMENT_FC:.3g} fC apart")
        found[case] = (sum(quads) / len(slots), sum(rate for _, rate in slots) / len(slots), vcm)
    return found


def read_record(path, names):
    """Charges of the cases of one run from its record."""
    found = case_charges(read_columns(path, COLUMNS), names, Path(path).name)
    for case, (quad, rate, vcm) in found.items():
        print(f"qcomp_measure: {case}: {quad:.4g} fC quadrature, {rate:.4g} fC rate, vcm {vcm:.4g} V", file=sys.stderr)
    return found


def calibration(found):
    """Scale from charge through the nominal Cf to charge in which a unit of the kit's MIM model
    reads UNIT_FC, from the calibration cases of both signs. It is also the effective Cf over 1 pF."""
    missing = [name for name in list(OFF_CASE.values()) + list(CALIBRATION_CASE.values()) if name not in found]
    if missing:
        raise MeasureError(f"no case {missing[0]}")
    units = {}
    for sign, polarity in SIGNS.items():
        taken = found[OFF_CASE[sign]][0] - found[CALIBRATION_CASE[sign]][0]
        units[sign] = polarity * taken / CALIBRATION_UNITS
        if not 0.5 * UNIT_FC < units[sign] < 2 * UNIT_FC:
            raise MeasureError(f"the calibration charge with qc_sign {sign} reads {taken:.4g} fC, "
                               f"against {polarity * CALIBRATION_UNITS} units of {UNIT_FC:g} fC")
    if abs(units["high"] - units["low"]) > CALIBRATION_AGREEMENT * (units["high"] + units["low"]) / 2:
        raise MeasureError(f"the calibration reads {units['low']:.4g} and {units['high']:.4g} fC a unit "
                           f"for the two signs, more than {100 * CALIBRATION_AGREEMENT:g}% apart")
    return UNIT_FC / ((units["high"] + units["low"]) / 2)


def scaled(found, scale):
    """Charges of found times scale."""
    return {name: (quad * scale, rate * scale, vcm) for name, (quad, rate, vcm) in found.items()}


def code_for(charge_fc, unit_fc):
    """Code whose (code + 1) units come nearest to charge_fc, within 0 to 31."""
    if unit_fc <= 0:
        return 0
    return min(max(round(charge_fc / unit_fc) - 1, 0), LAST_CODE)


def matrix_figures(found):
    """Full scale, leak, bit errors, sign ratio and the best codes from the calibrated matrix cases."""
    missing = [name for name in MATRIX_CASES if name not in found]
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

    # Charge each setting takes from positive quadrature, against its nominal weight, and that of
    # all 32 units at code 31. qc_sign low meets negative quadrature and high meets positive.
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
        totals[sign] = quad[OFF_CASE[sign]] - quad[f"all_{sign}"]
        figures[f"all_{sign}_fc"] = totals[sign]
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


def figures_from(matrix_record, best_record):
    """Every figure from the records of the matrix run and of the run at the best codes."""
    raw = read_record(matrix_record, [slot[0] for slot in MATRIX_SLOTS])
    scale = calibration(raw)
    figures = {"feedback_pf": FEEDBACK * 1e12 * scale}
    figures.update(matrix_figures(scaled(raw, scale)))
    names = [slot[0] for slot in best_slots(figures["code_pos"], figures["code_neg"])]
    figures.update(best_figures(scaled(read_record(best_record, names), scale), figures["full_scale_fc"]))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="folder of the runs matrix and best, each with its qcomp.dat")
    options = parser.parse_args(argv[1:])
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(f"qcomp_measure: reading the records in {folder}", file=sys.stderr)
        figures = figures_from(folder / "matrix" / "qcomp.dat", folder / "best" / "qcomp.dat")
    except (RecordError, MeasureError, OSError) as error:
        print(f"qcomp_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
