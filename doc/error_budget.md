# csar error budget by source

## 1 Design

The plan divides the converter's systematic error at full scale, without
mismatch, among its sources so that the codes row of 1 LSB holds at every
corner (csar architecture, Section 6). This document gives each source as
measured at tt, slow and fast from device currents in one bench,
error_budget, and the margin that remains to the 1 LSB row. The comparator
offset is not measured here and is carried at its budget of 0.10 LSB.

The bench holds csar_bias, csar_memory and the extracted csar_dac. The DAC
stays at code 255 and drives its own COMP source, so its full-scale current
is read apart from the held current at the memory's output. Both sources
follow a copy of the comparator's first stage in reset, and DUMP is held at
the same trip voltage through a sense source. IIN is a
current with 1 pF and 10 GOhm, IUNIT 4 nA with 1 pF and 1 TOhm, and the
logic levels come through 1 kOhm into kit buffers. The post script
tools/error_budget.py prints each source in LSB of 4 nA.

## 2 Operation

The blocks start from their operating point with EN high and SAMPLE high, as
while the memory's wake latch holds its gate switch closed after standby.
Frames of 10 us follow, each with SAMPLE high for 1.5 us and CONV high from
2 us to 10 us. Three frames at zero input bring the gate lines to the ripple
that the frames leave on them, and four more frames with inputs of 0, 0,
1020 nA and 0 form the table. The first of these has no frame before it in
the table and is not read. Every later frame is read 1 us after CONV rises,
early in the hold, and 0.5 us before CONV falls, at its end.

The sources are measured as the table below gives. Where a source has
several reads, the one of largest magnitude is taken, with its sign.

| source | printed as | measured as | sign |
|---|---|---|---|
| DAC full scale | dac_full_scale_lsb | DAC current at code 255 over the current that reaches the bias's input diode, less 255 | positive when the DAC is high |
| half unit | half_unit_lsb | DUMP current at the end of the hold over the same current, less 0.5 | positive when high |
| DAC gain against IUNIT | dac_gain_lsb | full scale less half unit, as both move the top transition | positive when codes read low |
| IUNIT loss | iunit_loss_lsb | 255 times the share of the 4 nA source that does not reach the input diode | positive for a loss |
| held-current error | held_zero_lsb, held_full_lsb | held current less the pin's current and the half unit, at zero and at full-scale input | positive when held is high |
| sampling residue | residue_lsb | held error at zero input right after the full-scale frame, less that right after a zero frame | positive when held is high |
| input loss | input_loss_lsb | current in the 10 GOhm as SAMPLE falls | positive for a loss |

The pin's current is the source less the current in its 10 GOhm as SAMPLE
falls, so that the input loss is counted once. The half unit of the held
rows is read at the end of the hold, because DUMP carries nothing while CONV
is low and settles for about 3 us once it carries the half unit again.
total_lsb adds the magnitudes of the DAC gain, IUNIT loss, the worse held
row, the residue and the input loss. margin_lsb is 1 LSB less total_lsb
and the comparator's 0.10 LSB.

## 3 Results

The measured sources stand beside the plan's budgets in the table below, in
LSB at full scale, as the post script prints them. Rows over their budget
are marked with an asterisk.

| source | budget | tt | slow | fast |
|---|---|---|---|---|
| DAC gain against IUNIT | 0.25 | +0.1161 | -0.2938 * | +0.3240 * |
| of it, DAC full scale | | +0.1153 | -0.2951 | +0.3297 |
| of it, half unit | | -0.0008 | -0.0012 | +0.0057 |
| IUNIT loss | 0.13 | +0.1106 | +0.1526 * | -0.0221 |
| held-current error, zero input | 0.25 | -0.0101 | +0.0820 | +0.1026 |
| held-current error, full scale | 0.25 | +0.0688 | +0.2385 | -0.1098 |
| sampling residue after full scale | 0.10 | +0.0861 | +0.0627 | +0.1322 * |
| comparator offset | 0.10 | not measured | not measured | not measured |
| input loss in the 10 GOhm | 0.02 | 0.0147 | 0.0158 | 0.0134 |
| measured sources, total | 0.75 | 0.3963 | 0.7634 | 0.6015 |

The margin to the 1 LSB row, with the comparator at its budget, is given by
corner in the table below against the plan's 0.15 LSB.

| corner | total with comparator | margin |
|---|---|---|
| tt | 0.496 | 0.504 |
| slow | 0.863 | 0.137 |
| fast | 0.702 | 0.298 |

