# ============================================================================
# test_layout_rules.py  tests of the latch-up and wide-metal measure
# ============================================================================

import os
import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import layout_rules  # noqa: E402

# layer numbers of the kit, typed in as the known answer
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL     = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

RULES = ["LU.b"] + [rule[0] for rule in layout_rules.SPACING_RULES]


@pytest.fixture(scope="module")
def kit_map():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the process kits"
    return os.path.join(root, "ihp-sg13g2", layout_rules.MAP_PATH)


@pytest.fixture(scope="module")
def layers(kit_map):
    return layout_rules.read_layer_map(kit_map)


def write_gds(path, shapes):
    """shapes: ((layer, datatype), x1, y1, x2, y2) in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for (layer, datatype), x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def counts(path, layers):
    return dict(layout_rules.measure(path, layers))


def tie(x1, y1, x2, y2):
    """P+ substrate tie: Activ under pSD."""
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def pair(layer, wide, space, run, narrow=0.2, left=True):
    """A line of width wide and a narrow neighbour at space, side by side."""
    if left:
        return [(layer, 0.0, 0.0, wide, run),
                (layer, wide + space, 0.0, wide + space + narrow, run)]
    return [(layer, 0.0, 0.0, narrow, run),
            (layer, narrow + space, 0.0, narrow + space + wide, run)]


# ----------------------------------------------------------------------------
# Layer map
# ----------------------------------------------------------------------------
def test_layer_numbers_from_the_kit(layers):
    assert layers["activ"] == ACTIV
    assert layers["psd"] == PSD
    assert layers["nwell"] == NWELL
    assert layers["metal1"] == METAL[1]
    assert layers["metal5"] == METAL[5]
    assert layers["topmetal2"] == TOPMETAL2


def test_layer_map_without_a_layer_fails(tmp_path):
    lyp = tmp_path / "short.lyp"
    lyp.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                   "<source>1/0@1</source></properties></layer-properties>")
    with pytest.raises(layout_rules.RuleError):
        layout_rules.read_layer_map(str(lyp))


def test_missing_layer_map_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "clean.gds", tie(0, 0, 1, 1))
    assert layout_rules.main([path, "--layer-map", str(tmp_path / "none.lyp")]) == 2


# ----------------------------------------------------------------------------
# A layout that passes every rule, each case just inside its limit
# ----------------------------------------------------------------------------
def clean_shapes():
    shapes = []
    # N+ whose far end is 19.95 um from the tie's edge
    shapes += tie(-1.0, 0.0, -0.5, 1.0)
    shapes += [(ACTIV, 0.0, 0.0, 19.45, 1.0)]
    # N+ far from any tie but inside an NWell
    shapes += [(ACTIV, 0.0, 40.0, 1.0, 41.0), (NWELL, -1.0, 39.0, 2.0, 42.0)]
    # Metal1: exact space, a line not wider than 0.30, a run of 1 um
    shapes += [(METAL[1], 30.0, 0.0, 30.31, 5.0), (METAL[1], 30.53, 0.0, 30.69, 5.0)]
    shapes += [(METAL[1], 32.0, 0.0, 32.30, 5.0), (METAL[1], 32.49, 0.0, 32.65, 5.0)]
    shapes += [(METAL[1], 34.0, 0.0, 34.50, 1.0), (METAL[1], 34.69, 0.0, 34.85, 1.0)]
    # Metal2 to Metal5 at their exact space, Metal2 also wide at 0.60
    for level in (2, 3, 4, 5):
        x = 36.0 + 2.0 * level
        shapes += [(METAL[level], x, 0.0, x + 0.40, 5.0), (METAL[level], x + 0.64, 0.0, x + 0.84, 5.0)]
    shapes += [(METAL[2], 50.0, 0.0, 60.1, 12.0), (METAL[2], 60.7, 0.0, 61.0, 12.0)]
    # TopMetal2 at 5 um beside a 5.1 um line over 60 um
    shapes += [(TOPMETAL2, 70.0, 0.0, 75.1, 60.0), (TOPMETAL2, 80.1, 0.0, 82.1, 60.0)]
    return shapes


def test_clean_layout_passes(tmp_path, layers, kit_map, capsys):
    path = write_gds(tmp_path / "clean.gds", clean_shapes())
    assert counts(path, layers) == {rule: 0 for rule in RULES}
    assert layout_rules.main([path, "--layer-map", kit_map]) == 0
    assert "violations = 0" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Each rule missed by a little, caught alone
# ----------------------------------------------------------------------------
MISSES = {
    "LU.b":   tie(-1.0, 0.0, -0.5, 1.0) + [(ACTIV, 0.0, 0.0, 19.55, 1.0)],
    "M1.e":   pair(METAL[1], 0.31, 0.215, 2.0),
    "M2.e":   pair(METAL[2], 0.40, 0.235, 2.0),
    "M3.e":   pair(METAL[3], 0.40, 0.235, 2.0),
    "M4.e":   pair(METAL[4], 0.40, 0.235, 2.0),
    "M5.e":   pair(METAL[5], 0.40, 0.235, 2.0),
    "M1.f":   pair(METAL[1], 10.1, 0.595, 10.5),
    "M2.f":   pair(METAL[2], 10.1, 0.595, 10.5),
    "M3.f":   pair(METAL[3], 10.1, 0.595, 10.5),
    "M4.f":   pair(METAL[4], 10.1, 0.595, 10.5),
    "M5.f":   pair(METAL[5], 10.1, 0.595, 10.5),
    "TM2.bR": pair(TOPMETAL2, 5.1, 4.99, 50.5, narrow=2.0),
}


@pytest.mark.parametrize("rule", RULES)
def test_each_miss_is_caught(tmp_path, layers, kit_map, rule, capsys):
    path = write_gds(tmp_path / "miss.gds", MISSES[rule])
    found = counts(path, layers)
    assert found[rule] == 1
    assert {name: count for name, count in found.items() if name != rule} == {r: 0 for r in RULES if r != rule}
    assert layout_rules.main([path, "--layer-map", kit_map]) == 1
    assert "violations = 1" in capsys.readouterr().out


@pytest.mark.parametrize("left", [True, False])
def test_wide_line_on_either_side(tmp_path, layers, left):
    path = write_gds(tmp_path / "side.gds", pair(METAL[2], 0.40, 0.23, 3.0, left=left))
    assert counts(path, layers)["M2.e"] == 1


def test_run_of_one_um_is_not_caught(tmp_path, layers):
    path = write_gds(tmp_path / "short_run.gds", pair(METAL[1], 0.50, 0.19, 1.0))
    assert counts(path, layers)["M1.e"] == 0
    path = write_gds(tmp_path / "long_run.gds", pair(METAL[1], 0.50, 0.19, 1.05))
    assert counts(path, layers)["M1.e"] == 1


def test_two_wide_lines_count_twice(tmp_path, layers):
    shapes = [(METAL[3], 0.0, 0.0, 0.5, 3.0), (METAL[3], 0.73, 0.0, 1.23, 3.0)]
    path = write_gds(tmp_path / "both_wide.gds", shapes)
    assert counts(path, layers)["M3.e"] == 2


def test_no_tie_flags_all_n_plus(tmp_path, layers):
    path = write_gds(tmp_path / "no_tie.gds", [(ACTIV, 0.0, 0.0, 1.0, 1.0), (ACTIV, 5.0, 0.0, 6.0, 1.0)])
    assert counts(path, layers)["LU.b"] == 2


# ----------------------------------------------------------------------------
# Files that cannot be read
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, kit_map):
    assert layout_rules.main([str(tmp_path / "none.gds"), "--layer-map", kit_map]) == 2


def test_garbled_file_fails(tmp_path, kit_map):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 40)
    assert layout_rules.main([str(path), "--layer-map", kit_map]) == 2


def test_truncated_file_fails(tmp_path, kit_map):
    whole = write_gds(tmp_path / "whole.gds", clean_shapes())
    data = pathlib.Path(whole).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    assert layout_rules.main([str(cut), "--layer-map", kit_map]) == 2
