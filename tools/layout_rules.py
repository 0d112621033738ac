#!/usr/bin/env python3
# ============================================================================
# layout_rules.py  latch-up and wide-metal spacing measured on a GDS
# ============================================================================
"""Measures two of the kit's rules on a flattened GDS, apart from its deck.

LU.b    every part of an N+ area outside an NWell lies within 20 um of a
        substrate tie (P+ Activ outside an NWell)
M1.e    0.22 um beside Metal1 wider than 0.30 um, parallel run above 1 um
Mn.e    0.24 um beside Metal2 to Metal5 wider than 0.39 um, run above 1 um
Mn.f    0.60 um beside Metal1 to Metal5 wider than 10 um, run above 10 um
TM2.bR  5 um beside TopMetal2 wider than 5 um, run above 50 um

Layer numbers are read by name from the kit's KLayout layer properties.
For each file it prints one line a rule, "file rule = violations", and a
total. Exit status: 0 clean, 1 on a violation, 2 when a file or the layer
map cannot be read.

    python3 tools/layout_rules.py [--layer-map FILE] [--top CELL] GDS ...
"""

import argparse
import math
import os
import re
import sys

import klayout.db as db

MAP_PATH = "libs.tech/klayout/tech/sg13g2.lyp"

LAYER_NAMES = {
    "activ":      "Activ.drawing",
    "psd":        "pSD.drawing",
    "nsd_block":  "nSD.block",
    "nwell":      "NWell.drawing",
    "pwell_block": "PWell.block",
    "metal1":     "Metal1.drawing",
    "metal2":     "Metal2.drawing",
    "metal3":     "Metal3.drawing",
    "metal4":     "Metal4.drawing",
    "metal5":     "Metal5.drawing",
    "topmetal2":  "TopMetal2.drawing",
}

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
# Spacing rules: name, layer, width that triggers (the line must be wider),
# run that triggers (the run must be longer), least space, all in um.
SPACING_RULES = [
    ("M1.e",   "metal1",    0.30, 1.0,  0.22),
    ("M2.e",   "metal2",    0.39, 1.0,  0.24),
    ("M3.e",   "metal3",    0.39, 1.0,  0.24),
    ("M4.e",   "metal4",    0.39, 1.0,  0.24),
    ("M5.e",   "metal5",    0.39, 1.0,  0.24),
    ("M1.f",   "metal1",    10.0, 10.0, 0.60),
    ("M2.f",   "metal2",    10.0, 10.0, 0.60),
    ("M3.f",   "metal3",    10.0, 10.0, 0.60),
    ("M4.f",   "metal4",    10.0, 10.0, 0.60),
    ("M5.f",   "metal5",    10.0, 10.0, 0.60),
    ("TM2.bR", "topmetal2", 5.0,  50.0, 5.00),
]

LATCHUP_UM    = 20.0
CIRCLE_POINTS = 64       # the reach is a polygon inside the 20 um circle


class RuleError(Exception):
    """A file or the layer map cannot be measured."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_layer_map(path):
    """Returns {key: (layer, datatype)} from a KLayout .lyp file."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"cannot read the layer map {path}: {error.strerror}") from error
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            found.setdefault(name.group(1).strip(), (int(source.group(1)), int(source.group(2))))
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in found:
            raise RuleError(f"the layer map {path} has no {name}")
        layers[key] = found[name]
    return layers


def read_layout(path, top_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from error
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path}: no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells; name one with --top")
    return layout, tops[0]


def flat_region(layout, top, layer_datatype):
    index = layout.find_layer(*layer_datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def circle(radius_dbu):
    """Polygon inside a circle of the radius, centred on the origin."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup_far(layout, top, layers):
    """Parts of N+ Activ outside an NWell lying over 20 um from every tie."""
    activ = flat_region(layout, top, layers["activ"])
    psd = flat_region(layout, top, layers["psd"])
    nwell = flat_region(layout, top, layers["nwell"])
    outside = db.Region(top.bbox()) - nwell - flat_region(layout, top, layers["pwell_block"])
    n_plus = (activ - psd - flat_region(layout, top, layers["nsd_block"])) & outside
    ties = (activ & psd) & outside
    if n_plus.is_empty():
        return db.Region()
    if ties.is_empty():
        return n_plus
    radius = round(LATCHUP_UM / layout.dbu)
    reach = db.Region()
    for tie in ties.each_merged():
        reach.insert(tie.minkowski_sum(circle(radius), True))
    reach.merge()
    return n_plus - reach


def spacing_violations(layout, top, layers, rule):
    """Edge pairs closer than the rule's space beside a wide line."""
    _, key, width, run, space = rule
    metal = flat_region(layout, top, layers[key])
    if metal.is_empty():
        return db.EdgePairs()
    half = round(width / 2.0 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()
    # Unshielded: with shielding, a wide line's own edges hide a second wide
    # line from it, and two wide lines 0.23 um apart on Metal2 went unseen.
    return metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Euclidian,
                                  None, round(run / layout.dbu) + 1, None, False)


def measure(path, layers, top_name=None):
    """Returns [(rule, violations)] for one GDS file."""
    layout, top = read_layout(path, top_name)
    results = [("LU.b", latchup_far(layout, top, layers).count())]
    for rule in SPACING_RULES:
        results.append((rule[0], spacing_violations(layout, top, layers, rule).count()))
    return results


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def default_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set and no --layer-map was given")
    return os.path.join(root, "ihp-sg13g2", MAP_PATH)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--layer-map", help="KLayout .lyp of the kit")
    parser.add_argument("--top", help="top cell, where a file has several")
    args = parser.parse_args(argv)
    try:
        layers = read_layer_map(args.layer_map or default_map())
        total = 0
        for path in args.gds:
            name = os.path.basename(path)
            for rule, count in measure(path, layers, args.top):
                print(f"{name} {rule:<6} = {count}")
                total += count
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    print(f"violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
