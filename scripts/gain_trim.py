#!/usr/bin/env python3
"""Trim code at 27 C and 1.2 V, then the trimmed gain at the corner's supply and temperature"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_measure  # noqa: E402
import deck_run  # noqa: E402


def main():
    try:
        folder, header, netlist = deck_run.environment()
        untrimmed, wanted, code = deck_run.trimmed_code(header, netlist, folder)
        found = deck_run.simulate(deck_run.ROOT / "benches" / "gain_point.sp", "gain_point", header, netlist, folder, code)
        point = channel_measure.gain_figures(found, 300.0)
    except (OSError, deck_run.RunError, channel_measure.RecordError) as error:
        print(f"gain_trim: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_error_pct = {untrimmed:.4g}")
    print(f"code = {code}")
    print(f"code_wanted = {wanted:.3g}")
    print(f"code_margin = {min(wanted, deck_run.LAST_CODE - wanted):.3g}")
    print(f"error_pct = {point['gain_error_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
