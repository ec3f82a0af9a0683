#!/usr/bin/env python3
"""DC linearity of the channel model over +-300 deg/s, with its parameters from block runs at the corner"""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck_run  # noqa: E402
import model_blocks  # noqa: E402

POINTS = 25
SPAN_DPS = 300.0


def sweep(count=POINTS, span=SPAN_DPS):
    """Rates from -span to +span in count evenly spaced points."""
    if count < 2:
        raise model_blocks.ModelError("a sweep needs two points")
    return [-span + 2 * span * index / (count - 1) for index in range(count)]


def linearity(rates, outputs, span=SPAN_DPS):
    """Best straight line through the outputs, and each deviation from it in % of the line's full scale."""
    if len(set(rates)) < 3:
        raise model_blocks.ModelError(f"{len(set(rates))} distinct rates cannot show linearity")
    intercept, slope = model_blocks.polynomial_fit(rates, outputs, 1)
    full_scale = abs(slope) * span
    if full_scale == 0:
        raise model_blocks.ModelError("the outputs do not change with rate")
    deviations = [100 * (output - (intercept + slope * rate)) / full_scale for rate, output in zip(rates, outputs)]
    worst = max(range(len(deviations)), key=lambda index: abs(deviations[index]))
    return {"slope": slope, "intercept": intercept, "full_scale_v": full_scale, "deviations": deviations,
            "worst_rate": rates[worst], "error_pct_fs": abs(deviations[worst])}


def write_curve(path, rates, outputs, figures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["rate_dps", "rate_v", "line_v", "deviation_pct_fs"])
        for rate, output, deviation in zip(rates, outputs, figures["deviations"]):
            line = figures["intercept"] + figures["slope"] * rate
            writer.writerow([f"{rate:.6g}", f"{output:.9g}", f"{line:.9g}", f"{deviation:.6g}"])


def main():
    code = deck_run.DEFAULT_CODE
    try:
        folder, header, netlist = deck_run.environment()
        params, block_seconds = model_blocks.run_blocks(folder, header, netlist, code)
        rates = sweep()
        rows = model_blocks.simulate_model(folder / "model", params, [(rate, 0.0) for rate in rates], code)
        outputs = [rate_v for _, _, rate_v, _ in rows]
        if [rate for rate, _, _, _ in rows] != [float(f"{rate:.6g}") for rate in rates]:
            raise model_blocks.ModelError("the model's points are not the rates asked for")
        figures = linearity(rates, outputs)
        write_curve(folder / "linearity.csv", rates, outputs, figures)
    except (OSError, deck_run.RunError, model_blocks.ModelError) as error:
        print(f"linearity_run: {error}", file=sys.stderr)
        return 1
    print(f"linearity_run: block runs {block_seconds:.1f} CPU s, {len(rates)} model points", file=sys.stderr)
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"full_scale_v = {figures['full_scale_v']:.6g}")
    print(f"worst_rate_dps = {figures['worst_rate']:.6g}")
    print(f"block_cpu_s = {block_seconds:.4g}")
    print(f"error_pct_fs = {figures['error_pct_fs']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
