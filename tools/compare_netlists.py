#!/usr/bin/env python3
# ============================================================================
# compare_netlists.py  compares two SPICE netlists device for device
# ============================================================================
# Two netlists are the same when every subcircuit has the same ports in the
# same order, the same pin directions and the same device lines, each with
# its instance name, nodes, model and parameters. The order of the device
# lines does not matter. Comments other than *.PININFO are ignored.
#
#   python3 tools/compare_netlists.py BEFORE AFTER
#
# BEFORE and AFTER are two netlists, or two folders whose *.spice files are
# compared by name. Prints one line per difference and exits 1 if there is
# one, 2 if a file cannot be read or parsed, and 0 with a summary otherwise.

import collections
import pathlib
import sys


class NetlistError(Exception):
    """The netlist cannot be read or parsed."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(path):
    """Lines with their continuations joined, as (line number, text)."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"{path}, line {number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line.startswith("*+"):
            if not lines or not lines[-1][1].startswith("*.PININFO"):
                raise NetlistError(f"{path}, line {number}: comment continuation without PININFO")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[2:].strip())
        else:
            lines.append((number, line))
    return lines


def read_netlist(path):
    """Subcircuits by name, each with its ports, pin directions and devices."""
    circuits = {}
    current = None
    for number, line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head.startswith("*.pininfo"):
            if current is None:
                raise NetlistError(f"{path}, line {number}: PININFO outside a subcircuit")
            current["pininfo"] = tuple(words[1:])
        elif head.startswith("*"):
            continue
        elif head == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}, line {number}: .subckt inside {current['name']}")
            if len(words) < 2:
                raise NetlistError(f"{path}, line {number}: .subckt without a name")
            name = words[1]
            if name in circuits:
                raise NetlistError(f"{path}, line {number}: subcircuit {name} twice")
            current = {"name": name, "ports": tuple(words[2:]), "pininfo": (), "devices": {}}
            circuits[name] = current
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}, line {number}: .ends without .subckt")
            current = None
        elif head.startswith("."):
            raise NetlistError(f"{path}, line {number}: unparsed line: {line}")
        elif head[0].isalpha():
            if current is None:
                raise NetlistError(f"{path}, line {number}: device outside a subcircuit")
            if len(words) < 3:
                raise NetlistError(f"{path}, line {number}: device without nodes: {line}")
            if words[0] in current["devices"]:
                raise NetlistError(f"{path}, line {number}: device {words[0]} twice")
            current["devices"][words[0]] = tuple(words[1:])
        else:
            raise NetlistError(f"{path}, line {number}: unparsed line: {line}")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current['name']} has no .ends")
    if not circuits:
        raise NetlistError(f"{path}: no subcircuit")
    return circuits


# ----------------------------------------------------------------------------
# Comparing
# ----------------------------------------------------------------------------

def compare(before, after):
    """Differences between two parsed netlists, one text each."""
    differences = []
    for name in sorted(set(before) | set(after)):
        if name not in after:
            differences.append(f"subcircuit {name}: missing after")
            continue
        if name not in before:
            differences.append(f"subcircuit {name}: new after")
            continue
        old, new = before[name], after[name]
        if old["ports"] != new["ports"]:
            differences.append(f"{name}: ports {' '.join(old['ports'])} became {' '.join(new['ports'])}")
        if old["pininfo"] != new["pininfo"]:
            differences.append(f"{name}: pin directions {' '.join(old['pininfo'])} "
                               f"became {' '.join(new['pininfo'])}")
        for device in sorted(set(old["devices"]) | set(new["devices"])):
            if device not in new["devices"]:
                differences.append(f"{name}: {device} missing after")
            elif device not in old["devices"]:
                differences.append(f"{name}: {device} new after")
            elif old["devices"][device] != new["devices"][device]:
                differences.append(f"{name}: {device} {' '.join(old['devices'][device])} "
                                   f"became {' '.join(new['devices'][device])}")
    return differences


def pairs(before, after):
    """Netlist pairs to compare, from two files or two folders."""
    before, after = pathlib.Path(before), pathlib.Path(after)
    if before.is_dir() != after.is_dir():
        raise NetlistError(f"{before} and {after} must both be files or both folders")
    if not before.is_dir():
        return [(before, after)]
    names = sorted({path.name for path in before.glob("*.spice")} |
                   {path.name for path in after.glob("*.spice")})
    if not names:
        raise NetlistError(f"no netlist in {before} or {after}")
    return [(before / name, after / name) for name in names]


def main(arguments):
    if len(arguments) != 2:
        print("usage: compare_netlists.py BEFORE AFTER", file=sys.stderr)
        return 2
    try:
        jobs = [(old, new, read_netlist(old), read_netlist(new)) for old, new in pairs(*arguments)]
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    status = 0
    for old, new, before, after in jobs:
        differences = compare(before, after)
        devices = sum(len(circuit["devices"]) for circuit in after.values())
        if differences:
            status = 1
            for difference in differences:
                print(f"{new.name}: {difference}")
            count = len(differences)
            print(f"{new.name}: DIFFERENT, {count} difference{'s' if count != 1 else ''}")
        else:
            print(f"{new.name}: same, {devices} device{'s' if devices != 1 else ''}")
    counts = collections.Counter(bool(compare(before, after)) for _, _, before, after in jobs)
    print(f"{counts[False]} same, {counts[True]} different")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
