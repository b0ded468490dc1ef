#!/usr/bin/env python3
# Hand check of the block figures

import argparse
import math
import re
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

AREA_BAR = 0.01
UTILISATION_BAR = 0.1
DELAY_BAR = 0.01
DELAY_FLOOR = 0.001
ARRIVAL_BAR = 0.10
WIRE_LENGTH_BAR = 1.0
WIRE_SHARE = 0.1
CAP_ROUNDING = 0.0005
TIME_ROUNDING = 0.0005
SLACK = 1e-9

# OpenSTA turns the Elmore constant of a net driven by a bare input ramp into a 50% delay by a
# single pole's step response, so the hand delay at the clock pins is ln 2 times the constant.
STEP_FACTOR = math.log(2.0)

misses = []


class Refusal(Exception):
    pass


def miss(message):
    misses.append(message)
    print(f"hand check: {message}", file=sys.stderr, flush=True)


def compare(title, report, hand, unit, agrees, bar):
    ratio = report / hand if hand else math.inf
    verdict = "agrees" if agrees else "MISSES"
    print(f"{title}: report {report:.7g} {unit}, hand {hand:.7g} {unit}, ratio {ratio:.4f}, "
          f"bar {bar}: {verdict}", flush=True)
    if not agrees:
        miss(f"{title}: report {report:.7g} {unit} and hand {hand:.7g} {unit} differ "
             f"by more than {bar} (ratio {ratio:.4f})")


def read_text(path, what):
    if not path.is_file():
        raise Refusal(f"no {what} {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Refusal(f"cannot read {what} {path}: {error}")


# Flow report

def read_report(path):
    text = read_text(path, "flow report")
    report = {"cells": {}}
    patterns = (
        ("die", rf"die: ({NUMBER}) x ({NUMBER}) um"),
        ("core", rf"core: ({NUMBER}) x ({NUMBER}) um, \d+ rows of \d+ sites"),
        ("area", rf"cell area without FILL: ({NUMBER}) um2"),
        ("utilisation", rf"utilisation: ({NUMBER})%"),
        ("wire", rf"wire length: ({NUMBER}) um"),
    )
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        cell = re.fullmatch(r"cells (\S+): (\d+)", line)
        if cell:
            if cell[1] in report["cells"]:
                raise Refusal(f"{path} line {number} counts {cell[1]} a second time")
            report["cells"][cell[1]] = int(cell[2])
            continue
        for key, pattern in patterns:
            found = re.fullmatch(pattern, line)
            if found:
                if key in report:
                    raise Refusal(f"{path} line {number} gives the {key} a second time")
                report[key] = tuple(float(value) for value in found.groups())
                break
        else:
            raise Refusal(f"unparsed line {number} in {path}: '{line}'")
    for key in ("core", "area", "utilisation", "wire"):
        if key not in report:
            raise Refusal(f"{path} has no {key} line")
    if not report["cells"]:
        raise Refusal(f"{path} counts no cells")
    if "FILL" not in report["cells"]:
        raise Refusal(f"{path} has no FILL count")
    return report


# LEF sizes

def read_lef(folder):
    if not folder.is_dir():
        raise Refusal(f"no LEF folder {folder}")
    sizes = {}
    for path in sorted(folder.glob("*.lef")):
        macro = None
        for number, line in enumerate(read_text(path, "LEF").splitlines(), 1):
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) == 2:
                macro = words[1]
            elif words[:1] == ["END"] and macro and words[1:] == [macro]:
                macro = None
            elif words[:1] == ["SIZE"] and macro:
                found = re.fullmatch(rf"SIZE ({NUMBER}) BY ({NUMBER}) ;", " ".join(words))
                if not found:
                    raise Refusal(f"unparsed SIZE line {number} in {path}: '{line.strip()}'")
                if macro in sizes:
                    raise Refusal(f"a second size of {macro} on line {number} of {path}")
                sizes[macro] = (float(found[1]), float(found[2]))
    return sizes


# Liberty reading

def liberty_tokens(text, path):
    text = re.sub(r"/\*.*?\*/", lambda comment: "\n" * comment[0].count("\n"), text, flags=re.S)
    text = text.replace("\\\n", " \n")
    tokens = []
    line = 1
    for found in re.finditer(r'\n|[ \t\r]+|"[^"\n]*"|[(){}:;,]|[^\s(){}:;,"]+|.', text):
        token = found[0]
        if token == "\n":
            line += 1
        elif not token.isspace():
            if token.startswith('"') and not token.endswith('"') or token == '"':
                raise Refusal(f"Liberty {path} line {line}: unclosed string")
            tokens.append((token, line))
    return tokens


