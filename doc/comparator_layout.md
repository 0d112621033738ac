# csar comparator layout

## 1 Design

csar_comparator is drawn by the Magic script layout/csar_comparator.tcl on
IHP SG13G2, from the schematic xschem/csar_comparator.sch with its devices
unchanged. It is checked against that schematic through its netlist
build/xschem/csar_comparator.spice, which `make netlists` writes.
`make layout_comparator` writes build/layout/csar_comparator.gds with the
top cell csar_comparator. The cell measures 18.50 um by 17.14 um, 317 um2,
inside the plan's budget of 20 um by 20 um (architecture, Section 6). The
dump holder made it 3.35 um taller than the drawing before it, which
measured 18.50 um by 13.79 um. The clamp MCL fits inside the same outline.

The rows are stacked from bottom to top as follows.

1. A VSS rail with a substrate tap.
2. The eight stage 1 loads (1 um by 4 um on VBN), drawn as two strips of four
   fingers that share their poly columns. The VBN contacts sit on the poly
   between the strips, under one Metal1 bar.
3. A second VSS rail with a substrate tap.
4. The stage 2 and 3 loads with a shared source, the reset NMOS MRN and the
   holder's load MHN.
5. The clamp MCL above MRN, in a spur of the well that reaches down from the
   PMOS strip between the stage 2 loads and MRN.
6. One PMOS strip in a VDDA well. The standby ties share their sources with
   the stage devices, and the strip ends in MTC, the reset PMOS MRP and the
   input device MP1. A second strip to its right holds the holder's MHB and
   the ties MHTD and MHTG.
7. The well's tap rail on VDDA.
8. The holder row in the same well, with the tie MHTT, the replica stack
   MHR1 to MHR8 and MHG, and beside it the holder's sink MHC.
9. The kit's sg13g2_and2_1 (mirrored) and sg13g2_inv_1, placed from the
   kit's own GDS, with their own rails joined on Metal1.

MRP sits directly above MRN, so COMP and N1 run straight up between the two
halves of the reset switch. Both are 0.15 um by 0.13 um, so that little
channel charge lands on COMP when RST falls, and each is drawn at the
contact pitch of a 0.5 um gate with the short gate centred in diffusion,
which keeps the routing of the earlier 0.5 um switches. COMP is on Metal1
and Metal2 only, and carries 1.32 fF of extracted wiring. Metal2 links the
rows, and RST alone climbs to the inverter on Metal3. A Metal2 trunk on the
right joins the three VSS rails.

## 2 Clamp

MCL, a PMOS of 0.15 um by 0.5 um from COMP to VSS with its gate on N1,
keeps COMP a little above the first stage's trip voltage once the stage has
decided that COMP rises, so that COMP no longer pulls the DAC's bit lines up
(design notes, Section 3.4). In reset COMP and N1 are shorted, so MCL has
no gate voltage and is off. When COMP falls N1 rises to VDDA, and in
standby both are tied to VDDA, so MCL is off then too. Its terminals are
drawn as the following table gives.

| terminal | net  | where                                                   |
|----------|------|---------------------------------------------------------|
| source   | COMP | contact under the COMP strap from MRN to the PMOS strip |
| gate     | N1   | contact above the channel, via onto the N1 lane         |
| drain    | VSS  | Metal1 strap down to the VSS rail under stage 2 and 3   |
| body     | VDDA | well spur joined to the PMOS strip's well               |

COMP gains no metal from the clamp, since its contact lies under the strap
that was already there. The gate's via lands on the N1 lane, which already
crossed the spot. The spur keeps at least 0.31 um from the diffusion of the
stage 2 loads and of MRN, and the gate pad keeps 0.20 um from MTC's poly
above it. Extracted before and after the clamp was drawn, the wiring on
COMP went from 1.24 fF to 1.32 fF and the wiring on N1 from 4.18 fF to
4.48 fF. The 0.08 fF added on COMP is coupling to N1, through the gate's
pad and via beside the COMP strap, and N1 gains that pad, the gate's poly
up to it and the via.

## 3 Dump holder

The holder keeps the DAC's dump node DUMP near the first stage's trip
voltage. Its devices are drawn as the following table gives.

| device        | size (W/L, um) | where                                     |
|---------------|----------------|-------------------------------------------|
| MHR1 to MHR8  | 0.5/0.5 each   | holder row, over MP1, gates on HT         |
| MHG           | 1/0.5          | holder row, end of the stack              |
| MHN           | 1/4            | row 4, beside MRN, gate on VBN            |
| MHB           | 0.5/1          | second PMOS strip, gate on HT             |
| MHC           | 4 x 3/0.5      | holder row, right, gates on HG            |
| MHTT          | 0.15/1         | holder row, left end, HT to VDDA          |
| MHTG, MHTD    | 0.15/1         | second PMOS strip, HG and DUMP to VDDA    |

