==============================
csar design review findings
==============================

1. Scope
========

The plan was reviewed before design work for faults in normal operation, at
limits and mode changes, and against its budgets. Two more cases were found
later by reading the plan and the specification. Each row below gives the
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Figures quoted here name their runs in the README's
results table.

2. Findings
===========

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With switches in triode every bit line switched onto COMP loads it,
       and a 30 nA first stage cannot restore 200 to 350 fF in a reset.
     - Serious
     - Each switch pair is its bit's cascode (on gate at VBPC), so COMP sees
       nine drains. The first comparator stage runs at 256 nA in both
       phases.
     - comparator (recovery trials, COMP capacitance at codes 0, 128 and
       255); convert at 433.1 and 571.4 nA. In run D (README) every
       trial decides right at slow; COMP is 46 to 60 fF against the plan's
       30 fF, which stays a margin item.
   * - R2
     - A 10 GOhm source on IUNIT loses 10 to 30 pA, a 0.25 to 0.75% gain
       error.
     - Serious
     - IUNIT is fed through 1 TOhm and its node carries no switch.
     - convert at 1013.3 nA at every corner.
   * - R3
     - The controller's flip-flops alone leak more than the standby limit at
       the fast corner.
     - Serious
     - csar_power switches VDDL off with a PMOS header and clamps the
       outputs with always-on gates.
     - standby, logic as transistors.
   * - R4
     - With EN low a sensor still driving IIN charges the pin above VDDA and
       its current flows into the supply.
     - Serious
     - An NMOS shunt from IIN to VSS while EN is low.
     - standby at IIN of 0 and 1.02 uA, with the row standby_supply_sign
       failing on a negative supply current.
   * - R5
     - The pin's 1 pF on SNODE keeps a trace of a full-scale input after
       1.5 us of sampling.
     - Serious
     - IIN enters through a common-gate device into the memory or its
       replica, so the pin stays off SNODE.
     - convert, whose inputs alternate low and high.
   * - R6
     - A minimum NMOS switch on a mid-rail node does not conduct at the slow
       corner.
     - Serious
     - The gate switch sits on a node below 0.45 V, where an NMOS of 0.3 um
       conducts at the slow corner; mid-rail steering and output switches
       are complementary and 0.5 um long.
     - convert and sample_hold_slow at the slow corner.
   * - R7
     - The off gate switch leaks while COMP sits near a rail.
     - Serious at the fast corner
     - In hold the switch's far side is tied to the replica's gate node,
       which carries the same current, so the switch sees no voltage while
       COMP swings.
     - sample_hold through a real full-scale conversion.
   * - R8
     - One NMOS line cannot bias both the memory cascode and the comparator.
     - Serious
     - Separate lines VBN and VBNC.
     - convert at 1013.3 nA, sample_hold.
   * - R9
     - SNODE at 0.40 V and gm of 8 uS at full scale cannot both hold.
     - Margin
     - The budget is the memory drain's move between sampling and hold, at
       most 20 mV.
     - sample_hold prints drain_step_mv.
   * - R10
     - DRDY only on a changed code loses repeated results.
     - Serious for users
     - DRDY is high for one clock in every frame after the wake-up count.
     - wakeup (first DRDY at clock 1030 and one a frame after it); the logic
       bench is not built yet and is listed as pending.
   * - R11
     - Charge injection and the half unit's error make a nominal 2 nA trial
       anything from 1 to 3 nA.
     - Serious for the row
     - The comparator bench reads the held and DAC currents from device
       currents in the same run, sets IIN from them and prints the applied
       difference.
     - comparator.
   * - R12
     - Charge injection and kT/C do not close at the fast corner with
       250 fF.
     - Margin
     - A hold capacitor of 0.8 pF, a half-size dummy, and a gate switch that
       opens one gate delay before the diode switch.
     - sample_hold at the fast corner, which does not run yet (its operating
       point does not converge); sample_hold_slow reads 2.1 LSB. The
       model's noise is not built yet.
   * - R13
     - The unit sigma is 1.4 to 1.65%, not 1.2%.
     - Margin
     - 24 um2 of gate a unit, every unit its own instance.
     - dac_sweep over 10 seeds.
   * - R14
     - VBP carries about 350 gates and settles in 350 to 420 us.
     - Margin
     - A 400 us budget and a wake-up count of 1024 clocks.
     - bias_startup at the slow corner.
   * - R15
     - DNL and INL were said to need all three corners.
     - None
     - No change; a row with samples runs at the typical corner.
     - None needed.
   * - R16
     - DEC's polarity was not stated.
     - None
     - DEC is high when the held current exceeds the DAC's.
     - convert.
   * - C1
     - EN released the controller's reset while VDDL was still charging, so
       the flip-flops could wake in any state and DRDY could pulse early.
     - Serious
     - Always-on flip-flops in csar_power hold RSTN low until VDDL is up and
       release it on a clock edge.
     - wakeup_gates on the gate netlist as transistors (RSTN 1.8 clocks
       after VDDL is up); wakeup runs the product's 1024-clock count.
   * - C2
     - The common-gate input carries only IIN, so its conductance vanishes
       near zero input and the pin cannot settle after a full-scale frame;
       the convert order hid it.
     - Serious
     - A 256 nA bias flows through the common-gate device and a matched sink
       removes it at the device's drain; the memory's J is 512 nA, so its
       own loop settles at zero input too.
     - convert's frames from full scale to 10.9 nA and to 0 (row
       codes_after_full_scale, 0 LSB at tt).

