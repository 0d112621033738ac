# csar leaf cell schematics

## 1 Design

The five leaf cells in xschem/ are drawn with wires on the kit's symbols, so
that their topology reads from the drawing: csar_bias, csar_memory,
csar_dac_unit, csar_comparator and csar_power. Each cell is what the plan
describes (csar architecture, Section 5). The drawings were redrawn from
cells in which every device pin was joined by a net label alone, and each
still netlists to the same devices, with the same instance names, models,
parameters and node names.

![csar_memory schematic](csar_memory_schematic.png)

The picture above is csar_memory as xschem exports it, made by step 6 of
Section 4 at commit 6a0469d.

## 2 Drawing conventions

Every cell follows the same conventions, listed below.

1. VDDA, or VDDD in csar_power, is a rail along the top of the devices it
   feeds and VSS a rail along the bottom, each with its port at the left
   end.
2. Signal flow runs from left to right. Inputs enter on the left and
   outputs leave on the right. A port on a node inside the drawing (IIN,
   SNODE and OUT of csar_memory, IUNIT and the five lines of csar_bias)
   sits at the end of a short stub on that node, and DUMP of
   csar_comparator enters at the right beside its holder.
3. A cascode stands directly below its PMOS source, or above its NMOS
   sink, and the bodies of a stack share one wire where they sit on the
   same rail.
4. A current mirror is a pair with its gates joined by a wire, and a
   diode connection is a short loop from gate to drain.
5. A switch stands in line with the path it switches. A complementary
   switch is an NMOS and a mirrored PMOS side by side, with both top
   terminals on one node and both bottom terminals on the other.
6. A body tied to the device's own source is a short hook to the source
   wire. A body on a rail that has no wire nearby carries the rail's label.
7. A net label joins pins only for a port net that reaches a gate far
   from its pin (VBP, VBPC, EN, CONV and IUNIT), for a rail, and for the
   control lines of the memory's local logic (SG, SGB, CONVB, TIE, TIEB and
   ENB) and of the bias's enable inverters (ENB and ENI) at the switch
   gates. The two inputs of csar_memory's drain
   regulator also take G and D by name, since a wire to either would cross
   the regulator's own output. All other inner nets are wired and carry
   their name on the wire, so every node keeps its name, including D of
   csar_memory and REF of csar_bias, which the benches probe.
8. The reasons for the sizes stand beside the devices as short notes, and
   each file carries a ruled banner with its name.

Arrays keep their form: CC[4:0] in csar_bias stays one instance with a bus
name, the units that carry m= keep it, and the eight stage 1 loads of
csar_comparator stay eight instances.

## 3 Cells

The cells are laid out as the following table gives.

| cell | left to right |
|---|---|
| csar_bias | enable inverters, NG follower and its bias sink, IUNIT diode, 1:16 copy under the PMOS reference and CC, gate-line helper with its tail, follower and pull-up, cascode line with CPC, driver cascode line with CG and its standby ties, NMOS lines |
| csar_memory | local logic, drain regulator, memory with J above and hold capacitor and gate switch beside it, input bias IA, input and steering, input bias IB, replica |
| csar_dac_unit | one PMOS unit from VDDA to BL |
| csar_comparator | standby tie of COMP, reset switch across stage 1, clamp of COMP under MP1, stage 1 with its eight loads, stages 2 and 3 with their ties, output gate, dump holder with its ties |
| csar_power | power switch with the decap, reset release, output clamps |

The NG copies of csar_bias stand in one row, with both gates of each stack
on one gate line below them. In csar_memory the steering switches join the
vertical nodes BA, IIN, IX, BB, SNODE and R, and each horizontal line runs
below the end of every column that it does not join, so none crosses.

The driver cascode line of csar_bias stands in two columns. The replica
MRS and the drop MRG stand over their tail on the left, and the copy MU and
the follower MRF stand on the right, so that both mirrors join their gates
by straight wires between the columns. The ties of
VGC and VBPR and the capacitor CG stand to the left of the first column.

