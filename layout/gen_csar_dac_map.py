#!/usr/bin/env python3
# ============================================================================
# gen_csar_dac_map.py  writes the bit map of the csar DAC array
# ============================================================================
# Run by hand from the project root, and commit its output.
#   python3 layout/gen_csar_dac_map.py > layout/csar_dac_map.txt
#
# The 16 by 16 units are cut into 64 groups of four, each group a position
# and its mirror images across both centre lines, so every group has its
# centroid on the array's centre. An 8 by 8 ordered-dither matrix over one
# quadrant ranks the groups, and the ranks are dealt to the bits from bit 7
# down, so that each bit's groups are spread evenly. The last group is the
# centre one, where bit 1 takes a diagonal pair and bit 0 and a dummy take
# the other two places.

import sys

UNITS = 16                  # units along a side
RING  = 1                   # dummies around the units
HALF  = UNITS // 2
DUMMY = "D"

# groups of each bit, by rank from 0
SHARES = [(7, 32), (6, 16), (5, 8), (4, 4), (3, 2), (2, 1)]


# ----------------------------------------------------------------------------
# Ranks
# ----------------------------------------------------------------------------

def dither(size):
    """Ordered-dither (Bayer) matrix of a power-of-two size."""
    matrix = [[0]]
    while len(matrix) < size:
        n = len(matrix)
        matrix = ([[4 * v for v in row] + [4 * v + 2 for v in row] for row in matrix]
                  + [[4 * v + 3 for v in row] + [4 * v + 1 for v in row] for row in matrix])
    return matrix


def ranks():
    """Rank of each quadrant group (row, column), the last rank at the centre."""
    matrix = dither(HALF)
    last = HALF * HALF - 1
    row, column = next((r, c) for r in range(HALF) for c in range(HALF) if matrix[r][c] == last)
    # Exchanging index bits keeps the dither's spread and moves the last rank
    # to group (7, 7), next to the array's centre.
    flip_row, flip_column = row ^ (HALF - 1), column ^ (HALF - 1)
    return {(r, c): matrix[r ^ flip_row][c ^ flip_column] for r in range(HALF) for c in range(HALF)}


# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------

def mirrors(row, column):
    far = UNITS - 1
    return [(row, column), (far - row, column), (row, far - column), (far - row, far - column)]


def unit_map():
    """Bit of each unit position (row 0 at the bottom), dummies as DUMMY."""
    bits, rank = {}, ranks()
    order = sorted(rank, key=rank.get)
    start = 0
    for bit, groups in SHARES:
        for group in order[start:start + groups]:
            for place in mirrors(*group):
                bits[place] = str(bit)
        start += groups
    centre = order[start]
    if centre != (HALF - 1, HALF - 1) or start != len(order) - 1:
        raise SystemExit("gen_csar_dac_map.py: the last group is not the centre one")
    low, high = HALF - 1, HALF
    bits[low, low] = bits[high, high] = "1"
    bits[low, high] = "0"
    bits[high, low] = DUMMY
    return bits


def text():
    bits = unit_map()
    size = UNITS + 2 * RING
    lines = ["# " + "=" * 76,
             "# csar_dac_map.txt  bit of each position in the csar DAC array",
             "# " + "=" * 76,
             "# Written by layout/gen_csar_dac_map.py. Read by spice/gen_csar_dac.py and",
             "# layout/csar_dac.tcl. One line a row, top row first, one word a position",
             "# from left to right: the bit that the unit there belongs to, or D for a",
             "# dummy. The outer ring is dummies.",
             ""]
    for row in reversed(range(size)):
        words = []
        for column in range(size):
            inner = (row - RING, column - RING)
            words.append(bits.get(inner, DUMMY))
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(text())