3. Findings on the first landed design
======================================

The first landed design was read again at the netlist level, with short
runs of its own decks, and its next work orders were read by arithmetic.
The findings are listed in the table below. Figures name their runs, B to
F, which the README lists (Sections 2.1 and 2.3), and the other runs are
the block benches named beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The whole converter with EN high had no operating point at slow and
       fast, and the transient start could leave the bias off.
     - Serious
     - Every whole-converter bench starts in standby (EN low, clock held,
       controller in reset), raises EN at 2 us and starts the clock at
       250 us. Standby ties on the DAC bit lines and the comparator's
       stage nodes leave no node floating.
     - convert, convert_step and sample_hold at their corners; the row
       convert_bias_on prints VBP's drop below VDDA at the clock start.
   * - V2
     - One CI run took 73 minutes of wall time, too long for a 2-core
       machine.
     - Serious
     - The wake-up count runs in Icarus, the reset release on a 2 MHz clock,
       the frames after full scale in their own bench, and standby over
       200 us. Unit arrays became single instances, the converter benches
       convert from the frame at reset release, and the three
       configurations run at once (doc/design_notes.rst 4.6).
     - The README's run-time table and the whole CI's wall and CPU time.
   * - V3
     - VBNC did not follow the memory device over the corners.
     - Serious
     - An amplifier drives the memory's cascode and holds its drain 40 to
       55 mV below the held gate in both phases; VBNC biases nothing and
       csar_bias holds it at VSS (doc/design_notes.rst 2.7).
     - sample_hold at fast and slow, with the drain margin printed.
   * - V4
     - The held current moved after a full-scale trial of the other sign.
     - Serious
     - The output switch is an NMOS alone and the cascode's gate is local,
       so COMP at a rail no longer pulls VBP or VBNC (doc/design_notes.rst
       2.10).
     - comparator's recovery trials at slow, both right in run D (README).
   * - V5
     - The input bias's 1:1 sink gave a sampled offset of 1.8 LSB sigma.
     - Serious
     - Two bias sources take turns through the input, so the input bias
       cancels as J does (doc/design_notes.rst 2.9).
     - memory_offset over 10 fixed seeds at tt (row memory_offset).
   * - V6
     - The standby margin was 12%.
     - Margin
     - The B and BN clamps are removed (D1). Standby at fast read 298.8 nW
       in run C and 229.1 nW with the change in run F (README).
     - standby at fast; the crossings (doc/crossings.md), 229.1 nW at
       ff_wcs.
   * - V7
     - codes_typical sat at its limit with no budget by source.
     - Serious
     - The error budget is measured by source at each corner, with 0.18 to
       0.43 LSB of margin. The codes read lower than it explained, and the
       comparator's reset PMOS was found to put about 1.2 nA against every
       positive difference at fast; the reset switches are now of minimum
       size (doc/design_notes.rst 3.3).
     - doc/error_budget.md; codes at every corner (1 LSB in runs E and F).
   * - V8
     - The first frames after a settled bias were 2 to 3 LSB off.
     - Serious
     - The clamps hold the controller's reset levels, so the bit lines stay
       on DUMP while the bias settles (doc/design_notes.rst 5.1).
     - convert reads its first input in the first whole frame after reset
       release.
   * - V9
     - The DAC sweep held COMP and DUMP where the converter does not.
     - Margin
     - COMP is held by a copy of the comparator's first stage in reset and
       DUMP sits on its own sink.
     - dac_sweep in signoff/csar_dac.toml and signoff/csar.toml.
   * - V10
     - At slow the held current at zero input was 9 nA high.
     - Serious
     - As V3 and V5.
     - convert_step at slow (10.9 nA and 0 after full scale).
   * - W1
     - The CI budget did not close.
     - Serious
     - As V2.
     - The README's run-time table; pending item ci_budget while it is
       not met.
   * - W2
     - A DAC fault planted in its schematic could not move the extracted
       sweep.
     - Serious
     - The fault edits the bit map that both the layout script and the
       netlist script read.
     - signoff/csar_dac.toml, fault dac_bit7_unit_to_bit6.
   * - W3
     - comparator_resolve could run on a schematic DAC.
     - Serious
     - The comparator's configuration lists csar_dac as a second drawn cell.
     - signoff/csar_comparator.toml.
   * - W4
     - Replicas on VBP eat the start-up margin.
     - Margin
     - No full-size replica was added to VBP; the DAC's dummies add 33 gates.
     - bias_startup at slow on the extracted DAC.
   * - W5
     - Eight unchanged codes do not prove a tolerance change.
     - Margin
     - The held current was compared between reltol=1e-4 and 1e-3. The
       later vntol=1e-5 failed the test at tt, where two codes moved by
       one, and stands as an open item.
     - doc/design_notes.rst 4.5; pending item tolerance_change.
   * - W6
     - Nothing judged the bits' placement against a gradient.
     - Margin
     - The layout script prints each bit's centroid offset.
     - doc/dac_layout.md.
   * - W7
     - DRDY was stated two ways in the plan.
     - Margin
     - None needed here; DRDY pulses in every frame.
     - wakeup (gate netlist in Icarus).