def parse_liberty(path):
    tokens = liberty_tokens(read_text(path, "Liberty"), path)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise Refusal(f"Liberty {path} ends early")
        token, line = tokens[position]
        if expected and token != expected:
            raise Refusal(f"Liberty {path} line {line}: '{expected}' expected, '{token}' found")
        position += 1
        return token

    def group_body(kind, arguments):
        group = {"kind": kind, "arguments": arguments, "attributes": {}, "groups": []}
        while position < len(tokens) and tokens[position][0] != "}":
            statement(group)
        take("}")
        return group

    def statement(group):
        name = take()
        if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
            raise Refusal(f"Liberty {path} line {tokens[position - 1][1]}: unexpected '{name}'")
        separator = take()
        if separator == ":":
            value = take()
            take(";")
            group["attributes"][name] = value.strip('"')
            return
        if separator != "(":
            raise Refusal(f"Liberty {path} line {tokens[position - 1][1]}: unexpected '{separator}'")
        arguments = []
        while True:
            token = take()
            if token == ")":
                break
            if token != ",":
                arguments.append(token.strip('"'))
        following = take()
        if following == "{":
            group["groups"].append(group_body(name, arguments))
        elif following == ";":
            group["attributes"][name] = arguments
        else:
            raise Refusal(f"Liberty {path} line {tokens[position - 1][1]}: unexpected '{following}'")

    top = {"kind": "", "arguments": [], "attributes": {}, "groups": []}
    statement(top)
    if position != len(tokens) or len(top["groups"]) != 1 or top["groups"][0]["kind"] != "library":
        raise Refusal(f"Liberty {path} is not one library group")
    library = top["groups"][0]

    # Check the units
    if library["attributes"].get("time_unit") != "1ns":
        raise Refusal(f"Liberty {path} has time unit {library['attributes'].get('time_unit')}, not 1ns")
    if library["attributes"].get("capacitive_load_unit") != ["1", "pf"]:
        raise Refusal(f"Liberty {path} has no capacitive_load_unit (1, pf)")
    library["path"] = path
    return library


def subgroups(group, kind, name=None):
    return [sub for sub in group["groups"]
            if sub["kind"] == kind and (name is None or sub["arguments"] == [name])]


def one_subgroup(group, kind, name, where):
    found = subgroups(group, kind, name)
    if len(found) != 1:
        raise Refusal(f"{where} has {len(found)} {kind} ({name}) groups, not one")
    return found[0]


def liberty_cell(library, cell):
    return one_subgroup(library, "cell", cell, f"Liberty {library['path']}")


def pin_cap(library, cell, pin, edge):
    group = one_subgroup(liberty_cell(library, cell), "pin", pin, f"cell {cell}")
    for key in (("rise_capacitance" if edge == "^" else "fall_capacitance"), "capacitance"):
        if key in group["attributes"]:
            return number_of(group["attributes"][key], f"{cell}/{pin} {key}")
    raise Refusal(f"Liberty {library['path']} gives no capacitance of {cell}/{pin}")


def number_of(text, what):
    if not re.fullmatch(NUMBER, text.strip()):
        raise Refusal(f"{what} is not a number: '{text}'")
    return float(text)


def numbers_of(texts, what):
    values = []
    for text in texts:
        values.extend(number_of(item, what) for item in text.split(","))
    return values


def arc_table(library, cell, input_pin, output_pin, output_edge, timing_types):
    where = f"{cell} {input_pin} to {output_pin} in {library['path'].name}"
    output = one_subgroup(liberty_cell(library, cell), "pin", output_pin, f"cell {cell}")
    arcs = [timing for timing in subgroups(output, "timing")
            if timing["attributes"].get("related_pin") == input_pin
            and timing["attributes"].get("timing_type", "combinational") in timing_types]
    if len(arcs) != 1:
        raise Refusal(f"{len(arcs)} arcs of {where}, not one")
    arc = arcs[0]
    kind = "cell_rise" if output_edge == "^" else "cell_fall"
    tables = subgroups(arc, kind)
    if len(tables) != 1:
        raise Refusal(f"{len(tables)} {kind} tables in the arc {where}, not one")
    table = tables[0]

    # Find the axes through the template
    templates = subgroups(library, "lu_table_template", table["arguments"][0] if table["arguments"] else None)
    if len(templates) != 1:
        raise Refusal(f"no template {table['arguments']} for {kind} of {where}")
    template = templates[0]
    variables = (template["attributes"].get("variable_1"), template["attributes"].get("variable_2"))
    indices = []
    for index in ("index_1", "index_2"):
        source = table if index in table["attributes"] else template
        if index not in source["attributes"]:
            raise Refusal(f"no {index} for {kind} of {where}")
        indices.append(numbers_of(source["attributes"][index], f"{index} of {kind} of {where}"))
    if "values" not in table["attributes"]:
        raise Refusal(f"no values in {kind} of {where}")
    rows = [numbers_of([row], f"values of {kind} of {where}") for row in table["attributes"]["values"]]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise Refusal(f"{kind} of {where} has {len(rows)} rows for {len(indices[0])} slews "
                      f"or rows not of {len(indices[1])} loads")
    slew_load = ("input_net_transition", "total_output_net_capacitance")
    if variables == slew_load:
        return arc, kind, indices[0], indices[1], rows
    if variables == slew_load[::-1]:
        columns = [list(column) for column in zip(*rows)]
        return arc, kind, indices[1], indices[0], columns
    raise Refusal(f"{kind} of {where} has axes {variables}, not slew and load")


