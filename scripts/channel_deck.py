#!/usr/bin/env python3
"""Zero-rate output or supply current of the whole channel from one deck"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_measure  # noqa: E402
import deck_run  # noqa: E402

DECKS = {"zro": "zro.sp", "supply": "supply.sp"}


def figures(kind, run_folder, log):
    """Figures of a finished run of the deck of this kind."""
    if kind == "zro":
        found = channel_measure.updates(channel_measure.read_record(run_folder / "channel.dat"))
        for name, clock, value in found:
            print(f"  {name} output flagged at frame clock {clock}: {value * 1e3:.2f} mV", file=sys.stderr)
        return channel_measure.zro_figures(found, channel_measure.FULL_SCALE_DPS)
    return {"idd_ma": deck_run.stated(log, "idd_ma")}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(DECKS))
    options = parser.parse_args(argv[1:])
    try:
        folder, header, netlist = deck_run.environment()

        # Run the deck at the typical code, again with xtrtol 1 if it stops
        run_folder, log = deck_run.run_deck(deck_run.ROOT / "benches" / DECKS[options.kind], options.kind, header,
                                            netlist, folder, deck_run.DEFAULT_CODE)
        result = figures(options.kind, run_folder, log)
    except (OSError, deck_run.RunError, channel_measure.RecordError) as error:
        print(f"channel_deck: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
