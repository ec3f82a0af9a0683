#!/usr/bin/env python3
"""Results table with margins"""

import re
import sys
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NUMBER = r"-?[0-9.]+(?:e[-+]?[0-9]+)?"


class TableError(Exception):
    pass


def limits(text):
    """Lower and upper limit from sign-off's limit words, such as 'at least -5, at most 5'."""
    if not re.fullmatch(rf"(at least {NUMBER})?(, )?(at most {NUMBER})?", text) or not text:
        raise TableError(f"limit not understood: {text!r}")
    low = re.search(rf"at least ({NUMBER})", text)
    high = re.search(rf"at most ({NUMBER})", text)
    return (float(low[1]) if low else None), (float(high[1]) if high else None)


def margin(limit, least, greatest):
    """Distance from the least and greatest figures to the nearer limit; negative when a figure is outside."""
    low, high = limits(limit)
    if least == "" and greatest == "":
        return None
    try:
        least, greatest = float(least), float(greatest)
    except ValueError:
        raise TableError(f"figures not understood: {least!r}, {greatest!r}") from None
    if least > greatest:
        raise TableError(f"least {least} is above greatest {greatest}")
    distances = []
    if low is not None:
        distances.append(least - low)
    if high is not None:
        distances.append(high - greatest)
    return min(distances)


def read_rows(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise TableError(f"{path}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != HEADER:
        raise TableError(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(HEADER):
            raise TableError(f"{path}: row with {len(cells)} cells: {line}")
        rows.append(dict(zip(HEADER, cells)))
    return rows


def format_margin(value):
    return "" if value is None else f"{value:.3g}"


def main(argv):
    if len(argv) != 2:
        print("usage: results_table.py build/signoff/NAME/spec/table.md", file=sys.stderr)
        return 2
    try:
        rows = read_rows(argv[1])
        print(f"results_table: {len(rows)} rows from {argv[1]}", file=sys.stderr)
        print("| Row | Limit | Worst | Unit | Where | Margin | Status |")
        print("|---|---|---|---|---|---|---|")
        for row in rows:
            value = margin(row["Limit"], row["Least"], row["Greatest"])
            print(f"| {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row['Where']} "
                  f"| {format_margin(value)} | {row['Status']} |")
    except (OSError, TableError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