The slow corner keeps 0.137 LSB, less than the planned margin, and four
rows pass their own share: the DAC gain at slow and at fast, the IUNIT loss
at slow and the residue at fast. Against the runs on commit 3f378df the DAC
gain at slow moved from -0.219 to -0.294 LSB. At slow the driver line
VBPCD sits 9 to 10 mV above VBPC (csar bias and DAC: design notes, Section
1.3), so the bit lines sit that much higher and the units carry about
0.3 nA less at full scale.

These figures come from `make -j2 error_budget` on commit 2806d1d, by hand
on the work tree, whose bench holds DUMP at the trip voltage where the
comparator's holder now keeps it. ngspice printed 63 s, 59 s and 63 s of
analysis time at tt, slow and fast. The bench resolves its rows to about
0.02 LSB, since it is still settling by about as much from frame to frame
at fast.

## 4 Parts of the rows

This section keeps the analysis of the runs on commit 3f378df, before the
driver line VBPCD and the dump holder, and was not redone on the rows of
Section 3.

The bench also prints the DAC current, the current that reaches the input
diode and the bias's reference current per unit at the end of the last
hold. From them the DAC's full scale splits into the bias's NMOS mirror of
1 to 16 and the PMOS array against the reference units, as the table below
gives in LSB.

| part, end of the last hold | tt | slow | fast |
|---|---|---|---|
| DAC full scale | +0.165 | 0.000 | +0.334 |
| NMOS mirror, reference unit against the input diode | +0.237 | +0.047 | +0.470 |
| PMOS array against the reference units | -0.072 | -0.047 | -0.136 |

At fast the reference units carry 0.18% more than the input diode, which
alone is 0.47 LSB at full scale. At tt and fast the DAC row's worst read is
the end of a hold. At slow it is the early read of the full-scale frame,
-0.220 LSB, where the end of the last hold reads 0.000 LSB.

The frames move the gate lines. In a run of the same deck at tt with VBP
and VBPC added to the table, the rise of CONV moved VBPC up by 2.1 mV and
VBP up by 17 uV, and the DAC's full-scale current fell by 0.25 nA
(0.06 LSB) over the next 1.5 us. VBP recovered over about 7 us, while VBPC
drifted back over the rest of the frame. After the full-scale sample, VBP
sat 25 uV high and the DAC current about 1 nA (0.24 LSB) below its value at
the end of a hold. Between the early and the end read of one frame, the DAC
current moves by 0.08 to 0.20 LSB at the three corners.

Of the IUNIT row, the simulator's rshunt of 1 TOhm on every node takes
0.073, 0.105 and 0.034 LSB at tt, slow and fast, and the bench's 1 TOhm
takes 0.024, 0.035 and 0.011 LSB. The rshunt share comes from operating
points of csar_bias alone at each corner, with rshunt at 1e12 and at 1e18.
The rest is gate current off the node at tt and slow, about 0.2 pA, while
at fast the devices on the node feed it with about 0.9 pA, as the bias's
own figures give (csar bias and DAC: design notes, Section 5). Without
rshunt the IUNIT row at slow would be within its share.

## 5 Comparison with the converter's codes

The whole converter in run C (csar overview, Section 2.3), on the circuits of commit
3f378df, read codes lower than these rows explain. The table below gives the
shift of the transition that each reading needs, in the direction that reads
low, against the largest shift in that direction that this bench's rows
allow at that code.

| input | corner | code read | ideal | shift needed | rows of this bench, at most |
|---|---|---|---|---|---|
| 10.9 nA | tt | 2 | 3 | 0.23 LSB | 0.04 LSB |
| 1013.3 nA | tt | 252 | 253 | 0.83 LSB | 0.12 LSB |
| 858.2 nA | fast | 213 | 215 | 1.05 LSB | 0.44 LSB |

The rest, 0.19 to 0.71 LSB, lies in what this bench leaves out (Section 6),
and is larger than the comparator's budget.

Much of the rest was then traced to the comparator. Its reset PMOS left
its channel charge on COMP as RST fell, about 1.2 nA against every positive
difference at fast, and the reset switches are now of minimum size (csar
design notes, Section 3.3). In runs E and F (csar overview, Section 2.1) the
codes read within 1 LSB at every corner, 858.2 nA reading 214 at fast.

## 6 Not measured

The comparator's offset, from reset injection and kickback, is not measured
here. The comparator bench reads the difference that each trial applies
against the held and DAC currents of the same run, and is the place for it.
The bench holds COMP at the trip voltage, so the held current's move under
COMP's real excursions is left to the sample_hold bench. The DAC is read
only at code 255 and with a static code, so its settling after each trial
and the bit drivers' kicks on VBPCD are not covered. Mismatch, noise and the
start from standby are not part of this budget. The bench starts from the
operating point because, from standby, the transient with the extracted DAC
stopped on the sense sources' branch currents within 100 ns at tt.
