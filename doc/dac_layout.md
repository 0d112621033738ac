# csar DAC layout

## 1 Design

csar_dac is drawn by the Magic script layout/csar_dac.tcl on IHP SG13G2 from
the bit map layout/csar_dac_map.txt, which spice/gen_csar_dac.py reads as
well, so the schematic and the layout always hold the same units. `make
layout_dac` writes build/layout/csar_dac.gds with the top cell csar_dac and
prints each bit's centroid offset into build/layout/csar_dac.log. The cell
measures 322.78 um by 56.05 um, 18,092 um2.

![csar_dac layout](csar_dac_layout.png)

The picture above was made by `make -f mk/layout_dac.mk layout_dac_png`.
The parts are stacked from top to bottom as follows.

1. A VDDA well tie along the top, under it the VBP poly contacts and the VBP
   bus on Metal2.
2. The unit array, 18 rows of 18 positions: 256 places for units inside a
   ring of 68 dummies. The MIM decoupling capacitor of VBPCD (30 um by 30 um)
   lies over the array's right end, on Metal5 and TopMetal1.
3. A second VDDA well tie, then nine Metal2 bit lines, one for each bit and
   one for the half unit.
4. At the right end, the half unit and nine switch slices, each with its
   standby tie, its switch pair and the pair's two drivers, and CONV's
   inverter beside them.

## 2 Unit array

Each unit is one sg13_lv_pmos of 1.5 um by 16 um, its channel along x. The
unit is not split into series segments, because a stack moves the unit
current against the single devices of the bias reference. At 3 nA (VBP at
0.9 V, tt, 27 C) stacks of two, three and four segments of the same total
length gave 0.8%, 2.6% and 4.3% less current than one device, against a DAC
gain budget of 0.1% (architecture, Section 6).

Two columns form an island with one active strip a row, drain, gate, shared
VDDA source, gate, drain, so each unit keeps its own drain. The islands
repeat every 33.36 um and the rows every 1.8 um, so the 16 by 16 units sit
on a pitch of 16.68 um by 1.8 um. Every gate of a column is one poly stripe
the height of the array, contacted at the top. The stripes of the two end
columns, which hold dummies only, go to VDDA; all others go to VBP, so the
32 dummies of the top and bottom rows and the spare place in the centre load
VBP together with the 255 units.

Each unit's drain climbs to Metal2 and runs along its row to a Metal3 track
of its bit over its own column. The tracks run down to the bit lines under
the array. The dummies' drains are strapped to the island's VDDA source on
Metal1. The tracks keep to the first 4.5 um at each end of an island, which
leaves a free middle band that VBP crosses on Metal3 to reach the half unit.

## 3 Bit placement

The bit map is written by layout/gen_csar_dac_map.py. The 256 places are cut
into 64 groups of four, each a place and its mirror images across both centre
lines, so each group's centroid is the array's centre. An 8 by 8 ordered
dither matrix over one quadrant ranks the groups, and the ranks are dealt to
bits 7 down to 2 (32, 16, 8, 4, 2 and 1 groups), which spreads each bit
evenly. The last group is the one at the centre, where bit 1 takes a
diagonal pair and bit 0 and a dummy take the other two places.

The map reads as follows, top row first, D for a dummy.

```
D D D D D D D D D D D D D D D D D D
D 6 7 6 7 6 7 6 7 7 6 7 6 7 6 7 6 D
D 7 4 7 5 7 4 7 5 5 7 4 7 5 7 4 7 D
D 6 7 6 7 6 7 6 7 7 6 7 6 7 6 7 6 D
D 7 5 7 2 7 5 7 3 3 7 5 7 2 7 5 7 D
D 6 7 6 7 6 7 6 7 7 6 7 6 7 6 7 6 D
D 7 4 7 5 7 4 7 5 5 7 4 7 5 7 4 7 D
D 6 7 6 7 6 7 6 7 7 6 7 6 7 6 7 6 D
D 7 5 7 3 7 5 7 D 1 7 5 7 3 7 5 7 D
D 7 5 7 3 7 5 7 1 0 7 5 7 3 7 5 7 D
D 6 7 6 7 6 7 6 7 7 6 7 6 7 6 7 6 D
D 7 4 7 5 7 4 7 5 5 7 4 7 5 7 4 7 D
D 6 7 6 7 6 7 6 7 7 6 7 6 7 6 7 6 D
D 7 5 7 2 7 5 7 3 3 7 5 7 2 7 5 7 D
D 6 7 6 7 6 7 6 7 7 6 7 6 7 6 7 6 D
D 7 4 7 5 7 4 7 5 5 7 4 7 5 7 4 7 D
D 6 7 6 7 6 7 6 7 7 6 7 6 7 6 7 6 D
D D D D D D D D D D D D D D D D D D
```

