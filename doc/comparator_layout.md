# csar comparator layout

## 1 Design

csar_comparator is drawn by the Magic script layout/csar_comparator.tcl on
IHP SG13G2, from the schematic xschem/csar_comparator.sch with its devices
unchanged. `make layout_comparator` writes build/layout/csar_comparator.gds
with the top cell csar_comparator. The cell measures 18.50 um by 13.79 um,
255 um2, inside the plan's budget of 20 um by 20 um (architecture, Section
6).

The rows are stacked from bottom to top as follows.

1. A VSS rail with a substrate tap.
2. The eight stage 1 loads (1 um by 4 um on VBN), drawn as two strips of four
   fingers that share their poly columns. The VBN contacts sit on the poly
   between the strips, under one Metal1 bar.
3. A second VSS rail with a substrate tap.
4. The stage 2 and 3 loads with a shared source, the reset NMOS MRN and the
   dump sink MD.
5. One PMOS strip in a VDDA well, with the well's tap rail above it. The
   standby ties share their sources with the stage devices, and the strip
   ends in MTC, the reset PMOS MRP and the input device MP1.
6. The kit's sg13g2_and2_1 (mirrored) and sg13g2_inv_1, placed from the
   kit's own GDS, with their own rails joined on Metal1.

MRP sits directly above MRN, so COMP and N1 run straight up between the two
halves of the reset switch. Both are 0.15 um by 0.13 um, so that little
channel charge lands on COMP when RST falls, and each is drawn at the
contact pitch of a 0.5 um gate with the short gate centred in diffusion,
which keeps the routing of the earlier 0.5 um switches. COMP is on Metal1 and Metal2 only, and carries
1.2 fF of extracted wiring. Metal2 links the rows, and RST alone climbs to
the inverter on Metal3. A Metal2 trunk on the right joins the three VSS
rails.

## 2 Ports

Every port is labelled on metal in the top cell, as the following table
gives.

| port | layer  | place                                   |
|------|--------|-----------------------------------------|
| COMP | Metal1 | strap from MRN up to the PMOS strip     |
| DUMP | Metal1 | drain strap of MD                       |
| RST  | Metal3 | climb from MRN's gate to the inverter   |
| EN   | Metal1 | gate bar of the standby ties            |
| DEC  | Metal2 | stub on the and2's output               |
| VBN  | Metal1 | bar between the stage 1 strips          |
| VDDA | Metal1 | well tap rail                           |
| VDDD | Metal1 | rail across the kit cells' tops         |
| VSS  | Metal1 | bottom rail                             |

## 3 Checks

`signoff run signoff/csar_comparator.toml` judges the cell. Its checks
gave the figures in the following table.

| check | figure                                                        |
|-------|---------------------------------------------------------------|
| drc   | no violation of the kit's KLayout deck                        |
| lvs   | 28 devices and 9 ports match, ports in the schematic's order  |
| pex   | 26.8 fF of wiring in all, 1.2 fF of it on COMP, 3.8 fF on N1  |

The DAC's extracted netlist adds 8.7 fF of wiring to COMP. The row
comparator_resolve has no value on the extracted DAC yet, because its bench
reads the DAC's switch currents by their schematic device names. With the
extracted comparator and the schematic DAC at the slow corner, the bench
resolved the plain +2 nA trial in 90 ns and the plain -2 nA trial at once,
and decided the recovery trial aimed at +2 nA wrong, with -4.2 nA applied.

`make layout_rules` runs tools/layout_rules.py, the project's own measure
of the kit's latch-up rule LU.b and its wide-metal spacing rules, on this
cell and on the DAC where its GDS exists. It finds no violation in the
comparator. The script checks the wide-metal spacings without shielding.
The kit's shielded check does not see two lines that are both wider than
0.39 um and 0.23 um apart on Metal2, and the script does.

## 4 Planted fault

tests/faults/comparator_dump_open.patch leaves out the strap from MD's
source to the VSS rail. The sign-off run plants it, rebuilds the layout and
expects LVS to fail, and it does: MD's source becomes a net of its own.

## 5 Picture

doc/csar_comparator_layout.png shows the cell with the kit's layer colours.
It is made by `make layout_comparator_png`, which renders the GDS through
KLayout's LayoutView in $PYTHON_EXE.
