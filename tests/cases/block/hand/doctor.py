#!/usr/bin/env python3
# Doctored copies of the block's reports

import math
import re
import shutil
import sys
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class DoctorError(Exception):
    pass


def hand_value(output, title):
    found = re.search(rf"^{re.escape(title)}: report ({NUMBER}) \S+, hand ({NUMBER}) ", output, re.M)
    if not found:
        raise DoctorError(f"the passing run prints no comparison '{title}'")
    return float(found[1]), float(found[2])


def stage(output, which):
    """Title and output pin of the flip-flop's, the first gate's or the first NAND2_S1's delay"""
    stages = re.findall(r"^((\S+) (\S+) \S+ to (\S+) (?:rise|fall) at ss): report ", output, re.M)
    if which == "NAND2_S1":
        stages = [found for found in stages[1:] if found[1] == which]
    else:
        stages = stages[["flip-flop", "gate"].index(which):]
    if not stages:
        raise DoctorError(f"the passing run compares no {which} delay")
    return stages[0][0], f"{stages[0][2]}/{stages[0][3]}"


def rounded_up(value, digits):
    return f"{math.ceil(value * 10 ** digits + 0.01) / 10 ** digits:.{digits}f}"


def replace_once(text, old, new, where):
    if text.count(old) < 1:
        raise DoctorError(f"no '{old}' in {where}")
    return text.replace(old, new, 1)


def section_span(lines, heading):
    starts = [index for index, line in enumerate(lines) if line == heading]
    if len(starts) != 1:
        raise DoctorError(f"{len(starts)} sections '{heading}'")
    end = starts[0] + 1
    while end < len(lines) and not lines[end].startswith("## "):
        end += 1
    return starts[0], end


def set_field(lines, heading, pin, field, text, every=False):
    """Put text in one column of the path line of pin, right-aligned as the report prints it"""
    start, end = section_span(lines, heading)
    found = [index for index in range(start, end) if re.search(rf" [\^v] {re.escape(pin)} \(", lines[index])]
    if not found:
        raise DoctorError(f"no line of {pin} in '{heading}'")
    for index in found if every else found[:1]:
        header = next(lines[row] for row in range(index, start, -1) if lines[row].lstrip().startswith("Fanout"))
        column = re.search(rf"\b{field}\b", header).end()
        line = lines[index]
        token = re.search(r"\S+$", line[:column])
        head = line[:token.start()].rstrip() if token else ""
        if not token or line[column:column + 1] not in (" ", "") or len(text) >= column - len(head):
            raise DoctorError(f"no room for {text} as the {field} of {pin} in '{heading}'")
        lines[index] = head + text.rjust(column - len(head)) + line[column:]