def segment(axis, value):
    if len(axis) < 2:
        raise Refusal(f"a table axis of {len(axis)} points")
    for index in range(len(axis) - 1):
        if axis[index + 1] <= axis[index]:
            raise Refusal(f"a table axis that does not rise: {axis}")
    index = 0
    while index < len(axis) - 2 and value > axis[index + 1]:
        index += 1
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def interpolate(slews, loads, rows, slew, load):
    row, along_slew = segment(slews, slew)
    column, along_load = segment(loads, load)
    low = rows[row][column] * (1 - along_load) + rows[row][column + 1] * along_load
    high = rows[row + 1][column] * (1 - along_load) + rows[row + 1][column + 1] * along_load
    return low * (1 - along_slew) + high * along_slew


# SPEF reading

def parse_spef(path):
    text = read_text(path, "SPEF")
    units = {}
    names = {}
    nets = {}
    ports = {}
    section = None
    net = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        words = line.split()

        def garbled():
            raise Refusal(f"unparsed line {number} in {path}: '{raw}'")

        def name(word):
            if ":" in word:
                owner, pin = word.rsplit(":", 1)
                return f"{names.get(owner, owner)}:{pin}"
            return names.get(word, word)

        keyword = words[0]
        if keyword in ("*DIVIDER", "*DELIMITER"):
            if words[1:] != [{"*DIVIDER": "/", "*DELIMITER": ":"}[keyword]]:
                raise Refusal(f"{path} line {number} sets {keyword} {' '.join(words[1:])}, and only / and : are read")
        elif keyword in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
            if len(words) != 3:
                garbled()
            units[keyword] = (number_of(words[1], f"{keyword} in {path}"), words[2].upper())
        elif keyword in ("*NAME_MAP", "*PORTS"):
            section = keyword
        elif keyword == "*D_NET":
            if len(words) != 3:
                garbled()
            net = {"name": name(words[1]), "total": number_of(words[2], f"*D_NET total in {path}"),
                   "pins": {}, "ground": {}, "coupling": [], "resistors": []}
            nets[net["name"]] = net
            section = None
        elif keyword in ("*CONN", "*CAP", "*RES"):
            if net is None:
                garbled()
            section = keyword
        elif keyword == "*END":
            if net is None:
                garbled()
            net = None
            section = None
        elif keyword.startswith("*") and not re.fullmatch(r"\*\d+", keyword) and keyword not in ("*P", "*I"):
            if net is not None:
                garbled()
            section = None
        elif section == "*NAME_MAP":
            if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                garbled()
            names[words[0]] = words[1]
        elif section == "*PORTS":
            if len(words) < 2 or words[1] not in ("I", "O", "B"):
                garbled()
            ports[name(words[0])] = words[1]
        elif section == "*CONN":
            if keyword == "*P" and len(words) >= 3 and words[2] in "IOB":
                net["pins"][name(words[1])] = (words[2], None)
            elif keyword == "*I" and len(words) >= 5 and words[2] in "IOB" and words[3] == "*D":
                net["pins"][name(words[1])] = (words[2], words[4])
            else:
                garbled()
        elif section == "*CAP":
            if len(words) == 3:
                net["ground"][name(words[1])] = net["ground"].get(name(words[1]), 0.0) \
                    + number_of(words[2], f"cap on line {number} of {path}")
            elif len(words) == 4:
                net["coupling"].append((name(words[1]), name(words[2]),
                                        number_of(words[3], f"cap on line {number} of {path}")))
            else:
                garbled()
        elif section == "*RES":
            if len(words) != 4:
                garbled()
            net["resistors"].append((name(words[1]), name(words[2]),
                                     number_of(words[3], f"resistance on line {number} of {path}")))
        else:
            garbled()
    if net is not None:
        raise Refusal(f"{path} ends inside the net {net['name']}")

    # Check the units
    scales = {"*C_UNIT": {"PF": 1.0, "FF": 1e-3}, "*R_UNIT": {"OHM": 1e-3, "KOHM": 1.0}}
    for keyword, known in scales.items():
        if keyword not in units or units[keyword][1] not in known:
            raise Refusal(f"{path} has no {keyword} in {' or '.join(known)}")
    capacitance = units["*C_UNIT"][0] * scales["*C_UNIT"][units["*C_UNIT"][1]]
    resistance = units["*R_UNIT"][0] * scales["*R_UNIT"][units["*R_UNIT"][1]]
    for net in nets.values():
        net["total"] *= capacitance
        net["ground"] = {node: value * capacitance for node, value in net["ground"].items()}
        net["coupling"] = [(first, second, value * capacitance) for first, second, value in net["coupling"]]
        net["resistors"] = [(first, second, value * resistance) for first, second, value in net["resistors"]]
    return nets, ports


