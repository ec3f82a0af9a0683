#!/usr/bin/env python3
"""CPU time of each bench from the logs of a sign-off run"""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def bench_times(spec_folder):
    """For each bench folder: the number of ngspice runs and their summed analysis CPU seconds."""
    table = {}
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        seconds = [float(value) for log in sorted(bench.rglob("*.log")) for value in ANALYSIS.findall(log.read_text(errors="replace"))]
        if seconds:
            table[bench.name] = (len(seconds), sum(seconds))
    return table


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff/brace_rate/spec")
    if not folder.is_dir():
        print(f"cpu_table: no folder {folder}", file=sys.stderr)
        return 1
    table = bench_times(folder)
    if not table:
        print(f"cpu_table: no ngspice analysis time in the logs under {folder}", file=sys.stderr)
        return 1
    print("| Bench | ngspice runs | CPU s in all | CPU s a run |")
    print("|---|---|---|---|")
    for bench, (runs, seconds) in table.items():
        print(f"| {bench} | {runs} | {seconds:.0f} | {seconds / runs:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
