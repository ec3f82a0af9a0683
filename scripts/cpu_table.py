#!/usr/bin/env python3
"""CPU time of each bench from the logs of a sign-off run"""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
TRAN = re.compile(r"(?mi)^\s*\.?tran\s+(\S+)\s+(\S+)")
CLOCK_PERIOD = 1 / (32 * 5.7e3)
FRAME_CLOCKS = 96
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """Value of a SPICE number such as 1.42m or 650u, or None if it is not one."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(meg|[fpnumkg])?s?", text.lower())
    if not match:
        return None
    try:
        return float(match[1]) * SCALE.get(match[2] or "", 1)
    except ValueError:
        return None


def simulated_time(log):
    """Stop time of the transient in the deck beside a log, or None where the deck sets it at run time."""
    deck = log.with_suffix(".sp")
    if not deck.exists():
        return None
    found = TRAN.search(deck.read_text(errors="replace"))
    return spice_number(found[2]) if found else None


def bench_times(spec_folder, corners=False):
    """For each bench folder (or each bench and corner): ngspice runs, summed analysis CPU seconds, and
    the CPU seconds and simulated clocks of the runs whose transient stop time is known."""
    table = {}
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        groups = sorted(path for path in bench.iterdir() if path.is_dir()) if corners else [bench]
        for group in groups:
            runs, seconds, timed_seconds, clocks = 0, 0.0, 0.0, 0.0
            for log in sorted(group.rglob("*.log")):
                for value in ANALYSIS.findall(log.read_text(errors="replace")):
                    runs += 1
                    seconds += float(value)
                    span = simulated_time(log)
                    if span:
                        timed_seconds += float(value)
                        clocks += span / CLOCK_PERIOD
            if runs:
                name = f"{bench.name} {group.name}" if corners else bench.name
                table[name] = {"runs": runs, "seconds": seconds, "timed_seconds": timed_seconds, "clocks": clocks}
    return table


def untimed_runs(spec_folder, corners=False):
    """Bench folders (or bench and corner folders) that hold an ngspice log with no analysis time."""
    names = []
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        groups = sorted(path for path in bench.iterdir() if path.is_dir()) if corners else [bench]
        for group in groups:
            logs = list(group.rglob("run.log"))
            if logs and not any(ANALYSIS.search(log.read_text(errors="replace")) for log in logs):
                names.append(f"{bench.name} {group.name}" if corners else bench.name)
    return names


def main(argv):
    corners = "--corners" in argv[1:]
    arguments = [argument for argument in argv[1:] if argument != "--corners"]
    folder = Path(arguments[0] if arguments else "build/signoff/brace_rate/spec")
    if not folder.is_dir():
        print(f"cpu_table: no folder {folder}", file=sys.stderr)
        return 1
    table = bench_times(folder, corners)
    untimed = untimed_runs(folder, corners)
    if not table and not untimed:
        print(f"cpu_table: no ngspice analysis time in the logs under {folder}", file=sys.stderr)
        return 1
    print(f"cpu_table: ngspice analysis time under {folder}", file=sys.stderr)
    print("| Bench | ngspice runs | CPU s in all | CPU s a run | clocks simulated | CPU s a clock | CPU min a frame |")
    print("|---|---|---|---|---|---|---|")
    for bench, row in table.items():
        if row["clocks"]:
            per_clock = row["timed_seconds"] / row["clocks"]
            timing = f"{row['clocks']:.0f} | {per_clock:.3g} | {per_clock * FRAME_CLOCKS / 60:.2f}"
        else:
            timing = "not a transient of known length | | "
        print(f"| {bench} | {row['runs']} | {row['seconds']:.1f} | {row['seconds'] / row['runs']:.1f} | {timing} |")
    for bench in untimed:
        print(f"| {bench} | no analysis time in ngspice's log | | | | | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