def read_port_loads(path, ports):
    loads = {}
    for number, line in enumerate(read_text(path, "SDC").splitlines(), 1):
        words = line.split()
        if words[:1] != ["set_load"]:
            continue
        found = re.fullmatch(rf"set_load ({NUMBER}) \[(all_outputs|get_ports \{{?([\w\[\]]+)\}}?)\]", " ".join(words))
        if not found:
            raise Refusal(f"unparsed set_load on line {number} of {path}: '{line.strip()}'")
        if found[2] == "all_outputs":
            targets = [port for port, direction in ports.items() if direction in ("O", "B")]
        elif found[3] in ports:
            targets = [found[3]]
        else:
            raise Refusal(f"set_load on line {number} of {path} names {found[3]}, which the SPEF lacks")
        for port in targets:
            loads[port] = float(found[1])
    return loads


def net_of_pin(nets, pin, direction):
    found = [net for net in nets.values() if net["pins"].get(pin, (None,))[0] == direction]
    if len(found) != 1:
        raise Refusal(f"{len(found)} SPEF nets with {pin} as {'driver' if direction == 'O' else 'load'}, not one")
    return found[0]


def net_caps(net, design, corner, edge):
    """Capacitance at each node in pF, with coupling grounded and the load pins' Liberty caps"""
    name = net["name"]

    def member(node):
        return node in net["pins"] or node.startswith(name + ":") or node in net["ground"] \
            or any(node in resistor[:2] for resistor in net["resistors"])

    caps = dict(net["ground"])
    for first, second, value in net["coupling"]:
        ours = [node for node in (first, second) if member(node)]
        if len(ours) != 1:
            raise Refusal(f"a coupling cap of {name} between {first} and {second} has {len(ours)} nodes on the net")
        caps[ours[0]] = caps.get(ours[0], 0.0) + value
    wire = sum(caps.values())
    for pin, (direction, cell) in net["pins"].items():
        if direction == "I" and cell is not None:
            caps[pin] = caps.get(pin, 0.0) + pin_cap(design["liberty"][corner], cell, pin.rsplit(":", 1)[1], edge)
        elif direction in ("O", "B") and cell is None:
            caps[pin] = caps.get(pin, 0.0) + design["port loads"].get(pin, 0.0)
    return caps, wire


def elmore(net, design, corner, edge, root, sink):
    caps, wire = net_caps(net, design, corner, edge)
    neighbours = {}
    for first, second, value in net["resistors"]:
        neighbours.setdefault(first, []).append((second, value))
        neighbours.setdefault(second, []).append((first, value))
    if root not in neighbours or sink not in neighbours:
        raise Refusal(f"the SPEF net {net['name']} has no resistor at {root if root not in neighbours else sink}")

    # Walk the tree from the driver
    parent = {root: (None, 0.0)}
    order = [root]
    for node in order:
        for other, value in neighbours[node]:
            if other == parent[node][0]:
                continue
            if other in parent:
                raise Refusal(f"the SPEF net {net['name']} has a loop at {other}")
            parent[other] = (node, value)
            order.append(other)
    stray = set(neighbours) - set(parent) | set(caps) - set(parent)
    if stray:
        raise Refusal(f"the SPEF net {net['name']} has nodes apart from its driver: {sorted(stray)[:3]}")

    # Sum the caps below each node
    below = {node: caps.get(node, 0.0) for node in order}
    for node in reversed(order[1:]):
        below[parent[node][0]] += below[node]

    # Add each resistor's share on the way to the sink
    delay = 0.0
    node = sink
    while node != root:
        upper, value = parent[node]
        delay += value * below[node]
        node = upper
    return delay, below[root], wire


# Timing report reading

def parse_timing(path):
    text = read_text(path, "timing report")
    head, marker, tail = text.partition("\n# Worst paths\n")
    if not marker:
        raise Refusal(f"{path} has no '# Worst paths' section")
    summary = {"lines": head.splitlines()}
    sections = {}
    current = None
    for line in tail.splitlines():
        found = re.fullmatch(r"## (\w+) at (\w+)", line)
        if found:
            current = (found[1], found[2])
            if current in sections:
                raise Refusal(f"{path} has the section '{line}' twice")
            sections[current] = []
        elif current is None:
            if line.strip():
                raise Refusal(f"unparsed line in {path} before the first path section: '{line}'")
        else:
            sections[current].append(line)
    return summary, {key: split_paths(lines, path, key) for key, lines in sections.items()}


def split_paths(lines, path, key):
    paths = []
    block = None
    for line in lines:
        if line.startswith("Startpoint: "):
            block = [line]
            paths.append(block)
        elif block is not None:
            block.append(line)
        elif line.strip():
            raise Refusal(f"unparsed line in {path} '## {key[0]} at {key[1]}': '{line}'")
    return [parse_path(block, path, key) for block in paths]