The replica stack of the dump holder in csar_comparator is eight instances
in one column, MHR1 at the top, with its gates on one line to the right that
also feeds MHB. MHG and the sink MHN stand below the stack, and MHB and the
common-gate device MHC form a second column on DUMP.

The clamp MCL of csar_comparator stands between the reset switch and stage
1, directly under the input device MP1. Its source climbs to COMP at MP1's
gate, its gate reaches N1 by a short wire to the right, and its drain and
body carry the VSS and VDDA labels below it.

## 4 Checks

The redrawing was checked by netlisting every cell before and after and
comparing the netlists device for device. tools/compare_netlists.py reads
two netlists, or two folders of them, and compares each subcircuit's
ports in order, its pin directions and its device lines in any order. It
exits with 1 on any difference and with 2 on a file that is missing or
cannot be parsed. Its tests are tests/test_compare_netlists.py, with the
cases in tests/cases/netlists/.

The following commands were run with PDK_ROOT set, from the project root.

1. The cells before the redrawing, from commit 0521618, were netlisted in
   a copy:

       git archive 0521618 | tar -x -C /tmp/base
       make -C /tmp/base netlists

2. The redrawn cells were netlisted in place with `make netlists`.
3. The two sets were compared:

       python3 tools/compare_netlists.py /tmp/base/build/xschem build/xschem

   It printed the lines below and exited with 0.

       csar_bias.spice: same, 44 devices
       csar_comparator.spice: same, 22 devices
       csar_dac_unit.spice: same, 1 device
       csar_memory.spice: same, 58 devices
       csar_power.spice: same, 22 devices
       5 same, 0 different

4. The planted fault tests/faults/bias_compensation_one_cap.patch was
   applied to a copy of the redrawn project and the bias was netlisted:

       git archive HEAD | tar -x -C /tmp/fault
       cd /tmp/fault
       patch -p1 < tests/faults/bias_compensation_one_cap.patch
       make build/xschem/csar_bias.spice

   The patched netlist holds one XCC line where the redrawn one holds five,
   and the comparison against the unpatched netlist printed the lines below
   and exited with 1.

       csar_bias.spice: csar_bias: XCC new after
       csar_bias.spice: csar_bias: XCC[0] missing after
       csar_bias.spice: csar_bias: XCC[1] missing after
       csar_bias.spice: csar_bias: XCC[2] missing after
       csar_bias.spice: csar_bias: XCC[3] missing after
       csar_bias.spice: csar_bias: XCC[4] missing after
       csar_bias.spice: DIFFERENT, 6 differences
       0 same, 1 different

5. `python3 -m pytest -q tests` printed 143 passed.
6. The picture of Section 1 was exported by xschem without a display,
   converted by rsvg-convert from Debian's librsvg2-bin, and reduced to 32
   colours by ImageMagick:

       xschem -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
         --tcl 'set undo_type memory; set dark_colorscheme 0' \
         --command 'xschem print svg /tmp/csar_memory.svg 2443 864 -3170 -1120 2260 800; xschem exit closewindow' \
         xschem/csar_memory.sch
       rsvg-convert -b white -o /tmp/csar_memory.png /tmp/csar_memory.svg
       convert /tmp/csar_memory.png -colors 32 PNG8:doc/csar_memory_schematic.png

The clamp MCL of csar_comparator, and the single-device copies MRS and MU
of csar_bias, were drawn after these steps. Each time the cell's netlist
from `make netlists` was compared with tools/compare_netlists.py against the
netlist that it was drawn to, a file written by hand in the build tree, and
the comparison printed "same" for both cells, with 37 devices in
csar_comparator and 56 in csar_bias.

## 5 Notes

xschem's own PNG export writes no file without a display, so the picture
goes through SVG. ImageMagick alone failed to render xschem's SVG of a whole
cell, and librsvg2-bin is not among the packages that the project installs,
so make does not rebuild the picture.

The kit's MIM capacitor symbol shows its capacitance as an expression that
xschem cannot evaluate for widths written with a unit suffix, so a long
formula stands to the left of CC, CH and Cdecap. The drawings leave room
for it.