4. Review of the changed design
===============================

The changes of architecture since the plan (the start from standby with its
standby ties, the reset-level clamps in csar_power, and the memory's
cascode amplifier with its input bias cancelled by two sources that take
turns) were read by one reader who had only the specification and the
changed schematics, netlists, controller and convert bench. The reader
worked cases by hand and with operating points, DC sweeps and AC runs of
single leaf cells, and ran no transient. The findings are listed in the
table below, with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Standby at ff, 1.32 V and 70 C sums to about 295 nW against 300 nW,
       119 nW of it in the 28 clamps, 16 of which (B and BN) hold no level
       that matters.
     - Margin
     - The B and BN clamps are removed (doc/design_notes.rst 5.2).
     - standby at fast; the crossing runs (doc/crossings.md).
   * - D2
     - reltol=1e-3 allows the held gate to settle 1.1 to 1.8 LSB short at
       full scale, which weakens the evidence for the 1 LSB codes row.
     - Margin
     - None. The held current read as sample_hold reads it agreed within
       0.01 nA between reltol=1e-4 and 1e-3 at tt and slow.
     - doc/design_notes.rst 4.5 (W5).
   * - D3
     - At 200 kS/s the input node, with the bench's 1 pF, settles to about
       2 LSB at tt and 3 LSB at ff 70 C after a full-scale to zero step.
     - Note
     - None; 200 kS/s is a stretch row.
     - convert_200k at tt.
   * - D4
     - With IUNIT missing the converter reads 255 for any input above zero
       and DRDY still pulses.
     - Note
     - None; the behaviour is stated for the datasheet's abnormal use.
     - Not covered by a bench.
   * - D5
     - The memory's wake latch never changes the gate switch, since the
       clamps hold SAMPLE high at every rise of EN.
     - Note
     - None; it costs two gates and no static current.
     - Not covered by a bench.
   * - D6
     - The memory adds 14.8 pF to VBP and costs the gate-line loop about
       7 degrees of phase margin; the bias benches carry only the DAC.
     - Note
     - None yet; at least 54 degrees remain at every corner by the
       reviewer's AC runs.
     - Pending item bias_startup_load.
   * - D7
     - The cascode regulator takes nearer 0.2 us than 0.1 us to recover
       after COMP falls to VSS.
     - Note
     - The schematic's note now says 0.1 to 0.2 us; the 500 ns reset
       covers it at 100 kS/s.
     - comparator (recovery trials) and convert.
   * - D8
     - No transistor bench starts with the clock already running or drops
       EN mid-frame.
     - Note
     - None at transistor level; the logic bench around the model will
       drop EN mid-frame.
     - Pending item logic_bench.