def parse_path(lines, path, key):
    where = f"{path} '## {key[0]} at {key[1]}'"
    heading = {}
    index = 0
    while index < len(lines) and not lines[index].lstrip().startswith("Fanout"):
        found = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type|Corner): (.+)", lines[index])
        if found:
            heading[found[1]] = found[2]
        elif lines[index].strip():
            raise Refusal(f"unparsed line in {where}: '{lines[index]}'")
        index += 1
    for field in ("Startpoint", "Endpoint", "Corner"):
        if field not in heading:
            raise Refusal(f"a path in {where} has no {field}")
    if index == len(lines):
        raise Refusal(f"the path from {heading['Startpoint']} in {where} has no column header")

    # Find the columns' right edges
    header = lines[index]
    columns = {found[0]: found.end() for found in re.finditer(r"\S+", header)}
    fields = ("Fanout", "Cap", "Slew", "Delay", "Time")
    if "Time" not in columns or "Delay" not in columns or "Description" not in columns:
        raise Refusal(f"column header without Delay, Time and Description in {where}: '{header}'")
    edges = {columns[field]: field for field in fields if field in columns}
    text_start = columns["Time"]

    entries = []
    slack = None
    rules = 0
    for line in lines[index + 1:]:
        if not line.strip():
            continue
        if re.fullmatch(r"-{20,}", line):
            rules += 1
            continue
        found = re.fullmatch(rf"\s+({NUMBER})\s+slack \((MET|VIOLATED)\)", line)
        if found:
            slack = float(found[1])
            continue
        entries.append(parse_entry(line, edges, text_start, where))
    if rules < 3 or slack is None:
        raise Refusal(f"the path from {heading['Startpoint']} in {where} has no slack line")
    arrival = []
    for entry in entries:
        arrival.append(entry)
        if entry["text"] == "data arrival time":
            break
    else:
        raise Refusal(f"the path from {heading['Startpoint']} in {where} has no data arrival time")
    return {"heading": heading, "entries": arrival, "slack": slack}


def parse_entry(line, edges, text_start, where):
    entry = {"fanout": None, "cap": None, "slew": None, "delay": None, "time": None,
             "edge": None, "pin": None, "kind": None, "text": None}
    for found in re.finditer(r"\S+", line[:text_start]):
        field = edges.get(found.end())
        if field is None or not re.fullmatch(NUMBER, found[0]):
            raise Refusal(f"unparsed line in {where}: '{line}'")
        entry[field.lower()] = float(found[0])
    rest = line[text_start:].strip()
    edge = re.match(r"([\^v]) ", rest)
    if edge:
        entry["edge"], rest = edge[1], rest[2:]
    pin = re.fullmatch(r"(\S+) \(([^()\s]+)\)", rest)
    if pin and (pin[2] == "net") != bool(edge):
        entry["pin"], entry["kind"] = pin.groups()
    elif re.fullmatch(r"[a-z][\w ]*(?:\([\w ]+\))?", rest):
        entry["text"] = rest
    else:
        raise Refusal(f"unparsed line in {where}: '{line}'")
    return entry


def summary_value(summary, prefix, pattern, path):
    lines = [line for line in summary["lines"] if line.startswith(prefix)]
    if len(lines) != 1:
        raise Refusal(f"{path} has {len(lines)} '{prefix}' lines, not one")
    found = re.fullmatch(prefix + pattern, lines[0])
    if not found:
        raise Refusal(f"unparsed line in {path}: '{lines[0]}'")
    return found


def corner_role(summary, check, corner, role, path):
    lines = summary["lines"]
    heads = [index for index, line in enumerate(lines) if line.startswith(f"worst {check} slack {corner}: ")]
    if len(heads) != 1:
        raise Refusal(f"{path} has {len(heads)} 'worst {check} slack {corner}' lines, not one")
    index = heads[0] + 1
    while index < len(lines) and lines[index].startswith("  "):
        found = re.fullmatch(rf"  {role}: ({NUMBER}) ns at (\S+)", lines[index])
        if found:
            return found
        index += 1
    raise Refusal(f"{path} names no worst {role} endpoint under 'worst {check} slack {corner}'")


def section(sections, check, corner, path):
    if (check, corner) not in sections:
        raise Refusal(f"{path} has no section '## {check} at {corner}'")
    return sections[(check, corner)]


# Area and utilisation

def check_area(report, sizes):
    print("utilisation and area", flush=True)
    hand = 0.0
    for cell, count in report["cells"].items():
        if cell not in sizes:
            raise Refusal(f"no LEF size of {cell}, which the flow report counts")
        width, height = sizes[cell]
        if cell == "FILL":
            continue
        hand += count * width * height
        print(f"  {cell}: {count} x {width:g} x {height:g} um = {count * width * height:.4f} um2", flush=True)
    reported = report["area"][0]
    compare("cell area without FILL", reported, hand, "um2", abs(reported - hand) <= AREA_BAR + SLACK,
            f"{AREA_BAR} um2")

    width, height = report["core"]
    utilisation = 100 * hand / (width * height)
    reported = report["utilisation"][0]
    print(f"  core {width:g} x {height:g} um = {width * height:.4f} um2", flush=True)
    compare("utilisation", reported, utilisation, "%", abs(reported - utilisation) <= UTILISATION_BAR + SLACK,
            f"{UTILISATION_BAR} percentage point")


# Wire length

