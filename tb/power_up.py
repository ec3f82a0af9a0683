#!/usr/bin/env python3
"""Power-up states for registers without reset"""

import argparse
import re
import sys

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")
RESET_PINS = ("RESET_B", "SET_B")


class NetlistError(Exception):
    pass


def instances(text):
    for match in INSTANCE.finditer(text):
        cell, name, body = match.groups()
        pins = {pin: net.strip() for pin, net in PIN.findall(body)}
        yield cell, name, pins


def registers_without_reset(path):
    """(instance, Q net) of every flip-flop whose reset and set pins are tied off."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error

    cells = list(instances(text))
    if not cells:
        raise NetlistError(f"{path}: no sg13g2 cell instances")

    # Constants and tie cell outputs
    tied = {"1'b1", "1'b0", "1'h1", "1'h0"}
    for cell, _, pins in cells:
        if cell.startswith(("sg13g2_tiehi", "sg13g2_tielo")):
            tied.update(pins.values())

    found = []
    for cell, name, pins in cells:
        if not cell.startswith("sg13g2_df"):
            continue
        if "CLK" not in pins or "D" not in pins or "Q" not in pins:
            raise NetlistError(f"{path}: flip-flop {name} lacks CLK, D or Q")
        controls = [pins[pin] for pin in RESET_PINS if pin in pins]
        if all(net in tied for net in controls):
            found.append((name, pins["Q"]))
    return found


def path_name(name):
    """Hierarchical name piece; an escaped identifier needs its closing space."""
    return name + " " if name.startswith("\\") else name


def write_task(registers, path):
    lines = [
        "// Power-up states of the registers without reset",
        "",
        f"localparam int PowerUpRegisters = {len(registers)};",
        "string power_up_names [PowerUpRegisters] = '{"
        + ", ".join('"' + net.lstrip("\\").strip() + '"' for _, net in registers) + "};",
        "",
        "// Clock each register's state in through its own delayed pins, then hand them back",
        "task power_up(input logic [PowerUpRegisters-1:0] state);",
    ]
    for index, (name, _) in enumerate(registers):
        cell = f"dut.{path_name(name)}"
        lines.append(f"    if (state[{index}]) force {cell}.delayed_D = 1'b1;")
        lines.append(f"    else force {cell}.delayed_D = 1'b0;")
        lines.append(f"    force {cell}.delayed_CLK = 1'b0;")
    lines.append("    #0.1;")
    for name, _ in registers:
        lines.append(f"    force dut.{path_name(name)}.delayed_CLK = 1'b1;")
    lines.append("    #0.1;")
    for name, _ in registers:
        cell = f"dut.{path_name(name)}"
        lines.append(f"    release {cell}.delayed_D;")
        lines.append(f"    release {cell}.delayed_CLK;")
    lines.append("endtask")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level netlist of the sequencer")
    parser.add_argument("output", help="SystemVerilog include to write")
    args = parser.parse_args()

    try:
        registers = registers_without_reset(args.netlist)
    except NetlistError as error:
        print(f"power_up: {error}", file=sys.stderr)
        return 1
    if not registers:
        print(f"power_up: {args.netlist} has no register without reset", file=sys.stderr)
        return 1

    names = ", ".join(net for _, net in registers)
    print(f"power_up: {len(registers)} registers without reset: {names}", file=sys.stderr)
    write_task(registers, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
