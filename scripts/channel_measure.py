#!/usr/bin/env python3
"""Rate gain, crosstalk and zero-rate output from a whole-channel record"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import RecordError, read_columns  # noqa: E402

FULL_SCALE_DPS = 300.0
FULL_SCALE_V = 0.4
COLUMNS = ("time", "rst_n", "clk", "drdy", "rate", "quad")
# Rising clock edges that the rst_n synchronizer takes; the next one is frame clock 0
SYNCHRONIZER_EDGES = 2
# Frame clock, after the last release, at which the channel deck reverses the rate
REVERSE_CLOCK = 122


def read_record(path):
    return read_columns(path, COLUMNS)


def rising_edges(time, values, threshold):
    """Interpolated times at which values cross the threshold upwards."""
    edges = []
    for index in range(1, len(values)):
        low, high = values[index - 1], values[index]
        if low < threshold <= high:
            share = (threshold - low) / (high - low)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise RecordError(f"no record at {when * 1e6:.2f} us")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def flags(columns):
    """Each drdy flag as (kind, frame clock, time of the flag, clock period)."""
    time = columns["time"]
    threshold = 0.5 * max(columns["clk"])
    if threshold <= 0:
        raise RecordError("the clock never rises")
    clocks = rising_edges(time, columns["clk"], threshold)
    if len(clocks) < 3:
        raise RecordError("fewer than three clock edges")
    intervals = sorted(b - a for a, b in zip(clocks, clocks[1:]))
    period = intervals[len(intervals) // 2]
    releases = rising_edges(time, columns["rst_n"], threshold)
    if not releases:
        raise RecordError("rst_n is never released")

    found = []
    for flag in rising_edges(time, columns["drdy"], threshold):
        earlier = [release for release in releases if release < flag]
        if not earlier:
            raise RecordError(f"drdy at {flag * 1e6:.2f} us before any release")
        later = [edge for edge in clocks if edge > earlier[-1]]
        if len(later) <= SYNCHRONIZER_EDGES:
            raise RecordError(f"drdy at {flag * 1e6:.2f} us before the frame starts")
        frame_start = later[SYNCHRONIZER_EDGES]
        clock = round((flag - frame_start) / period)
        if clock % 48 == 28:
            kind = "rate"
        elif clock % 48 == 4:
            kind = "quad"
        else:
            raise RecordError(f"drdy at frame clock {clock}, which ends no update")
        found.append((kind, clock, flag, period))
    return found


def updates(columns):
    """Each flagged output as (kind, frame clock of drdy, value), taken half a clock into drdy."""
    return [(kind, clock, value_at(columns["time"], columns[kind], flag + period / 2))
            for kind, clock, flag, period in flags(columns)]


def hold_changes(columns):
    """Change of each held output from half a clock into its drdy to 2.5 clocks before the next drdy of
    its kind, which is before the notch swaps its feedback capacitors. Holds broken by a reset are left out."""
    threshold = 0.5 * max(columns["clk"])
    time = columns["time"]
    resets = [time[index] for index in range(1, len(time))
              if columns["rst_n"][index - 1] >= threshold > columns["rst_n"][index]]
    changes = []
    found = flags(columns)
    for kind in ("rate", "quad"):
        mine = [(clock, flag, period) for name, clock, flag, period in found if name == kind]
        for (clock, flag, period), (_, following, _) in zip(mine, mine[1:]):
            if any(flag < reset < following for reset in resets):
                continue
            start = value_at(time, columns[kind], flag + period / 2)
            end = value_at(time, columns[kind], following - 2.5 * period)
            changes.append((kind, clock, end - start))
    if not changes:
        raise RecordError("no output is held from one update to the next of its kind")
    return changes


def window_weight(clock, changes):
    """Signal weight of the two windows behind an update flagged at this frame clock.

    changes holds the frame clocks at which the input reverses, or is one such clock. Each window is +1
    before the first reversal and changes sign at each one; the output carries their mean.
    """
    changes = [changes] if isinstance(changes, (int, float)) else list(changes)
    weights = []
    for start in (clock - 20, clock - 68):
        if any(start < change < start + 16 for change in changes):
            raise RecordError(f"the window from frame clock {start} holds a reversal")
        weights.append((-1.0) ** sum(1 for change in changes if change <= start))
    return sum(weights) / 2


def fit_line(weights, values):
    """Least-squares slope and intercept of values against weights."""
    count = len(weights)
    mean_weight, mean_value = sum(weights) / count, sum(values) / count
    spread = sum((weight - mean_weight) ** 2 for weight in weights)
    if spread == 0:
        raise RecordError("every flagged output has the same signal weight, so gain and offset cannot be separated")
    slope = sum((weight - mean_weight) * (value - mean_value) for weight, value in zip(weights, values)) / spread
    return slope, mean_value - slope * mean_weight


def weighted_outputs(found, reverse_clock):
    """Flagged outputs of each kind as (signal weight, value), with their line fit (slope, intercept)."""
    points, fits = {}, {}
    for kind in ("rate", "quad"):
        points[kind] = [(window_weight(clock, reverse_clock), value) for name, clock, value in found if name == kind]
        if len(points[kind]) < 2:
            raise RecordError(f"{kind}: {len(points[kind])} flagged outputs, need two")
        fits[kind] = fit_line([weight for weight, _ in points[kind]], [value for _, value in points[kind]])
    return points, fits


def channel_figures(found, reverse_clock):
    """Gain, rate-to-quadrature crosstalk and agreement of consecutive outputs, free of offset."""
    figures = {}
    points, fits = weighted_outputs(found, reverse_clock)
    rate_points = points["rate"]

    swing = fits["rate"][0]
    figures["rate_fs_v"] = swing
    figures["rate_gain_error_pct"] = 100 * (swing / FULL_SCALE_V - 1)
    figures["crosstalk_pct"] = 100 * abs(fits["quad"][0]) / FULL_SCALE_V
    figures["quad_left_pct"] = 100 * fits["quad"][1] / FULL_SCALE_V
    steps = [abs(b[1] - a[1]) for a, b in zip(rate_points, rate_points[1:]) if a[0] == b[0]]
    if not steps:
        raise RecordError("no two consecutive rate outputs share a signal weight")
    figures["rate_step_pct"] = 100 * max(steps) / abs(swing) if swing else math.inf
    figures["rate_updates"] = len(rate_points)
    return figures


def solve(matrix, vector):
    """Solution of a small linear system by Gaussian elimination with partial pivoting; None if singular."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-9:
            return None
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][column] * solution[column] for column in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def fit_two_inputs(points):
    """Least-squares (rate coefficient, quadrature coefficient, offset) of values against both input weights.

    points holds (rate weight, quadrature weight, value) for each flagged output of one kind.
    """
    if len(points) < 3:
        raise RecordError(f"{len(points)} flagged outputs, need three to separate both inputs and the offset")
    basis = [(rate, quad, 1.0) for rate, quad, _ in points]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * value for row, (_, _, value) in zip(basis, points)) for i in range(3)]
    solution = solve(normal, right)
    if solution is None:
        raise RecordError("the input weights of the flagged outputs cannot separate both inputs and the offset")
    return solution