def main():
    if len(sys.argv) != 5:
        print(f"usage: {sys.argv[0]} BLOCK_FOLDER PASSING_OUTPUT CASE_FOLDER CASE", file=sys.stderr)
        return 2
    block, passing, folder, case = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]
    repository = Path(__file__).resolve().parents[4]
    output = passing.read_text()

    # Copy the real files
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("report.txt", "timing.txt", "6_final.spef", "6_final.def"):
        shutil.copy(block / name, folder / name)
    shutil.copytree(repository / "lef", folder / "lef")
    report = folder / "report.txt"
    timing = folder / "timing.txt"
    spef = folder / "6_final.spef"
    routes = folder / "6_final.def"
    text = {path: path.read_text() for path in (report, timing, spef, routes)}
    lines = text[timing].splitlines()

    def liberty_copy(corner):
        found = re.search(rf"^liberty {corner}: (\S+)$", text[timing], re.M)
        copy = folder / Path(found[1]).name
        shutil.copy(found[1], copy)
        text[timing] = text[timing].replace(found[0], f"liberty {corner}: {copy}")
        return copy

    # Area and utilisation
    if case == "area_doubled":
        reported, _ = hand_value(output, "cell area without FILL")
        text[report] = replace_once(text[report], f"FILL: {reported:.2f} um2", f"FILL: {2 * reported:.2f} um2", report)
    elif case == "area_past":
        reported, hand = hand_value(output, "cell area without FILL")
        text[report] = replace_once(text[report], f"FILL: {reported:.2f} um2", f"FILL: {hand + 0.011:.3f} um2", report)
    elif case == "lef_doubled":
        path = folder / "lef" / "DFFR_S1.lef"
        path.write_text(re.sub(rf"SIZE ({NUMBER}) BY", lambda size: f"SIZE {2 * float(size[1]):g} BY", path.read_text()))
    elif case == "utilisation_doubled":
        found = re.search(rf"^utilisation: ({NUMBER})%$", text[report], re.M)
        text[report] = text[report].replace(found[0], f"utilisation: {2 * float(found[1]):.1f}%")
    elif case == "utilisation_past":
        _, hand = hand_value(output, "utilisation")
        found = re.search(rf"^utilisation: ({NUMBER})%$", text[report], re.M)
        text[report] = text[report].replace(found[0], f"utilisation: {hand + 0.101:.4f}%")
    elif case == "report_missing":
        report.unlink()
        del text[report]
    elif case == "report_garbled":
        text[report] = re.sub(r"^cells NAND2_S1: (\d+)$", r"cells NAND2_S1 \1", text[report], count=1, flags=re.M)
    elif case == "lef_missing":
        (folder / "lef" / "NAND2_S1.lef").unlink()
    elif case == "lef_garbled":
        path = folder / "lef" / "NAND2_S1.lef"
        path.write_text(re.sub(r"SIZE (\S+) BY \S+ ;", r"SIZE \1 BY ;", path.read_text()))

    # Wire length
    elif case == "wire_doubled":
        found = re.search(rf"^wire length: ({NUMBER}) um$", text[report], re.M)
        text[report] = text[report].replace(found[0], f"wire length: {2 * float(found[1]):g} um")
    elif case == "wire_past":
        _, hand = hand_value(output, "wire length")
        found = re.search(rf"^wire length: ({NUMBER}) um$", text[report], re.M)
        text[report] = text[report].replace(found[0], f"wire length: {hand + 1.01:.2f} um")
    elif case == "def_without_nets":
        text[routes] = re.sub(r"^NETS \d+ ;$(?:\n.*)*?^END NETS$\n", "", text[routes], flags=re.M)
    elif case == "def_point_garbled":
        text[routes] = re.sub(r"(\+ ROUTED \S+ \( )(\d+)", r"\1x\2", text[routes], count=1)

    # Cell delays
    elif case in ("clk_to_q_doubled", "clk_to_q_edge_swapped", "clk_to_q_past"):
        title, pin = stage(output, "flip-flop")
        reported, hand = hand_value(output, title)
        if case == "clk_to_q_doubled":
            set_field(lines, "## setup at ss", pin, "Delay", f"{2 * reported:.3f}")
        elif case == "clk_to_q_past":
            set_field(lines, "## setup at ss", pin, "Delay", rounded_up(hand + max(0.01 * hand, 0.001), 3))
        else:
            start, end = section_span(lines, "## setup at ss")
            index = next(row for row in range(start, end) if f" ^ {pin} (" in lines[row])
            lines[index] = lines[index].replace(f" ^ {pin} (", f" v {pin} (")
        text[timing] = "\n".join(lines) + "\n"
    elif case in ("gate_past", "nand_past"):
        title, pin = stage(output, "gate" if case == "gate_past" else "NAND2_S1")
        _, hand = hand_value(output, title)
        wire = re.search(rf"^  input {re.escape(pin.split('/')[0])}/\S+ not shown: the line's \S+ ns less ({NUMBER}) ps",
                         output, re.M)
        share = float(wire[1]) / 1000 if wire else 0.0
        set_field(lines, "## setup at ss", pin, "Delay", rounded_up(hand + max(0.01 * hand, 0.001) + share, 3))
        text[timing] = "\n".join(lines) + "\n"
    elif case == "load_past":
        _, pin = stage(output, "flip-flop")
        titles = [line.split(": report")[0] for line in output.splitlines() if line.startswith(f"load at {pin} ")]
        if not titles:
            raise DoctorError(f"the passing run compares no load at {pin}")
        _, hand = hand_value(output, titles[0])
        set_field(lines, "## setup at ss", pin, "Cap", rounded_up(hand + 0.0005, 4))
        text[timing] = "\n".join(lines) + "\n"
    elif case == "timing_missing":
        timing.unlink()
        del text[timing]
    elif case == "section_missing":
        start, end = section_span(lines, "## setup at ss")
        del lines[start:end]
        text[timing] = "\n".join(lines) + "\n"
    elif case == "path_garbled":
        _, pin = stage(output, "flip-flop")
        start, end = section_span(lines, "## setup at ss")
        index = next(row for row in range(start, end) if f" {pin} (" in lines[row])
        lines[index] = re.sub(r"(\d)\.(\d)(\d\d) ", r"\1.\2x\3 ", lines[index], count=1)
        text[timing] = "\n".join(lines) + "\n"
    elif case == "liberty_missing":
        text[timing] = re.sub(r"^liberty ss: (\S+)$", rf"liberty ss: {folder}/missing.lib", text[timing], flags=re.M)
    elif case in ("liberty_garbled", "arc_missing", "table_missing"):
        title, _ = stage(output, "gate" if case == "table_missing" else "flip-flop")
        cell, _, input_pin, _, output_pin, edge = title.split()[:6]
        copy = liberty_copy("ss")
        library = copy.read_text()
        arc = library.index(f'related_pin : "{input_pin}";',
                            library.index(f"pin ({output_pin})", library.index(f"cell ({cell})")))
        table = library.index(f"cell_{edge} (", arc)
        if case == "arc_missing":
            library = library[:arc] + f'related_pin : "{input_pin}X";' + library[library.index(";", arc) + 1:]
        elif case == "table_missing":
            library = library[:table] + f"cell_{edge}_gone (" + library[table + len(f"cell_{edge} ("):]
        else:
            row = re.compile(r'"(\d+\.\d+), ').search(library, library.index("values (", table))
            library = library[:row.start()] + f'"{row[1]} 1.7, ' + library[row.end():]
        copy.write_text(library)
    elif case == "spef_missing":
        spef.unlink()
        del text[spef]
    elif case == "spef_garbled":
        resistor = re.compile(rf"^\*RES\n(\d+ \S+ \S+) {NUMBER} *$", re.M).search(text[spef])
        text[spef] = text[spef][:resistor.start(1)] + resistor[1] + text[spef][resistor.end():]
    elif case == "sdc_missing":
        text[timing] = re.sub(r"^sdc: \S+$", f"sdc: {folder}/missing.sdc", text[timing], flags=re.M)

    # Clock net
    elif case in ("clock_arrival_doubled", "clock_arrival_past"):
        found = re.search(rf"^(clock arrival tt: least {NUMBER} ns at \S+, greatest )({NUMBER})( ns at (\S+),)",
                          text[timing], re.M)
        reported, hand = hand_value(output, f"clock arrival at {found[4]}")
        value = f"{2 * reported:.3f}" if case == "clock_arrival_doubled" else rounded_up(1.1 * hand + 0.0005, 3)
        text[timing] = text[timing].replace(found[0], found[1] + value + found[3])
    elif case == "clock_rc_hundredth":
        found = re.search(r"^\*NAME_MAP$(?:\n.*)*?^(\*\d+) clk$", text[spef], re.M)
        start = text[spef].index("*RES\n", text[spef].index(f"*D_NET {found[1]} "))
        end = text[spef].index("*END", start)
        block = re.sub(rf"^(\d+ \S+ \S+) ({NUMBER}) *$", lambda line: f"{line[1]} {float(line[2]) / 100:.6g}",
                       text[spef][start:end], flags=re.M)
        text[spef] = text[spef][:start] + block + text[spef][end:]
    elif case == "clock_line_missing":
        text[timing] = re.sub(r"^clock arrival tt: .*\n", "", text[timing], flags=re.M)
    elif case == "clock_line_garbled":
        text[timing] = re.sub(r"^(clock arrival tt: .*greatest \S+) ns", r"\1ns", text[timing], flags=re.M)
    elif case == "clock_load_past":
        _, hand = hand_value(output, "load at clk (net clk)")
        for heading in ("## setup at tt", "## hold at tt"):
            set_field(lines, heading, "clk", "Cap", rounded_up(hand + 0.0005, 4), every=True)
        text[timing] = "\n".join(lines) + "\n"
    elif case == "dnet_total_past":
        found = re.search(rf"^\*NAME_MAP$(?:\n.*)*?^(\*\d+) clk$", text[spef], re.M)
        total = re.search(rf"^\*D_NET {re.escape(found[1])} ({NUMBER})$", text[spef], re.M)
        text[spef] = text[spef].replace(total[0], f"*D_NET {found[1]} {float(total[1]) + 2e-6:.7g}")
    else:
        raise DoctorError(f"no case {case}")

    for path, content in text.items():
        if content != path.read_text():
            path.write_text(content)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DoctorError, OSError) as error:
        print(f"doctor: {error}", file=sys.stderr)
        sys.exit(1)
