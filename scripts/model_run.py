#!/usr/bin/env python3
"""Rate gain of the channel model against the whole channel on transistors, at the corner and the typical code"""

import concurrent.futures
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_measure  # noqa: E402
import deck_run  # noqa: E402
import model_blocks  # noqa: E402


def model_gain(rows):
    """Gain in V per deg/s from the model's outputs at +FS and -FS."""
    outputs = {rate: rate_v for rate, _, rate_v, _ in rows}
    if set(outputs) != {model_blocks.FULL_SCALE_DPS, -model_blocks.FULL_SCALE_DPS}:
        raise model_blocks.ModelError(f"the model ran at {sorted(outputs)} deg/s, not at +-FS")
    plus, minus = outputs[model_blocks.FULL_SCALE_DPS], outputs[-model_blocks.FULL_SCALE_DPS]
    return (plus - minus) / (2 * model_blocks.FULL_SCALE_DPS)


def gain_error_pct(model, transistors):
    """Model gain against the transistors' gain, in percent."""
    if transistors == 0:
        raise model_blocks.ModelError("the transistors show no gain")
    return 100 * (model / transistors - 1)


def channel_gain(header, netlist, folder, code):
    """Offset-free gain of the whole channel and the CPU seconds of its run."""
    run_folder, log = deck_run.run_deck(deck_run.ROOT / "benches" / "gain_point.sp", "gain_point", header, netlist,
                                        folder, code)
    record = channel_measure.read_record(run_folder / "channel.dat")
    gain = channel_measure.gain_figures(channel_measure.updates(record), model_blocks.FULL_SCALE_DPS)["gain_mv_per_dps"]
    return gain * 1e-3, deck_run.cpu_seconds(log)


def write_record(path, params, model, transistors, error):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["quantity", "value"])
        for name, value in params.items():
            writer.writerow([name, f"{value:.6g}"])
        writer.writerow(["model_gain_mv_per_dps", f"{model * 1e3:.6g}"])
        writer.writerow(["transistor_gain_mv_per_dps", f"{transistors * 1e3:.6g}"])
        writer.writerow(["gain_error_pct", f"{error:.4g}"])


def main():
    code = deck_run.DEFAULT_CODE
    try:
        folder, header, netlist = deck_run.environment()

        # Whole channel beside the block runs, two ngspice at a time
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            channel = pool.submit(channel_gain, header, netlist, folder, code)
            params, block_seconds = model_blocks.run_blocks(folder, header, netlist, code)
            transistors, channel_seconds = channel.result()

        # Model at +FS and -FS
        rows = model_blocks.simulate_model(folder / "model", params, [(300.0, 0.0), (-300.0, 0.0)], code)
        model = model_gain(rows)
        error = gain_error_pct(model, transistors)
        write_record(folder / "model_gain.csv", params, model, transistors, error)
    except (OSError, deck_run.RunError, channel_measure.RecordError, model_blocks.ModelError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    print(f"model_run: block runs {block_seconds:.1f} CPU s, whole channel {channel_seconds:.1f} CPU s",
          file=sys.stderr)
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"model_gain_mv_per_dps = {model * 1e3:.6g}")
    print(f"transistor_gain_mv_per_dps = {transistors * 1e3:.6g}")
    print(f"block_cpu_s = {block_seconds:.4g}")
    print(f"channel_cpu_s = {channel_seconds:.4g}")
    print(f"gain_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