def folded_crosstalk_figures(found, rate_changes, quad_changes):
    """Both inputs at full scale, each reversed at its own frame clocks: the swing of each output and the
    leak of the other input into it, free of offset."""
    fits = {}
    for kind in ("rate", "quad"):
        points = [(window_weight(clock, rate_changes), window_weight(clock, quad_changes), value)
                  for name, clock, value in found if name == kind]
        fits[kind] = fit_two_inputs(points)
    rate_into_quad, quad_into_rate = fits["quad"][0], fits["rate"][1]
    return {"rate_swing_v": fits["rate"][0], "quad_swing_v": fits["quad"][1],
            "rate_into_quad_pct": 100 * abs(rate_into_quad) / FULL_SCALE_V,
            "quad_into_rate_pct": 100 * abs(quad_into_rate) / FULL_SCALE_V}


def worst(cases):
    """Name of the case of largest magnitude among cases, a mapping of names to values."""
    if not cases:
        raise RecordError("no case to choose the worst from")
    return max(cases, key=lambda name: abs(cases[name]))


def zro_figures(found, rate_dps):
    """Zero-rate output from the first two rate outputs after a release.

    The rate input is on for both windows behind the first output and off for the newer window behind
    the second, so the first reads S*rate + Z and the second S*rate/2 + Z.
    """
    rate = [value for kind, clock, value in found if kind == "rate"]
    if len(rate) < 2:
        raise RecordError(f"{len(rate)} flagged rate outputs, need two")
    first, second = rate[0], rate[1]
    sensitivity = 2 * (first - second) / rate_dps
    if sensitivity == 0:
        raise RecordError("no sensitivity: the two rate outputs are equal")
    offset = 2 * second - first
    return {"zro_mv": 1e3 * offset, "sensitivity_mv_per_dps": 1e3 * sensitivity, "dps": offset / sensitivity}


