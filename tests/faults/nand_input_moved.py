#!/usr/bin/env python3
# Deliberate test bug: a NAND input moved in the BIST netlist
#
# Writes a copy of the netlist in which the NAND2_S1 of the lfsr[5] & lfsr[7] term takes
# lfsr[9] in place of lfsr[7]. The gate-level signature must then miss the clean one and
# meet bist_model.py --fault nand_input_moved.

import argparse
import re
import sys
from pathlib import Path

DEFAULT_NETLIST = Path(__file__).resolve().parents[2] / "build" / "block" / "synth.v"
INPUTS = {"lfsr[5]", "lfsr[7]"}
MOVED = "lfsr[7]"
TARGET = "lfsr[9]"

NAME = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
DECLARATION = re.compile(rf"  (?:input|output|inout|wire|reg) (?:\[(\d+):(\d+)\] )?({NAME});")
OTHER = [
    re.compile(r"/\*.*\*/"),
    re.compile(r""),
    re.compile(rf"module {NAME}\(.*\);"),
    re.compile(r"  assign .+ = .+;"),
    re.compile(r"endmodule"),
]
INSTANCE = re.compile(rf"  ({NAME}) ({NAME}) \(")
PIN = re.compile(rf"    \.({NAME})\((.*)\)(,?)")
INSTANCE_END = re.compile(r"  \);")


class FaultError(Exception):
    pass


def parse(lines):
    instances = []
    ranges = {}
    current = None
    for number, line in enumerate(lines, 1):
        if current is not None:
            pin = PIN.fullmatch(line)
            if pin:
                current["pins"].append((pin.group(1), pin.group(2).strip(), number - 1))
            elif INSTANCE_END.fullmatch(line):
                instances.append(current)
                current = None
            else:
                raise FaultError(f"line {number} is not a pin or the end of instance {current['name']}: {line!r}")
            continue
        instance = INSTANCE.fullmatch(line)
        declaration = DECLARATION.fullmatch(line)
        if instance:
            current = {"type": instance.group(1), "name": instance.group(2), "pins": []}
        elif declaration:
            if declaration.group(1) is not None:
                bounds = sorted((int(declaration.group(1)), int(declaration.group(2))))
                ranges[declaration.group(3)] = range(bounds[0], bounds[1] + 1)
        elif not any(pattern.fullmatch(line) for pattern in OTHER):
            raise FaultError(f"line {number} is not understood: {line!r}")
    if current is not None:
        raise FaultError(f"instance {current['name']} has no end")
    return instances, ranges


def plant(text):
    lines = text.split("\n")
    instances, ranges = parse(lines)

    # Find the NAND by its nets
    matches = [
        instance for instance in instances
        if instance["type"] == "NAND2_S1"
        and {pin for pin, _, _ in instance["pins"]} == {"A", "B", "Y"}
        and {net for pin, net, _ in instance["pins"] if pin in ("A", "B")} == INPUTS
    ]
    if len(matches) != 1:
        found = ", ".join(instance["name"] for instance in matches) or "none"
        raise FaultError(f"{len(matches)} NAND2_S1 instances with inputs lfsr[5] and lfsr[7], not 1 ({found})")
    nand = matches[0]

    # Require the target net to exist
    if 9 not in ranges.get("lfsr", ()):
        raise FaultError("the netlist declares no wire lfsr[9]")
    if not any(net == TARGET for instance in instances for _, net, _ in instance["pins"]):
        raise FaultError(f"no instance pin is on {TARGET}")

    # Move the input
    for pin, net, index in nand["pins"]:
        if net == MOVED:
            lines[index] = lines[index].replace(f"({MOVED})", f"({TARGET})")
            moved_pin = pin
    return "\n".join(lines), nand["name"], moved_pin


def main():
    parser = argparse.ArgumentParser(description="Plant the moved NAND input in a copy of the BIST netlist")
    parser.add_argument("netlist", nargs="?", type=Path, default=DEFAULT_NETLIST)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()
    try:
        if not options.netlist.is_file():
            raise FaultError(f"no netlist {options.netlist}")
        try:
            text = options.netlist.read_text()
        except UnicodeDecodeError as error:
            raise FaultError(f"{options.netlist} is not text: {error}")
        faulted, name, pin = plant(text)
        if faulted == text:
            raise FaultError(f"the copy equals {options.netlist}")
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(faulted)
    except FaultError as error:
        print(f"nand input moved: {error}", file=sys.stderr)
        return 1
    print(f"nand input moved: pin {pin} of NAND2_S1 {name} moved from {MOVED} to {TARGET}, written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
