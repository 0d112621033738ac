#!/usr/bin/env python3
# ============================================================================
# verilog_to_spice.py  types a gate netlist out as SPICE
# ============================================================================
"""Types a structural Verilog netlist of standard cells out as a SPICE
subcircuit of the same cells.

The input is the flat netlist that Yosys writes with write_verilog -noattr.
Every cell instance becomes an X line with its pins in the order of the
cell's .subckt line in the kit's SPICE library, and the cells' supply pins
go to the nets named by --power and --ground. A bus bit such as B[3] becomes
the node B3, and --output-suffix puts a suffix between the base name and the
index of every output port (B[3] to B_L3).

Any statement that is not understood, any cell that the library does not
define and any pin that cannot be connected stops the script with a non-zero
exit status, so that no partial netlist is left behind.
"""

import argparse
import os
import re
import sys

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "Z", "GCLK", "L_HI", "L_LO"}
SUPPLY_PINS = {"VDD": "power", "VSS": "ground"}
IDENTIFIER  = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET         = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
RANGE       = re.compile(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$")
INSTANCE    = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION  = re.compile(rf"\.\s*({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)\s*(,|$)", re.S)


class NetlistError(Exception):
    """A netlist that cannot be typed out faithfully."""


# ----------------------------------------------------------------------------
# Cell library
# ----------------------------------------------------------------------------
def read_cells(path):
    """Pin order of every .subckt in a SPICE library, by cell name."""
    cells = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# ----------------------------------------------------------------------------
# Verilog reader
# ----------------------------------------------------------------------------
def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def statements(text):
    """Split the text into (line number, statement) pairs at semicolons."""
    found, line, start, current = [], 1, None, []
    for character in text:
        if character == ";":
            found.append((start or line, "".join(current).strip()))
            start, current = None, []
            continue
        if start is None and not character.isspace():
            start = line
        current.append(character)
        if character == "\n":
            line += 1
    rest = "".join(current).split()
    if rest != ["endmodule"]:
        raise NetlistError(f"line {start or line}: unparsed text after the last statement: '{' '.join(rest)[:60]}'")
    return found


def plain(name):
    """An escaped identifier without its backslash."""
    return name[1:] if name.startswith("\\") else name


def parse_verilog(text, top=None):
    """The module as a dictionary of ports, wires, instances and aliases."""
    module = None
    for number, statement in statements(strip_comments(text)):
        words = statement.split(None, 1)
        keyword = words[0] if words else ""
        if keyword == "endmodule":
            words = words[1].split(None, 1) if len(words) > 1 else [""]
            keyword = words[0]
            if module is not None:
                raise NetlistError(f"line {number}: more than one module")
        if keyword == "module":
            match = re.match(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", " ".join(words), re.S)
            if not match:
                raise NetlistError(f"line {number}: unparsed module header")
            module = {"name": plain(match[1]), "order": [], "ports": {}, "wires": {},
                      "instances": [], "aliases": []}
            for port in match[2].split(","):
                if port.strip():
                    module["order"].append(plain(port.strip()))
            continue
        if module is None:
            raise NetlistError(f"line {number}: statement outside a module")
        body = words[1].strip() if len(words) > 1 else ""
        if keyword in ("input", "output", "inout", "wire"):
            declare(module, keyword, body, number)
        elif keyword == "assign":
            match = re.match(r"^(.+?)\s*=\s*(.+)$", body, re.S)
            if not match:
                raise NetlistError(f"line {number}: unparsed assign")
            module["aliases"].append((net_bit(match[1], number), net_bit(match[2], number), number))
        else:
            module["instances"].append(instance(statement, number))
    if module is None:
        raise NetlistError("no module in the netlist")
    if top and module["name"] != top:
        raise NetlistError(f"module is {module['name']}, not {top}")
    for name in module["order"]:
        if name not in module["ports"]:
            raise NetlistError(f"port {name} has no direction")
    return module


def declare(module, keyword, body, number):
    width = None
    match = RANGE.match(body)
    if match:
        width = (int(match[1]), int(match[2]))
        body = match[3]
    for name in body.split(","):
        name = name.strip()
        if not re.fullmatch(IDENTIFIER, name):
            raise NetlistError(f"line {number}: unparsed {keyword} '{name}'")
        name = plain(name)
        if keyword == "wire":
            module["wires"][name] = width
        else:
            module["ports"][name] = (keyword, width)


def net_bit(expression, number):
    """A net reference as (name, index or None)."""
    expression = expression.strip()
    if re.fullmatch(r"\d*'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+", expression):
        raise NetlistError(f"line {number}: constant '{expression}' needs a tie cell")
    match = NET.match(expression)
    if not match:
        raise NetlistError(f"line {number}: unparsed net '{expression}'")
    return plain(match[1]), None if match[2] is None else int(match[2])


def instance(statement, number):
    match = INSTANCE.match(statement)
    if not match:
        raise NetlistError(f"line {number}: unparsed statement '{statement[:60]}'")
    cell, name, text = plain(match[1]), plain(match[2]), match[3].strip()
    pins, position = {}, 0
    while position < len(text):
        found = CONNECTION.match(text, position)
        if not found:
            raise NetlistError(f"line {number}: unparsed connection in {name}: '{text[position:position + 40]}'")
        pin = plain(found[1])
        if pin in pins:
            raise NetlistError(f"line {number}: pin {pin} of {name} connected twice")
        pins[pin] = net_bit(found[2], number) if found[2] else None
        position = found.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return {"cell": cell, "name": name, "pins": pins, "line": number}


# ----------------------------------------------------------------------------
# Node naming
# ----------------------------------------------------------------------------
def node_name(module, net, suffix):
    """The SPICE node of a net bit. Output ports take the suffix."""
    name, index = net
    if name in module["ports"]:
        direction, width = module["ports"][name]
        if (width is None) != (index is None):
            raise NetlistError(f"port {name} used with the wrong width")
        base = name + (suffix if direction == "output" else "")
    elif name in module["wires"]:
        width = module["wires"][name]
        if (width is None) != (index is None):
            raise NetlistError(f"wire {name} used with the wrong width")
        base = name
    else:
        raise NetlistError(f"net {name} is not declared")
    if index is not None and not min(width) <= index <= max(width):
        raise NetlistError(f"bit {name}[{index}] is out of range")
    node = base if index is None else f"{base}{index}"
    node = re.sub(r"[^A-Za-z0-9_]", "_", node.replace("[", "_").replace("]", ""))
    owner = module.setdefault("nodes", {}).setdefault(node, net)
    if owner != net:
        raise NetlistError(f"nets {owner[0]} and {name} both become the node {node}")
    return node


def port_nodes(module, suffix):
    """Every port bit's node, in the order of the Verilog header."""
    nodes = []
    for name in module["order"]:
        direction, width = module["ports"][name]
        if width is None:
            nodes.append(node_name(module, (name, None), suffix))
        else:
            step = -1 if width[0] >= width[1] else 1
            for index in range(width[0], width[1] + step, step):
                nodes.append(node_name(module, (name, index), suffix))
    return nodes


# ----------------------------------------------------------------------------
# SPICE writer
# ----------------------------------------------------------------------------
def to_spice(module, cells, power, ground, suffix="", order=None, include=None, title=None):
    """The subcircuit as text."""
    ports = port_nodes(module, suffix)
    if order is not None:
        missing = sorted(set(ports) - set(order))
        unknown = sorted(set(order) - set(ports) - {power, ground})
        if missing or unknown:
            raise NetlistError(f"port order differs from the netlist: missing {missing}, unknown {unknown}")
        ports = list(order)
    else:
        ports = ports + [power, ground]
    if len(set(ports)) != len(ports):
        raise NetlistError("a port appears twice")

    # Aliases from assign statements merge nets into the port's node
    alias = {}
    for left, right, number in module["aliases"]:
        left, right = node_name(module, left, suffix), node_name(module, right, suffix)
        left, right = alias.get(left, left), alias.get(right, right)
        if left in ports and right in ports and left != right:
            raise NetlistError(f"line {number}: assign joins the ports {left} and {right}")
        if right in ports:
            left, right = right, left
        alias[right] = left
        for key, value in alias.items():
            if value == right:
                alias[key] = left

    lines = []
    if title:
        rule = "* " + "=" * 76
        lines += [rule, f"* {title}", rule]
    if include:
        lines.append(f".include {include}")
    lines += ["", f".subckt {module['name']} " + " ".join(ports)]
    spare = 0
    drivers = {}
    for item in module["instances"]:
        cell, name, number = item["cell"], item["name"], item["line"]
        if cell not in cells:
            raise NetlistError(f"line {number}: cell {cell} of {name} is not in the SPICE library")
        pins = dict(item["pins"])
        unknown = sorted(set(pins) - set(cells[cell]))
        if unknown:
            raise NetlistError(f"line {number}: {name} connects {unknown}, which {cell} does not have")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLY_PINS and pin not in pins:
                nodes.append(power if SUPPLY_PINS[pin] == "power" else ground)
                continue
            net = pins.get(pin)
            if net is None:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"line {number}: input {pin} of {name} is not connected")
                spare += 1
                nodes.append(f"open_{spare}")
                continue
            node = node_name(module, net, suffix)
            node = alias.get(node, node)
            if pin in OUTPUT_PINS:
                if node in drivers:
                    raise NetlistError(f"line {number}: {node} is driven by {drivers[node]} and {name}")
                drivers[node] = name
            nodes.append(node)
        instance_name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        lines.append(f"{instance_name} " + " ".join(nodes) + f" {cell}")
    lines += [f".ends {module['name']}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("verilog", help="structural Verilog netlist")
    parser.add_argument("--cells", required=True, help="SPICE library of the cells")
    parser.add_argument("--output", "-o", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="expected module name")
    parser.add_argument("--power", default="VDD", help="node of the cells' VDD pins")
    parser.add_argument("--ground", default="VSS", help="node of the cells' VSS pins")
    parser.add_argument("--output-suffix", default="", help="suffix of output port names")
    parser.add_argument("--ports", help="port order of the subcircuit, spaces between")
    parser.add_argument("--include", action="store_true", help="include the cell library by absolute path")
    parser.add_argument("--title", help="banner line of the output")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.verilog, encoding="utf-8") as handle:
            module = parse_verilog(handle.read(), arguments.top)
        cells = read_cells(arguments.cells)
        text = to_spice(module, cells, arguments.power, arguments.ground,
                        suffix=arguments.output_suffix,
                        order=arguments.ports.split() if arguments.ports else None,
                        include=os.path.abspath(arguments.cells) if arguments.include else None,
                        title=arguments.title)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {arguments.verilog}: {error}", file=sys.stderr)
        return 1
    temporary = arguments.output + ".part"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(temporary, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