def routed_length(path):
    text = read_text(path, "DEF")
    start = re.search(r"^NETS \d+ ;$", text, re.M)
    end = re.search(r"^END NETS$", text, re.M)
    if not start or not end or end.start() < start.end():
        raise Refusal(f"{path} has no NETS section")
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;$", text, re.M)
    if not units:
        raise Refusal(f"{path} has no UNITS DISTANCE MICRONS line")

    # Sum each routed segment's length, point to point; a '*' repeats the point before
    total = 0
    segments = 0
    body = text[start.end():end.start()]
    for statement in re.finditer(r"\+ ROUTED (.*?)(?=\+ (?!ROUTED)[A-Z]|;)", body, re.S):
        for part in re.split(r"\bNEW\b", statement[1]):
            fields = part.split()
            if not fields:
                raise Refusal(f"{path} holds an empty routed segment")
            points = re.findall(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)", part)
            previous = None
            for x, y in points:
                try:
                    if previous is None:
                        point = (int(x), int(y))
                    else:
                        point = (previous[0] if x == "*" else int(x), previous[1] if y == "*" else int(y))
                except ValueError:
                    raise Refusal(f"{path} holds a routed point ({x} {y}) that is not a number")
                if previous is not None:
                    total += abs(point[0] - previous[0]) + abs(point[1] - previous[1])
                previous = point
            segments += 1
    if segments == 0:
        raise Refusal(f"{path} holds no routed segment")
    return total / int(units[1]), segments


def check_wire_length(report, block):
    print("wire length", flush=True)
    hand, segments = routed_length(block / "6_final.def")
    print(f"  {segments} routed segments in {block / '6_final.def'}", flush=True)
    reported = report["wire"][0]
    compare("wire length", reported, hand, "um", abs(reported - hand) <= WIRE_LENGTH_BAR + SLACK,
            f"{WIRE_LENGTH_BAR:g} um, the report's rounding")


# Cell delays

def check_delay(title, reported, hand):
    agrees = abs(reported - hand) <= max(DELAY_BAR * hand, DELAY_FLOOR) + SLACK
    compare(title, reported, hand, "ns", agrees, f"{DELAY_BAR:.0%} or {DELAY_FLOOR * 1000:g} ps")


def pin_direction(library, cell, pin):
    group = one_subgroup(liberty_cell(library, cell), "pin", pin, f"cell {cell} in {library['path'].name}")
    return group["attributes"].get("direction")


def instance_of(entry):
    return entry["pin"].rsplit("/", 1)[0]


def spef_pin(pin):
    return pin.replace("/", ":") if "/" in pin else pin


def report_load(entries, index):
    if entries[index]["cap"] is not None:
        return entries[index]["cap"]
    if index + 1 < len(entries) and entries[index + 1]["kind"] == "net" and entries[index + 1]["cap"] is not None:
        return entries[index + 1]["cap"]
    raise Refusal(f"the path shows no load cap at {entries[index]['pin']}")


def check_load(design, entries, index):
    """Compare the report's load at a driver with the SPEF's caps and the loads' Liberty caps"""
    output = entries[index]
    net = net_of_pin(design["nets"], spef_pin(output["pin"]), "O")
    caps, _ = net_caps(net, design, "ss", output["edge"])
    hand = sum(caps.values())
    reported = report_load(entries, index)
    compare(f"load at {output['pin']} (net {net['name']})", reported, hand, "pF",
            abs(reported - hand) <= CAP_ROUNDING + SLACK, f"{CAP_ROUNDING} pF, the report's rounding")
    return hand, reported


def table_delay(design, cell, input_pin, output_pin, input_edge, output_edge, timing_types, slew, loads):
    library = design["liberty"]["ss"]
    arc, kind, slew_axis, load_axis, rows = arc_table(library, cell, input_pin, output_pin, output_edge, timing_types)
    sense = arc["attributes"].get("timing_sense")
    where = f"{cell} {input_pin} to {output_pin}"
    if "combinational" in timing_types:
        if sense == "positive_unate" and input_edge != output_edge \
                or sense == "negative_unate" and input_edge == output_edge:
            raise Refusal(f"{where}: edge {output_edge} after {input_edge} through a {sense} arc")
        if sense not in ("positive_unate", "negative_unate"):
            raise Refusal(f"{where}: a {sense} arc, which leaves the output edge open")
    # Look up at the SPEF's load
    # The report rounds the load to 1 fF, which on a lightly loaded gate moves the delay by more
    # than the bar, so the table is read at the load summed from the SPEF.
    load, reported = loads
    delay = interpolate(slew_axis, load_axis, rows, slew, load)
    print(f"  {kind} of {where} in {library['path'].name} at slew {slew:.3f} ns: {delay:.5f} ns at the SPEF's "
          f"{load:.5f} pF, {interpolate(slew_axis, load_axis, rows, slew, reported):.5f} ns at the report's "
          f"{reported:.3f} pF", flush=True)
    return delay


