#!/usr/bin/env python3
# Synthesis check of the BIST netlist

import json
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

LOGIC_CELLS = ("DFFR_S1", "DFFR_N1", "INV_S1", "NAND2_S1", "TIEHI")
LIBERTY = Path(__file__).resolve().parent.parent / "lib" / "elstak_typ_3p30V_25C.lib"
CONSTANTS = ("0", "1", "x", "z")


class CheckError(Exception):
    pass


def read_design(netlist):
    if shutil.which("yosys") is None:
        raise CheckError("yosys is not on PATH")
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}")
    if not LIBERTY.is_file():
        raise CheckError(f"no Liberty {LIBERTY}")

    # Read through Yosys, with the library cells as black boxes
    # proc turns any always block into cells, which then fail as foreign cells.
    script = f'read_liberty -lib "{LIBERTY}"; read_verilog "{netlist}"; proc; write_json /dev/stdout'
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    messages = [line.strip() for line in run.stderr.splitlines() if line.strip()]
    if run.returncode != 0:
        error = next((line for line in messages if "ERROR" in line), messages[-1] if messages else "")
        raise CheckError(f"yosys cannot read {netlist}: {error or f'status {run.returncode}'}")
    warnings = [line for line in messages if "Warning" in line]
    if warnings:
        raise CheckError(f"yosys warns on {netlist}: {warnings[0]}")
    try:
        return json.loads(run.stdout)["modules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"yosys wrote no netlist JSON for {netlist}: {error}")


def bit_name(module, port, index):
    width = len(module["ports"][port]["bits"])
    if width == 1:
        return port
    offset = module.get("netnames", {}).get(port, {}).get("offset", 0)
    return f"{port}[{offset + index}]"


def check(modules, netlist):
    library = {name: body for name, body in modules.items() if "blackbox" in body.get("attributes", {})}
    designs = {name: body for name, body in modules.items() if name not in library}
    if not designs:
        raise CheckError(f"no module in {netlist}")
    if len(designs) > 1:
        raise CheckError(f"{len(designs)} modules in {netlist} ({', '.join(sorted(designs))}), and a netlist holds one")
    name, module = next(iter(designs.items()))
    problems = []
    counts = Counter()

    # Check each instance
    for instance, cell in sorted(module.get("cells", {}).items()):
        kind = cell["type"].removeprefix("\\")
        counts[kind] += 1
        if kind not in LOGIC_CELLS:
            problems.append(f"foreign cell {kind} in instance {instance}")
            continue
        pins = library[kind]["ports"]
        for pin, bits in sorted(cell["connections"].items()):
            if pin not in pins:
                problems.append(f"{kind} {instance} has no pin {pin}")
            for bit in bits:
                if bit in CONSTANTS:
                    problems.append(f"constant {bit} on pin {pin} of {kind} {instance}")
        for pin in sorted(pins):
            if len(cell["connections"].get(pin, [])) != 1:
                problems.append(f"pin {pin} of {kind} {instance} is open")

    # Check the ports
    for port, body in sorted(module.get("ports", {}).items()):
        for index, bit in enumerate(body["bits"]):
            if bit in CONSTANTS:
                problems.append(f"constant {bit} on port {bit_name(module, port, index)}")

    # Require every logic cell
    for kind in LOGIC_CELLS:
        if counts[kind] == 0:
            problems.append(f"no instance of {kind}")

    return name, counts, problems


def main():
    if len(sys.argv) != 2:
        print(f"synth check: usage: {sys.argv[0]} NETLIST", file=sys.stderr)
        return 1
    netlist = Path(sys.argv[1])
    try:
        name, counts, problems = check(read_design(netlist), netlist)
    except CheckError as error:
        print(f"synth check: {error}", file=sys.stderr)
        return 1

    # Print the counts
    for kind, count in sorted(counts.items()):
        print(f"synth check: {count:4d} {kind}")
    print(f"synth check: {sum(counts.values()):4d} cells in module {name}")

    if problems:
        for problem in problems:
            print(f"synth check: {netlist}: {problem}", file=sys.stderr)
        return 1
    print(f"synth check: {netlist} passes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
