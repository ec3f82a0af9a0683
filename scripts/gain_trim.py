#!/usr/bin/env python3
"""Trim code at 27 C and 1.2 V, then the trimmed gain at the point's supply and temperature"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_measure  # noqa: E402
import deck_run  # noqa: E402

HALF_DRIVE_PERIOD = 1 / (2 * 5.7e3)


def main():
    try:
        folder, header, netlist = deck_run.environment()
        untrimmed, wanted, code = deck_run.trimmed_code(header, netlist, folder)

        _, log = deck_run.run_deck(deck_run.ROOT / "benches" / "trim_line.sp", "trim_line", header, netlist, folder, code)
        resistance, ccds = deck_run.stated(log, "line_r"), deck_run.stated(log, "ccds")

        record = deck_run.simulate(deck_run.ROOT / "benches" / "gain_point.sp", "gain_point", header, netlist, folder, code)
        point = channel_measure.gain_figures(channel_measure.updates(record), 300.0)
    except (OSError, deck_run.RunError, channel_measure.RecordError) as error:
        print(f"gain_trim: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_error_pct = {untrimmed:.4g}")
    print(f"code = {code}")
    print(f"code_wanted = {wanted:.2f}")
    print(f"code_margin_low = {wanted:.2f}")
    print(f"code_margin_high = {deck_run.LAST_CODE - wanted:.2f}")
    print(f"line_r_mohm = {resistance * 1e-6:.4g}")
    print(f"ccds_pf = {ccds * 1e12:.4g}")
    print(f"rc_half_periods = {resistance * ccds / HALF_DRIVE_PERIOD:.4g}")
    print(f"gain_mv_per_dps = {point['gain_mv_per_dps']:.5g}")
    print(f"error_pct = {point['gain_error_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