def stage_title(output, cell, input_pin):
    instance, output_pin = output["pin"].rsplit("/", 1)
    edge = "rise" if output["edge"] == "^" else "fall"
    return f"{cell} {instance} {input_pin} to {output_pin} {edge} at ss"


def check_cell_delays(design, summary, sections, path):
    print("cell delays on the worst register-to-register setup path at ss", flush=True)
    flop = "rising edge-triggered flip-flop"
    candidates = [candidate for candidate in section(sections, "setup", "ss", path)
                  if candidate["heading"]["Startpoint"].endswith(f"({flop} clocked by clk)")
                  and candidate["heading"]["Endpoint"].endswith(f"({flop} clocked by clk)")]
    if not candidates:
        raise Refusal(f"{path} '## setup at ss' has no register-to-register path")
    worst = min(candidates, key=lambda candidate: candidate["slack"])
    if worst["heading"]["Corner"] != "ss":
        raise Refusal(f"the path in {path} '## setup at ss' is at corner {worst['heading']['Corner']}")

    # Check that it ends at the worst setup endpoint at ss
    found = corner_role(summary, "setup", "ss", "setup", path)
    start = worst["heading"]["Startpoint"].split()[0]
    end = worst["heading"]["Endpoint"].split()[0]
    if abs(float(found[1]) - worst["slack"]) > 0.0005 or found[2].rsplit("/", 1)[0] != end:
        raise Refusal(f"the worst register path in {path} ends at {end} with {worst['slack']} ns, "
                      f"and the summary names {found[2]} with {found[1]} ns")
    print(f"  path from {start} to {end}, slack {worst['slack']:.3f} ns", flush=True)

    # Find the launching flip-flop's clock pin and output
    library = design["liberty"]["ss"]
    entries = [entry for entry in worst["entries"] if entry["pin"]]
    own = [index for index, entry in enumerate(entries) if entry["kind"] != "net" and instance_of(entry) == start]
    if len(own) != 2 or own[1] != own[0] + 1:
        raise Refusal(f"the path from {start} shows {len(own)} pins of it, not its clock pin and then its output")
    clock, output = entries[own[0]], entries[own[1]]
    cell = output["kind"]
    clock_pin, output_pin = clock["pin"].rsplit("/", 1)[1], output["pin"].rsplit("/", 1)[1]
    if clock["kind"] != cell or pin_direction(library, cell, output_pin) != "output":
        raise Refusal(f"{output['pin']} of the path is not an output of {cell}")
    if clock["slew"] is None or output["delay"] is None:
        raise Refusal(f"the path lacks the slew at {clock['pin']} or the delay at {output['pin']}")
    timing_type = "rising_edge" if clock["edge"] == "^" else "falling_edge"

    # Compare the flip-flop's delay
    load = check_load(design, entries, own[1])
    hand = table_delay(design, cell, clock_pin, output_pin, clock["edge"], output["edge"], (timing_type,),
                       clock["slew"], load)
    check_delay(stage_title(output, cell, clock_pin), output["delay"], hand)

    # Compare the first gate, and the first NAND2_S1 when that is not it
    gates = [index for index in range(own[1] + 1, len(entries))
             if entries[index]["kind"] not in ("net", "in", "out")
             and pin_direction(library, entries[index]["kind"], entries[index]["pin"].rsplit("/", 1)[1]) == "output"]
    if not gates:
        raise Refusal(f"the path from {start} passes no gate after the flip-flop")
    chosen = gates[:1]
    nand = [index for index in gates if entries[index]["kind"] == "NAND2_S1"]
    if nand and nand[0] != gates[0]:
        chosen.append(nand[0])
    for index in chosen:
        check_gate(design, entries, index)


def check_gate(design, entries, index):
    output = entries[index]
    instance, output_pin = output["pin"].rsplit("/", 1)
    cell = output["kind"]
    before = index - 1
    while entries[before]["kind"] == "net":
        before -= 1
    previous = entries[before]
    if previous["slew"] is None or output["delay"] is None or previous["edge"] is None:
        raise Refusal(f"the path lacks the slew or edge at {previous['pin']} or the delay at {output['pin']}")
    load = check_load(design, entries, index)

    if instance_of(previous) == instance:
        # Take the shown input pin
        input_pin = previous["pin"].rsplit("/", 1)[1]
        wire = 0.0
        note = f"input pin {previous['pin']} shown, so the line's delay is the cell's alone"
    else:
        # Find the input pin on the driving net
        net = net_of_pin(design["nets"], spef_pin(previous["pin"]), "O")
        inputs = [pin.rsplit(":", 1)[1] for pin, (direction, _) in net["pins"].items()
                  if direction == "I" and pin.rsplit(":", 1)[0] == instance]
        if len(inputs) != 1:
            raise Refusal(f"{instance} has {len(inputs)} pins on the net {net['name']} of {previous['pin']}, not one")
        input_pin = inputs[0]

        # Take out the wire before the gate
        # The input pin is not shown, so the line's delay holds the wire from the driver too. The
        # driver's ramp is far slower than the net's Elmore constant, which then is the wire's delay.
        wire, _, _ = elmore(net, design, "ss", previous["edge"], spef_pin(previous["pin"]), f"{instance}:{input_pin}")
        if wire > WIRE_SHARE * previous["slew"]:
            raise Refusal(f"the wire from {previous['pin']} to {instance}/{input_pin} has an Elmore constant of "
                          f"{wire * 1000:.1f} ps, too large against the slew of {previous['slew']} ns to stand "
                          f"for its delay")
        note = (f"input {instance}/{input_pin} not shown: the line's {output['delay']:.3f} ns less "
                f"{wire * 1000:.2f} ps of Elmore wire delay from {previous['pin']}, at its slew")
    print(f"  {note}", flush=True)
    hand = table_delay(design, cell, input_pin, output_pin, previous["edge"], output["edge"], ("combinational",),
                       previous["slew"], load)
    check_delay(stage_title(output, cell, input_pin), output["delay"] - wire, hand)


