#!/usr/bin/env python3
"""Types a flat gate-level Verilog netlist from the flow into an ngspice subcircuit of the kit's standard cells."""

import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
LEFT_OUT = ("sg13g2_fill_*",)
SCALE = {"F": 1e-15, "P": 1e-12, "N": 1e-9, "U": 1e-6, "M": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


# Verilog

TOKEN = re.compile(r"\\(\S+)\s|([A-Za-z_][A-Za-z0-9_$]*)|(\[\s*\d+\s*(?::\s*\d+\s*)?\])|(\d+'[bBhHdD][0-9a-fA-FxXzZ_]+)"
                   r"|(\S)")


def tokens(statement):
    found = []
    for match in TOKEN.finditer(statement + " "):
        escaped, word, index, constant, symbol = match.groups()
        if escaped is not None:
            found.append(("name", escaped))
        elif word is not None:
            found.append(("name", word))
        elif index is not None:
            found.append(("index", index.replace(" ", "")))
        elif constant is not None:
            found.append(("constant", constant))
        else:
            found.append(("symbol", symbol))
    return found


def bits(index):
    """The bit numbers of a range such as [3:0], in ascending order."""
    numbers = [int(value) for value in re.findall(r"\d+", index)]
    low, high = min(numbers), max(numbers)
    return list(range(low, high + 1))


def parse_verilog(text):
    """The one module of a flat structural netlist: its ports bit by bit and its cell instances."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"the netlist holds {len(modules)} modules, not one flat module")
    statements = [part.strip() for part in modules[0].split(";")]
    header = tokens(statements[0])
    if not header or header[0][0] != "name":
        raise NetlistError("the module has no name")
    module = Module(header[0][1])
    declared = {}
    for statement in statements[1:]:
        if not statement:
            continue
        words = tokens(statement)
        keyword = words[0][1]
        if keyword in ("input", "output", "inout", "wire"):
            index = words[1][1] if len(words) > 1 and words[1][0] == "index" else None
            names = [value for kind, value in words[1:] if kind == "name"]
            for name in names:
                expanded = [f"{name}[{bit}]" for bit in bits(index)] if index else [name]
                if keyword != "wire":
                    module.ports += expanded
                    module.directions.update({bit: keyword for bit in expanded})
                declared.update({bit: True for bit in expanded})
        elif keyword == "assign":
            raise NetlistError(f"assign statements are not supported: {statement[:60]}")
        else:
            module.instances.append(parse_instance(words, statement))
    if not module.ports:
        raise NetlistError("the module declares no ports")
    return module


def parse_instance(words, statement):
    if len(words) < 4 or words[0][0] != "name" or words[1][0] != "name" or words[2] != ("symbol", "("):
        raise NetlistError(f"unparsed statement: {statement[:60]}")
    master, name = words[0][1], words[1][1]
    pins = {}
    position = 3
    while position < len(words) and words[position] != ("symbol", ")"):
        if words[position] == ("symbol", ","):
            position += 1
            continue
        if words[position] != ("symbol", ".") or words[position + 1][0] != "name" \
                or words[position + 2] != ("symbol", "("):
            raise NetlistError(f"instance {name} connects a pin by position or is garbled")
        pin = words[position + 1][1]
        position += 3
        net = None
        if words[position][0] == "constant":
            raise NetlistError(f"instance {name} ties {pin} to a constant; the flow should use a tie cell")
        if words[position][0] == "name":
            net = words[position][1]
            position += 1
            if words[position][0] == "index":
                net += words[position][1]
                position += 1
        if words[position] != ("symbol", ")"):
            raise NetlistError(f"instance {name} pin {pin} is garbled")
        position += 1
        pins[pin] = net
    if position >= len(words):
        raise NetlistError(f"instance {name} is not closed")
    return master, name, pins


# kit cells and parasitics

def read_subcircuits(text):
    """Pin order of every subcircuit in a SPICE library."""
    found = {}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt":
            found[parts[1]] = [pin for pin in parts[2:] if "=" not in pin]
    if not found:
        raise NetlistError("the cell library holds no subcircuit")
    return found


def read_outputs(text):
    """Output pins of every cell of a Liberty file."""
    found = {}
    for chunk in re.split(r"\bcell\s*\(", text)[1:]:
        name = re.match(r"\s*\"?([\w$]+)", chunk)
        if name:
            found[name.group(1)] = set(re.findall(
                r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?\bdirection\s*:\s*\"?output\b", chunk))
    if not found:
        raise NetlistError("the Liberty file holds no cell")
    return found


def read_spef_caps(text):
    """Total capacitance (F) of each net of a SPEF file, by its unescaped name."""
    unit = re.search(r"(?m)^\*C_UNIT\s+([\d.eE+-]+)\s+([FPNUM]?)F\s*$", text)
    if not unit:
        raise NetlistError("the SPEF file has no *C_UNIT line")
    scale = float(unit.group(1)) * SCALE[unit.group(2).upper()]
    names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1])) \
        if "*NAME_MAP" in text else {}
    caps = {}
    for net, total in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)\s*$", text):
        name = names.get(net, net).replace("\\", "")
        try:
            caps[name] = float(total) * scale
        except ValueError as error:
            raise NetlistError(f"the SPEF total of {name} is not a number: {total}") from error
    if not caps:
        raise NetlistError("the SPEF file holds no *D_NET")
    return caps


# SPICE

def node(name):
    name = re.sub(r"[^a-z0-9_]", "_", name.lower().replace("]", "")).strip("_")
    return name if name[:1].isalpha() else "n" + name


def convert(verilog, cells, outputs, caps=None, left_out=LEFT_OUT, source="the flow"):
    """The subcircuit text, its pin list and the counts of cells typed and left out."""
    module = parse_verilog(verilog)
    nodes = {}
    owners = {}

    def net_node(net):
        if net not in nodes:
            name = node(net)
            if name in owners or name in ("vdd", "vss", "0"):
                raise NetlistError(f"nets {owners.get(name, name)} and {net} both become node {name}")
            owners[name] = net
            nodes[net] = name
        return nodes[net]

    pins = [net_node(port) for port in module.ports]
    lines = []
    typed, skipped, floating = {}, {}, 0
    for master, name, connections in module.instances:
        if any(fnmatch.fnmatch(master, pattern) for pattern in left_out):
            skipped[master] = skipped.get(master, 0) + 1
            continue
        if master not in cells:
            raise NetlistError(f"instance {name} is a {master}, which the cell library lacks")
        order = cells[master]
        extra = set(connections) - set(order)
        if extra:
            raise NetlistError(f"instance {name} connects {sorted(extra)}, which {master} lacks")
        row = []
        for pin in order:
            if pin in SUPPLIES:
                row.append(pin)
            elif pin not in connections and pin not in outputs.get(master, ()):
                raise NetlistError(f"instance {name} leaves input {pin} of {master} open")
            elif connections.get(pin) is None:
                floating += 1
                row.append(f"nc_{floating}")
            else:
                row.append(net_node(connections[pin]))
        lines.append(f"x{node(name)} " + " ".join(row) + f" {master}")
        typed[master] = typed.get(master, 0) + 1
    if len({line.split()[0] for line in lines}) != len(lines):
        raise NetlistError("two instance names become the same SPICE name")

    loads = []
    if caps is not None:
        unknown = sorted(set(caps) - set(nodes))
        if unknown:
            raise NetlistError(f"the SPEF file names nets the netlist lacks: {unknown[:5]}")
        for net, value in sorted(caps.items()):
            if value > 0:
                loads.append(f"xw_{nodes[net]} {nodes[net]} VSS cparasitic c={value * 1e15:.4g}f")

    count = sum(typed.values())
    left = ", ".join(f"{number} {master}" for master, number in sorted(skipped.items())) or "none"
    text = [f"* {module.name} routed, written by flow/verilog_to_spice.py from {source}; do not edit",
            f"* {count} cells; left out: {left}",
            f".subckt {module.name} " + " ".join(pins + list(SUPPLIES)),
            *lines]
    if loads:
        text += ["", "* wire loads", *loads]
    text += [f".ends {module.name}", ""]
    return "\n".join(text), pins, typed, skipped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("--cells", required=True, help="SPICE library of the kit's standard cells")
    parser.add_argument("--liberty", required=True, help="Liberty file of the same cells, for their output pins")
    parser.add_argument("--spef", help="parasitics of the routed nets, lumped to VSS as wire loads")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args(argv)
    try:
        caps = read_spef_caps(Path(options.spef).read_text()) if options.spef else None
        text, _, typed, skipped = convert(Path(options.verilog).read_text(),
                                          read_subcircuits(Path(options.cells).read_text()),
                                          read_outputs(Path(options.liberty).read_text()), caps,
                                          source=Path(options.verilog).name)
        Path(options.output).write_text(text)
    except (NetlistError, OSError) as error:
        sys.exit(f"verilog_to_spice.py: {error}")
    print(f"cells = {sum(typed.values())}")
    print(f"left_out = {sum(skipped.values())}")


if __name__ == "__main__":
    main()
