#!/usr/bin/env python3
"""CPU time of each bench from the ngspice logs of a sign-off run"""

import re
import sys
from pathlib import Path

CPU = re.compile(r"(?m)^ngspice CPU seconds: ([0-9.eE+-]+)\s*$")
ELAPSED = re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
TRAN = re.compile(r"(?mi)^\s*\.?tran\s+(\S+)\s+(\S+)")
CLOCK_PERIOD = 1 / (32 * 5.7e3)
FRAME_CLOCKS = 96
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class LogError(Exception):
    pass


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


def run_times(log):
    """CPU and elapsed seconds of the ngspice run of one log.

    ngspice_cpu.py prints the process's CPU time so far, so the largest value in a log is the run's.
    A log with no CPU line, or with a time that is not a number, fails.
    """
    text = log.read_text(errors="replace")
    cpu, elapsed = CPU.findall(text), ELAPSED.findall(text)
    if not cpu:
        raise LogError(f"{log}: the ngspice run's CPU time was not recorded")
    try:
        return max(float(value) for value in cpu), sum(float(value) for value in elapsed)
    except ValueError:
        raise LogError(f"{log}: a CPU or analysis time is not a number") from None


def groups(spec_folder, corners):
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        if corners:
            for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
                yield f"{bench.name} {corner.name}", corner
        else:
            yield bench.name, bench


def bench_times(spec_folder, corners=False):
    """For each bench folder (or each bench and corner): ngspice runs, CPU and elapsed seconds, and the
    CPU seconds and simulated clocks of the runs whose transient stop time is known."""
    table = {}
    for name, folder in groups(spec_folder, corners):
        row = {"runs": 0, "seconds": 0.0, "elapsed": 0.0, "timed_seconds": 0.0, "clocks": 0.0}
        # An ngspice run leaves run.sp beside run.log; a nested sign-off's run.log has no deck beside it
        for log in sorted(log for log in folder.rglob("run.log") if log.with_suffix(".sp").exists()):
            times = run_times(log)
            row["runs"] += 1
            row["seconds"] += times[0]
            row["elapsed"] += times[1]
            span = simulated_time(log)
            if span:
                row["timed_seconds"] += times[0]
                row["clocks"] += span / CLOCK_PERIOD
        if row["runs"]:
            table[name] = row
    return table


def render(table):
    """The table in Markdown, with a total row."""
    lines = ["| Bench | ngspice runs | CPU s in all | CPU s a run | clocks simulated | CPU s a clock | CPU min a frame "
             "| elapsed s (ngspice's analysis time) |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, row in table.items():
        if row["clocks"]:
            per_clock = row["timed_seconds"] / row["clocks"]
            timing = f"{row['clocks']:.0f} | {per_clock:.3g} | {per_clock * FRAME_CLOCKS / 60:.2f}"
        else:
            timing = "not a transient of known length | | "
        lines.append(f"| {bench} | {row['runs']} | {row['seconds']:.1f} | {row['seconds'] / row['runs']:.1f} | {timing} "
                     f"| {row['elapsed']:.1f} |")
    runs = sum(row["runs"] for row in table.values())
    seconds = sum(row["seconds"] for row in table.values())
    elapsed = sum(row["elapsed"] for row in table.values())
    lines.append(f"| all benches ({seconds / 60:.1f} CPU min) | {runs} | {seconds:.1f} | | | | | {elapsed:.1f} |")
    return "\n".join(lines)


def main(argv):
    corners = "--corners" in argv[1:]
    arguments = [argument for argument in argv[1:] if argument != "--corners"]
    folder = Path(arguments[0] if arguments else "build/signoff/brace_rate/spec")
    if not folder.is_dir():
        print(f"cpu_table: no folder {folder}", file=sys.stderr)
        return 1
    print(f"cpu_table: reading the ngspice logs under {folder}", file=sys.stderr)
    try:
        table = bench_times(folder, corners)
    except LogError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    if not table:
        print(f"cpu_table: no ngspice run under {folder}", file=sys.stderr)
        return 1
    print(render(table))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