# Clock net

def check_clock(design, summary, sections, path):
    print("clock net clk at tt", flush=True)
    found = summary_value(summary, "clock arrival tt: ", rf"least ({NUMBER}) ns at (\S+), greatest ({NUMBER}) ns "
                          rf"at (\S+), spread ({NUMBER}) ns over \d+ of \d+ flip-flop clock pins", path)
    arrival, pin = float(found[3]), found[4]
    net = design["nets"].get("clk")
    if net is None:
        raise Refusal("the SPEF has no net clk")
    if net["pins"].get("clk", (None,))[0] != "I":
        raise Refusal("the SPEF net clk is not driven by its port clk")

    # Compare the latest arrival
    constant, total, wire = elmore(net, design, "tt", "^", "clk", spef_pin(pin))
    print(f"  Elmore constant from clk to {pin}: {constant * 1000:.2f} ps, times ln 2 for the 50% delay",
          flush=True)
    hand = STEP_FACTOR * constant
    bar = ARRIVAL_BAR * hand + TIME_ROUNDING
    compare(f"clock arrival at {pin}", arrival, hand, "ns", abs(arrival - hand) <= bar + SLACK,
            f"{ARRIVAL_BAR:.0%} and the report's {TIME_ROUNDING * 1000:g} ps rounding")
    if hand <= bar:
        print(f"  the arrival is too small for this to catch a factor of 2; the clock net's load below "
              f"stands for it", flush=True)

    # Compare the clock net's load
    loads = []
    for check in ("setup", "hold"):
        for candidate in section(sections, check, "tt", path):
            loads += [entry["cap"] for entry in candidate["entries"]
                      if entry["pin"] == "clk" and entry["kind"] == "in" and entry["cap"] is not None]
    if not loads:
        raise Refusal(f"{path} shows no load cap at the port clk at tt")
    if max(loads) - min(loads) > 0.0015:
        raise Refusal(f"{path} shows loads from {min(loads)} to {max(loads)} pF at the port clk at tt")
    compare("wire cap of clk in the SPEF against its *D_NET total", net["total"], wire, "pF",
            abs(net["total"] - wire) <= 1e-6, "1e-06 pF")
    compare("load at clk (net clk)", loads[0], total, "pF", abs(loads[0] - total) <= CAP_ROUNDING + SLACK,
            f"{CAP_ROUNDING} pF, the report's rounding")


def main():
    parser = argparse.ArgumentParser(description="Compare the block's reported figures with hand calculations.")
    parser.add_argument("block", nargs="?", default="build/block", type=Path)
    parser.add_argument("--lef", default=REPOSITORY / "lef", type=Path)
    arguments = parser.parse_args()
    block = arguments.block
    timing = block / "timing.txt"
    try:
        # Read the inputs
        print(f"reading {block / 'report.txt'} and {arguments.lef}", flush=True)
        report = read_report(block / "report.txt")
        sizes = read_lef(arguments.lef)
        print(f"reading {timing}", flush=True)
        summary, sections = parse_timing(timing)
        design = {"liberty": {}}
        for corner in ("tt", "ss"):
            found = summary_value(summary, f"liberty {corner}: ", r"(\S+)", timing)
            print(f"reading {found[1]}", flush=True)
            design["liberty"][corner] = parse_liberty(Path(found[1]))
        print(f"reading {block / '6_final.spef'}", flush=True)
        design["nets"], design["ports"] = parse_spef(block / "6_final.spef")
        found = summary_value(summary, "sdc: ", r"(\S+)", timing)
        print(f"reading the port loads in {found[1]}", flush=True)
        design["port loads"] = read_port_loads(Path(found[1]), design["ports"])

        # Compare the figures
        check_area(report, sizes)
        check_wire_length(report, block)
        check_cell_delays(design, summary, sections, timing)
        check_clock(design, summary, sections, timing)
    except Refusal as refusal:
        print(f"hand check: {refusal}", file=sys.stderr)
        return 1
    if misses:
        print(f"hand check: {len(misses)} of the figures miss their hand calculation", flush=True)
        return 1
    print("hand check: every figure agrees with its hand calculation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