The eight stack devices in series have 1/8 of MP1's W/L and carry MHN's
32 nA, 1/8 of MP1's current in reset, so HT sits near the trip voltage. The
stack lies directly over MP1 with the same orientation, and MHN is drawn
like the stage 1 loads whose current it copies. MHG puts HG one PMOS drop
below HT. MHC, a common-gate PMOS on HG, takes the dump current from DUMP to
VSS, and MHB adds about 130 nA so that MHC never starves. MHC is drawn as
four fingers of 3 um, which LVS merges into the schematic's one 12 um
device. All PMOS bodies are on VDDA in one well.

HT runs on a Metal1 bar under the stack and crosses to MHB's gate on Metal2.
HG runs on a Metal1 bar over MHC's gates and drops on Metal2 to MHTG and to
MHN's drain. MHC's sources and drains are joined by Metal2 bars, the drains
reach the VSS trunk through one Metal1 strap, and DUMP drops on Metal2 to
MHB and MHTD. EN reaches MHTT from its climb to the and2, and reaches MHTD
and MHTG from the stage ties' EN bar, over the COMP strap on Metal2.

## 4 Ports

Every port is labelled on metal in the top cell, as the following table
gives.

| port | layer  | place                                   |
|------|--------|-----------------------------------------|
| COMP | Metal1 | strap from MRN up to the PMOS strip     |
| DUMP | Metal1 | MHC's first source contact              |
| RST  | Metal3 | climb from MRN's gate to the inverter   |
| EN   | Metal1 | gate bar of the standby ties            |
| DEC  | Metal2 | stub on the and2's output               |
| VBN  | Metal1 | bar between the stage 1 strips          |
| VDDA | Metal1 | well tap rail                           |
| VDDD | Metal1 | rail across the kit cells' tops         |
| VSS  | Metal1 | bottom rail                             |

## 5 Checks

`signoff run signoff/csar_comparator.toml` judges the cell, loaded by the
drawn DAC. In run J (the csar overview, Section 2.1) it ended SIGNOFF PASS,
and its checks gave the figures in the following table. The wiring on a
node is the sum of the extracted capacitors that touch it, as a pex run by
hand on the same layout gave it.

| check | figure                                                         |
|-------|----------------------------------------------------------------|
| drc   | no violation of the kit's KLayout deck                         |
| lvs   | 43 devices and 9 ports match, ports in the schematic's order   |
| pex   | 40.4 fF of wiring in all, 1.32 fF of it on COMP, 4.48 fF on N1 |

The figures without the clamp in Section 2 come from a pex run by hand on
the script as it stood before the clamp.

`make layout_rules` runs tools/layout_rules.py, the project's own measure
of the kit's latch-up rule LU.b and its wide-metal spacing rules, on this
cell and on the DAC where its GDS exists. It finds no violation in the
comparator. The script checks the wide-metal spacings without shielding.
The kit's shielded check does not see two lines that are both wider than
0.39 um and 0.23 um apart on Metal2, and the script does.

The comparator bench of the same configuration, at the slow corner, printed
resolve_ns = 110 with wrong_decisions = 0 in run J. Each recovery trial
follows a full-scale trial of the other sign. The four 2 nA trials gave the
figures in the following table, where a resolve time of 0 means that DEC
started right and stayed so.

| trial                       | applied difference (nA) | resolve time (ns) |
|-----------------------------|-------------------------|-------------------|
| plain, aimed at +2 nA       | +2.009                  | 98                |
| plain, aimed at -2 nA       | -1.994                  | 0                 |
| recovery, aimed at +2 nA    | +1.302                  | 110               |
| recovery, aimed at -2 nA    | -1.653                  | 60                |

The COMP capacitances printed by the same run are given in the following
table. They include the DAC's load.

| DAC code | COMP capacitance (fF) |
|----------|-----------------------|
| 0        | 43.2                  |
| 128      | 53.7                  |
| 255      | 66.2                  |

## 6 Planted fault

tests/faults/comparator_dump_open.patch leaves out the Metal1 strap from
MHC's last drain contact to the VSS trunk. The sign-off configuration plants
it, rebuilds the layout and expects LVS to fail. In a copy of the work tree
under /tmp, `git apply --check` took the patch cleanly. With the patch
applied, `make layout_comparator` run and LVS run against
build/xschem/csar_comparator.spice, LVS failed as meant, with 25 nets in the
layout against 24 in the schematic, since MHC's drain becomes a net of its
own. In run J the configuration's fault check reported the fault caught by
LVS of csar_comparator.

## 7 Picture

doc/csar_comparator_layout.png shows the cell with the kit's layer colours.
It is made by `make layout_comparator_png`, which renders the GDS through
KLayout's LayoutView in $PYTHON_EXE, and was run by hand with that command
on the work tree.
