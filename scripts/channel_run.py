#!/usr/bin/env python3
"""Whole channel at the trim code chosen for the corner: rate gain, crosstalk and outputs after a reset"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_measure  # noqa: E402
import deck_run  # noqa: E402

def main():
    try:
        folder, header, netlist = deck_run.environment()
        untrimmed, wanted, code = deck_run.trimmed_code(header, netlist, folder)
        found = deck_run.simulate(deck_run.ROOT / "benches" / "channel.sp", "channel", header, netlist, folder, code)
        for kind, clock, value in found:
            print(f"  {kind} output flagged at frame clock {clock}: {value * 1e3:.2f} mV", file=sys.stderr)
        figures = channel_measure.channel_figures(found, channel_measure.REVERSE_CLOCK)
        stated = re.search(r"(?m)^drive_error_deg = (\S+)", (folder / "channel" / "run.log").read_text())
        if not stated:
            raise deck_run.RunError("the channel deck did not state its drive phase error")
    except (OSError, deck_run.RunError, channel_measure.RecordError) as error:
        print(f"channel_run: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_error_pct = {untrimmed:.4g}")
    print(f"code = {code}")
    print(f"code_wanted = {wanted:.3g}")
    print(f"drive_error_deg = {float(stated[1]):.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
