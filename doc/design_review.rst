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
       255); convert at 433.1 and 571.4 nA. Still open: the trial after a
       full-scale trial with COMP high reads 5.8 nA against the held
       current at slow and decides wrong, and COMP is 38 to 88 fF.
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
