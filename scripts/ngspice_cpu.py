#!/usr/bin/env python3
"""CPU time of the ngspice process that runs this script from its control block"""

import os
import sys
from pathlib import Path

CLOCK_TICKS = os.sysconf("SC_CLK_TCK")


def stat_fields(pid, proc=Path("/proc")):
    """Name and the fields after it in /proc/PID/stat; the name sits in parentheses and may hold spaces."""
    text = (proc / str(pid) / "stat").read_text()
    opening, closing = text.index("("), text.rindex(")")
    return text[opening + 1:closing], text[closing + 2:].split()


def ngspice_ancestor(pid, proc=Path("/proc")):
    """Nearest ancestor of pid, itself excluded, whose name is ngspice."""
    name, fields = stat_fields(pid, proc)
    parent = int(fields[1])
    while parent > 1:
        name, fields = stat_fields(parent, proc)
        if name == "ngspice":
            return parent
        parent = int(fields[1])
    raise LookupError("no ngspice process above this one")


def cpu_seconds(pid, proc=Path("/proc")):
    """User plus system time of pid, in seconds."""
    _, fields = stat_fields(pid, proc)
    # utime and stime are fields 14 and 15 of stat, the 12th and 13th after the name
    return (int(fields[11]) + int(fields[12])) / CLOCK_TICKS


def main():
    try:
        seconds = cpu_seconds(ngspice_ancestor(os.getpid()))
    except (OSError, LookupError, ValueError, IndexError) as error:
        print(f"ngspice_cpu: {error}", file=sys.stderr)
        return 1
    # Start on a new line, because ngspice's own output may still be buffered half a line short
    print(f"\nngspice CPU seconds: {seconds:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