5. Findings on the held full-scale input
========================================

The landed converter was run whole at the fast corner with an input held
0.4 LSB below a code centre near full scale, and its DAC lines and dump
node were read at the end of every comparator reset. The repairs were then
run through the block benches, and the logs of the command benches were
read. The findings are listed in the table below, with what was done about
each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The command benches wrote their decks behind the corner's header,
       and the decks' default .param vdd=1.2 came after it, so the DAC
       sweep and the noise runs of the convert and convert_hold benches ran
       at 1.2 V at the slow and fast corners.
     - Wrong figure
     - tools/model_bench.py repeats the header's .param lines after every
       deck that it writes, and a test holds their order.
     - tests/test_model_bench.py; the DAC sweep's logs print VDDA's trip
       level at the corner's supply.
   * - X3
     - The switch drivers take their on level from VBPC, so every falling
       gate leaves its charge there. At fast 1018.4 nA read 254, 253 and
       253 in the three frames after the first (ideal 255), VBPC climbed
       by 12.3 mV over them, the held current fell 3.09 nA short of its
       sample and the DAC lay 3.13 nA from its DC sweep.
     - Serious
     - The drivers take VBPCD, a shunt-regulated copy of VBPC whose
       follower sinks their charge; VBPC carries 0.94 pF against the
       memory's kicks (doc/design_notes.rst 7.1).
     - convert_hold at every corner: codes_held_full_scale,
       dac_in_conversion, and the printed vbpc_climb_mv and
       vbpc_step_mv.
   * - X4
     - DUMP, on a diode-connected NMOS, sat at 0.01 to 0.27 V against a
       trip voltage of 0.78 to 0.97 V, so each steered switch's drain
       swung by up to 0.9 V, against the specification's dump node held
       near the trip voltage.
     - Serious
     - A common-gate holder in csar_comparator, biased from a replica of
       the first stage in reset, keeps DUMP within about 50 mV of the
       trip voltage (doc/design_notes.rst 3.2).
     - dump_hold at every corner; convert_hold prints DUMP at every reset
       end.
   * - X11
     - sample_hold read the memory device's drain current, which does not
       see the cascode and input-bias sources move. It gave 0.391 LSB at
       fast in run G, while on the same design the held current at the
       memory's output fell 3.09 nA (0.77 LSB) short of its sample in
       convert_hold at fast (by hand on commit 9589d21).
     - Serious for the row
     - sample_hold reads the current that the memory's output sinks from
       COMP through the metered top level, against the pin current and
       the half unit at the sample, with the DAC switching as in a
       conversion.
     - sample_hold at fast and slow.
   * - X12
     - With VBPC quiet, a full-scale trial that drives COMP above the bit
       lines drags them up through the on switches, the DAC units fall
       into triode and kick VBP, and the helper leaves 0.13 mV on VBP. The
       comparator bench's recovery trial aimed at +2 nA then read -2.57 nA
       at slow and was decided negative.
     - Serious
     - A PMOS from COMP to VSS with its gate on N1 sinks the excess once
       the first stage has decided, so COMP stays near the trip voltage
       (doc/design_notes.rst 3.4).
     - comparator at slow: every trial decided right, recovery trials
       printed.
   * - X13
     - bias_startup's 161 us was quoted as the start-up time, but its bench
       starts after 30 us with EN low and loads VBP more lightly than the
       memory.
     - Minor
     - The figure states those conditions.
     - bias_startup at slow.