The layout script prints each bit's centroid offset from the centre of the
256 places, taken at the gate centres. `make layout_dac` gave the offsets in
the following table.

| bit | units | x offset (um) | y offset (um) |
|-----|-------|---------------|---------------|
| 7   | 128   | 0.000         | 0.000         |
| 6   | 64    | 0.000         | 0.000         |
| 5   | 32    | 0.000         | 0.000         |
| 4   | 16    | 0.000         | 0.000         |
| 3   | 8     | 0.000         | 0.000         |
| 2   | 4     | 0.000         | 0.000         |
| 1   | 2     | 0.000         | 0.000         |
| 0   | 1     | 8.190         | -0.900        |

A linear gradient therefore cancels in bits 7 to 1. Bit 0 sits half a pitch
from the centre in both directions; a gradient of 1% per 100 um moves its
single unit by 0.08%, 0.0008 LSB.

## 4 Switch region

Each slice stacks, from top to bottom, its standby tie (0.15 um by 2 um, gate
EN), a landing where the bit line comes down on Metal3 from its bus, the
DUMP and COMP lines on Metal2, the switch pair as one strip [DUMP, GD, bit
line, GC, COMP] with its gate contacts below, and the driver pair as a PMOS
strip [GD, BN, VDDA, B, GC] over an NMOS strip [GD, BN, VBPCD, B, GC] on the
same two poly lines. The driver inputs go down on Metal3 to the block's
bottom edge. The slices run from bit 0 to bit 7, then the half unit's slice,
whose far side is SNODE, and CONV's inverter, which feeds the half slice's
CONVN input on Metal1.

A VDDA well tie runs above the slices and a VSS substrate tie below the
NMOS. The half unit (1.5 um by 32 um) lies left of the slices under the
array's free middle band, where VBP comes down to its gate. The VBPCD line
leaves the slices to the right, where a stack of vias climbs to the
capacitor's TopMetal1 plate; its Metal5 plate drops onto the array's lower
VDDA tie.

## 5 Ports

Every port is labelled on metal in the top cell, as the following table
gives.

| port              | layer  | place                                        |
|-------------------|--------|----------------------------------------------|
| VBP               | Metal2 | bus over the array's top edge                |
| VBPCD             | Metal2 | line between the driver PMOS and NMOS        |
| B7 to B0          | Metal3 | bottom edge, under each slice's right input  |
| BN7 to BN0        | Metal3 | bottom edge, under each slice's left input   |
| CONV              | Metal2 | link along the bottom edge of the half slice |
| EN                | Metal2 | line over the standby ties                   |
| COMP              | Metal2 | line over the bit slices                     |
| DUMP              | Metal2 | line over all nine slices                    |
| SNODE             | Metal2 | half slice's far side                        |
| VDDA              | Metal1 | lower well tie of the array, left end        |
| VSS               | Metal1 | substrate tie under the slices, left end     |

## 6 Results

`signoff run signoff/csar_dac.toml` judges the drawn DAC alone, with the
bias as the bench's fixture. DRC finds no violation in the kit's deck, LVS
matches 391 devices and 25 ports, and tools/layout_rules.py finds no LU.b or
wide-metal spacing violation. The extracted wiring is 8.7 fF on COMP, 11 fF on
DUMP, 0.2 fF on SNODE and 1.0 pF on VBP. dac_dnl over its 10 fixed-seed
samples at tt on the extracted netlist is 0.10 to 0.32 LSB against 0.75, and
the planted fault tests/faults/dac_bit7_unit_to_bit6.patch, which gives one
unit of bit 7 to bit 6 in the map, reads 1.87 to 2.31 LSB in all 10 samples.

In that sweep COMP sits at the trip voltage of a copy of the comparator's
first stage in reset (0.77 to 0.78 V) and DUMP on its own sink, at 0.27 V
with the whole DAC dumped and 0.06 to 0.07 V with only the half unit dumped.

## 7 Departures from the plan

The plan budgets the DAC core at 120 um by 120 um (architecture, Section 6).
The drawn block is 322.78 um by 56.05 um, 18,092 um2 or 26% above the
budget's area, and four times wider than tall. A unit of one device is 16 um
long and 1.5 um wide, so a 16 by 16 array of them is long in x; segments
would square it but move the gain (Section 2). The switches sit at the
bottom right corner, where COMP leaves the block.

The dummies inside the end columns load VBP like units: VBP carries 288
gates of 24 um2 where the schematic before the layout carried 255, 13% more,
and 1.0 pF of wiring. bias_startup at slow, run by `signoff sim` with a trial
configuration that lists the drawn DAC, settled in 185 us on the extracted
DAC against its limit of 500 us.