def gain_figures(found, rate_dps):
    """Offset-free gain from the first two rate outputs after a release.

    The rate input is on for both windows behind the first output and reversed for the newer window behind
    the second, so the first reads S*rate + Z and the second Z.
    """
    rate = [value for kind, clock, value in found if kind == "rate"]
    if len(rate) < 2:
        raise RecordError(f"{len(rate)} flagged rate outputs, need two")
    gain = (rate[0] - rate[1]) / rate_dps
    return {"gain_mv_per_dps": 1e3 * gain, "gain_error_pct": 100 * (gain / (FULL_SCALE_V / FULL_SCALE_DPS) - 1)}


def first_output_gain(found, rate_dps):
    """Gain, offset included, from the first rate output after a release, with the rate input on for both
    windows behind it.

    The second output of a two-output run (Z in gain_figures) read 1.08, 0.72 and 1.26 mV at 27 C and 1.2 V
    at tt, ss_1p08V_m10C and ff_1p32V_90C, so this reading lies 0.27, 0.18 and 0.31% of full scale above
    the two-output gain. That would move the gain row's figure, so this reading only chooses the trim code,
    and the trim law's exponents were fitted against it. Its spread over the corners, 0.13% of full scale,
    is under a tenth of a code.
    """
    rate = [value for kind, clock, value in found if kind == "rate"]
    if not rate:
        raise RecordError("no flagged rate output")
    gain = rate[0] / rate_dps
    return {"gain_mv_per_dps": 1e3 * gain, "gain_error_pct": 100 * (gain / (FULL_SCALE_V / FULL_SCALE_DPS) - 1)}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("channel", "zro", "gain", "folded"))
    parser.add_argument("record", nargs="?", help="wrdata file (default: channel.dat in SIGNOFF_DIR)")
    parser.add_argument("--reverse-clock", type=float, nargs="+", default=[REVERSE_CLOCK], help="frame clocks, after the last release, at which the rate input reverses")
    parser.add_argument("--rate-dps", type=float, default=FULL_SCALE_DPS, help="rate input of the zero-rate or gain run")
    parser.add_argument("--quad-reverse-clock", type=float, nargs="+", default=[REVERSE_CLOCK], help="frame clocks at which the quadrature input reverses in a folded crosstalk run")
    options = parser.parse_args(argv[1:])
    record = options.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "channel.dat")
    try:
        print(f"channel_measure: reading {record}", file=sys.stderr)
        found = updates(read_record(record))
        for kind, clock, value in found:
            print(f"  {kind} output flagged at frame clock {clock}: {value * 1e3:.2f} mV", file=sys.stderr)
        if options.mode == "channel":
            figures = channel_figures(found, options.reverse_clock)
        elif options.mode == "folded":
            figures = folded_crosstalk_figures(found, options.reverse_clock, options.quad_reverse_clock)
        elif options.mode == "zro":
            figures = zro_figures(found, options.rate_dps)
        else:
            figures = gain_figures(found, options.rate_dps)
    except (RecordError, OSError) as error:
        print(f"channel_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
