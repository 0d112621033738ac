=====================================================
csar  8-bit current-input SAR ADC, IHP SG13G2
=====================================================

1. Description
==============

csar converts a sensor current of 0 to 1.02 uA into 8 bits at 100 kS/s
from a 1 MHz clock, on a 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). The
input current is held in a class-A current memory, and in every bit cycle
the held current is compared against a binary-weighted current DAC by an
integrating current comparator, so no residue is copied between cycles.
The LSB is the unit current IUNIT of 4 nA supplied to the pin IUNIT, and
every current in the converter is a copy of it, so the transfer is
ratiometric to IUNIT and the ideal code is round(IIN / IUNIT), clipped to
0 and 255.

The converter holds four analog blocks and the controller, as below.

==================  ===============================================================
block               function
==================  ===============================================================
csar_bias           copies IUNIT into the gate lines of the DAC, memory and
                    comparator; a helper amplifier drives the DAC's gate line,
                    and a PMOS follower holds the on level of its switch drivers
csar_memory         holds IIN plus the DAC's half unit on a MIM capacitor; its
                    bias J comes from one source in both phases and cancels
csar_dac            255 PMOS units of 4 nA in eight bits; each bit's switch pair
                    steers into COMP or a dump node held near the trip voltage
csar_comparator     current-limited long-channel inverter chain with a reset
                    switch; it holds the dump node near its trip voltage and
                    clamps COMP once a trial is decided; its last stage drives
                    DEC on VDDD
csar_sar            ten-cycle SAR controller in sg13g2_stdcell, on a switched
                    supply VDDL from csar_power, with a 1024-clock wake-up
==================  ===============================================================

The DAC and the comparator are drawn, and every figure that names them
comes from their extracted netlists (capacitance only). The other analog
blocks are schematics with junction areas. The controller is routed by
the kit's stock OpenROAD flow (Section 8). This datasheet is kept as
reStructuredText; no PDF is built, since the machine has no PDF writer.

2. Pins
=======

The top level csar_adc has the pins in the table below. Digital pins are
1.2 V CMOS on VDDD.

============  ==========  ===========================================================
pin           direction   function
============  ==========  ===========================================================
VDDA          supply      analog supply, 1.08 to 1.32 V
VDDD          supply      logic supply, at the voltage of VDDA
VSS           ground      common ground
IIN           analog in   sensor current into the pin, 0 to 1.02 uA
IUNIT         analog in   unit current into the pin, 4 nA, from a cascoded source
EN            in          enable; low is standby and resets the controller
CLK           in          conversion clock, 1 MHz (2 MHz for 200 kS/s)
DOUT[7:0]     out         last result, held for a whole frame
DRDY          out         high for one clock in every frame once the wake-up has passed
============  ==========  ===========================================================

3. Operation
============

3.1 Frame
---------

A conversion takes a frame of ten clock cycles, and one frame follows the
next without a gap. The lines that the controller drives inside the
converter follow the table below.

=====  ==============================  =====  ================  ====================================
cycle  SAMPLE                          CONV   RST               DAC
=====  ==============================  =====  ================  ====================================
0      high                            low    high              all bits to the dump node
1      high, falls at the falling      low    high              as in cycle 0
       edge
2      low                             high   first half        B7 tried
3..9   low                             high   first half        previous bit kept or cleared, next
                                                                bit tried
=====  ==============================  =====  ================  ====================================

The memory samples while SAMPLE is high and freezes IIN plus the half
unit (2 nA) when SAMPLE falls, half a cycle before IIN is steered away
from it. In cycles 2 to 9 the memory's output and the DAC meet at COMP.
The comparator is reset while CLK is high and integrates the difference
while CLK is low; DEC is high when the held current exceeds the DAC's, and
the bit is then kept. The bits that the DAC does not steer into COMP flow
into the dump node, which the comparator holds within about 50 mV of its
trip voltage, and once the comparator has decided that COMP rises, a clamp
keeps COMP near the trip voltage, below the DAC's bit lines. DEC is registered at each rising edge from cycle 3
to the next cycle 0, where DOUT takes the result and DRDY is high for one
clock. DAC bits change only while RST is high.

3.2 Start-up and standby
------------------------

With EN low the bias, the memory and the comparator are off, the
controller's supply VDDL is switched off, and always-on gates hold DOUT
and DRDY low. When EN rises the bias starts, and two always-on flip-flops
release the controller's reset on the second falling clock edge after
VDDL is up. DRDY stays low for the first 1024 clocks after the release,
while the bias settles. At the slow corner it settled to 0.2% in 161 us
(Section 5.3) after only 30 us with EN low, with the reference still
partly charged and a lighter VBP load than the memory's. A start from
full standby takes longer. The first DRDY came at clock 1030 of the RTL
and of the gate netlist in run J. The input and the clock may run while EN is low.

4. Characteristics
==================

The table below gives every row of the specification and the project's
own rows with the figure of run J, the whole CI run on a clean clone of
commit "Driver line's stack copies drawn as single devices, so no node
floats in standby" (2806d1d), unless another run is named. The view is
the extracted layout of the DAC and comparator with the other blocks as
schematics, unless the table says otherwise; the model's rows use the
model fitted at that corner.

.. list-table::
   :header-rows: 1
   :widths: 26 12 44 10 8

   * - row
     - limit
     - run J
     - corner
     - view
   * - codes_typical, worst code error, eight-point set
     - 1 LSB
     - 1 LSB: 3, 253, 37, 214, 72, 178, 108, 143 for 10.9, 1013.3, 147.3, 858.2, 289.7, 712.9, 433.1 and 571.4 nA
     - tt
     - layout
   * - codes, worst code error
     - 1 LSB
     - 1 LSB at each corner; slow 3, 254, 37, 215, 73, 178, 108, 143; fast 3, 253, 37, 214, 72, 178, 108, 143
     - all
     - layout
   * - codes_held_full_scale (own)
     - 1 LSB
     - 1 LSB: 1018.4 nA held through three frames read 254, 255 and 254 in every frame at tt, slow and fast
     - all
     - layout
   * - dac_in_conversion (own)
     - 1 nA either sign
     - 0.48, 0.65, 0.43 nA: the DAC's current at the end of each reset of those frames less its DC sweep
     - all
     - layout
   * - dump_hold (own)
     - 100 mV
     - 40.1, 45.3, 38.2 mV: largest \|DUMP - COMP\| over 0 to 1.03 uA of dump current
     - all
     - layout
   * - codes_after_full_scale (own)
     - 1 LSB
     - 0 LSB: 10.9 nA and 0 read 3 and 0 right after full scale
     - all
     - layout
   * - convert_bias_on, convert_frame_edges (own)
     - 150 mV, 0
     - 309.8, 377.4, 223.5 mV; 0 edges missed
     - all
     - layout
   * - dac_dnl, 10 fixed-seed samples
     - 0.75 LSB
     - 0.09 to 0.24 LSB
     - tt
     - layout
   * - dac_inl, 10 fixed-seed samples, endpoint
     - 1 LSB
     - 0.10 to 0.25 LSB
     - tt
     - layout
   * - comparator_resolve, 2 nA either side
     - 500 ns
     - 110 ns, every trial right, recovery trials with +1.30 and -1.65 nA; COMP 43.2, 53.7 and 66.2 fF at codes 0, 128 and 255
     - slow
     - layout
   * - sample_hold, held current at the memory's output over 10 us
     - 0.5 LSB
     - 0.214 LSB (-0.85 nA)
     - fast
     - layout
   * - sample_hold_slow (own)
     - 0.5 LSB
     - 0.254 LSB (+1.02 nA)
     - slow
     - layout
   * - memory_offset, 10 samples (own)
     - 0.5 LSB
     - 0.14 to 0.27 LSB
     - tt
     - schematic
   * - bias_startup, 0.2% settling
     - 500 us
     - 161 us after 30 us with EN low, reference partly charged, lighter
       VBP load; a start from full standby takes longer
     - slow
     - layout
   * - bias_loop, phase margin
     - 45 deg
     - 56.8, 67.7, 53.5 deg
     - all
     - layout
   * - power, full-scale input
     - 13 uW
     - no value; 6.07 uW in run B (Section 10)
     - tt
     - schematic
   * - standby
     - 300 nW
     - 249.1 nW; least supply current 93.4 nA (own row, at least 0)
     - fast
     - layout
   * - wake-up rows (own)
     - 1024 to 1034 clocks, ordered release
     - first DRDY at clock 1030 on the RTL and the gate netlist, none earlier, every frame ten clocks; RSTN 1.98 clocks after VDDL is up, no early DRDY on transistors
     - tt
     - RTL, gates
   * - model_agreement, eight-point set
     - 1 LSB
     - 1, 1, 0 LSB at tt, slow, fast
     - all
     - model, layout
   * - enob (stretch)
     - 7.2 bit
     - 6.79, 6.84, 6.90 bit, noise from .noise (Section 6)
     - all
     - model
   * - logic_bench, logic_checks
     - 0, at least 1
     - 0 failures in 182310 checks
     - 
     - model
   * - logic_reset
     - 0
     - 0 unknown outputs
     - 
     - RTL
   * - flow_setup_slow, flow_hold_slow, 5% derate
     - 0 ns
     - 98.86 ns, 0.415 ns
     - slow
     - routed
   * - flow_setup_fast, flow_hold_fast, 5% derate
     - 0 ns
     - 99.54 ns, 0.175 ns
     - fast
     - routed
   * - flow_route
     - 0
     - 0 violations
     - 
     - routed
   * - codes_200k (stretch)
     - 1 LSB
     - 1 LSB: 3, 253, 38, 214, 72, 178, 108, 143
     - tt
     - layout

The DAC's and the comparator's own configurations (csar_dac and
csar_comparator) passed DRC, LVS and their rows in run J, with DNL of 0.09
to 0.24 LSB over the ten samples and the same resolve figures as above.

5. Curves
=========

Each figure below is made by tools/datasheet_plots.py from the folders of
a sign-off run, and its title names the run, the corner and the view. The
PNGs are generated files, committed with that script.

5.1 DAC transfer and linearity
------------------------------

.. image:: datasheet/transfer.png

The DAC's current into COMP at every code, its DNL and its INL after
endpoint gain correction, on the extracted DAC at tt for the ten
fixed-seed mismatch samples of csar_dac's dac_sweep in run J. The largest
steps sit at the major transitions of bits 5 to 7.

5.2 Codes at each corner
------------------------

.. image:: datasheet/codes.png

The code error of the eight-point set at tt, slow and fast in run J,
with the whole converter on transistors and the extracted DAC and
comparator. The markers of the three corners are set apart by 6 nA so
that they do not cover each other.

5.3 Bias start-up
-----------------

.. image:: datasheet/bias_startup.png

The DAC's full-scale current per unit and the memory's J per unit after
EN rises at the slow corner, bias with the extracted DAC array, run J.

5.4 Comparator decision
-----------------------

.. image:: datasheet/decision.png

COMP, DEC and RST at the slow corner over two trials at code 128 with the
held current 2 nA above and then 2 nA below the DAC's, with the extracted
comparator loaded by the extracted DAC and the memory, run J.

5.5 Power by block
------------------

.. image:: datasheet/power.png

The average supply current of each analog block over a full-scale frame at
tt, as power at 1.2 V. The analog blocks come from the bench
tb/power_blocks.spice (`make power_blocks`, by hand on commit 2806d1d), in
which ideal logic lines drive a full-scale frame; the logic's share is the
VDDD figure of run B, with the logic as transistors from the operating
point with EN high, which also holds the comparator's VDDD share drawn
above it. The driver line adds 288 nA to the bias and the dump holder 160
nA to the comparator against the earlier design. The whole converter's
power row has no value in CI (Section 10).

6. Model
========

model/csar_adc_model.sv is a real-number SystemVerilog model with the pins
of csar_adc, IIN and IUNIT being real currents in amperes. It instantiates
the controller's RTL and adds the reset release and output clamps of
csar_power, the held current, the DAC and the comparator:

* held(t) = GAIN x IIN + OFFSET + HALF x IUNIT + DRIFT(IIN) x t / span,
  frozen when SAMPLE falls, with the drift running linearly from
  DRIFT_ZERO at zero input to DRIFT_FULL at full scale;
* dac(B) = IUNIT x (ZERO + sum of the weights of the bits set);
* DEC = held - dac + COMPARATOR_OFFSET + n > 0, decided when RST falls
  and shown RESOLVE_NS later, with n Gaussian and seeded.

The command bench model fits these parameters at every corner from block
runs on the same netlists as the other benches: the 256-point DAC sweep on
the extracted DAC gives each bit's weight and the half unit, the memory
bench gives offset, gain and drift, and .noise of the memory in sampling
and of the comparator in reset gives the noise. ngspice's devices are
silent in a transient and it has no periodic noise analysis, so the noise
is an estimate: the memory's input-referred current noise is weighted by
what its own sampling cancels at the delay of each decision, and the
comparator's input voltage noise is charged onto 47 fF of COMP over the
half-period window. COMPARATOR_OFFSET is not fitted and stays 0. The
bench then converts the transistor run's inputs on the model without
noise, since the transient has none, and prints code_diff_lsb, and
converts a seeded record of 4096 samples of a sine of 505 nA about
510 nA, 127 cycles, with noise, for ENOB by a sine fit.

The fitted parameters of run J are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - parameter
     - tt
     - slow
     - fast
   * - BIT7 to BIT4, units
     - 127.939, 63.974, 31.995, 15.998
     - 127.813, 63.910, 31.962, 15.981
     - 128.096, 64.058, 32.043, 16.026
   * - BIT3 to BIT0, units
     - 7.999, 3.999, 2.000, 1.000
     - 7.989, 3.992, 1.997, 0.999
     - 8.017, 4.011, 2.008, 1.006
   * - ZERO, HALF, units
     - 0.000, 0.499
     - 0.000, 0.499
     - 0.003, 0.503
   * - GAIN
     - 1.0001
     - 1.0003
     - 0.9996
   * - OFFSET, nA
     - -0.03
     - 0.54
     - -0.01
   * - DRIFT_ZERO, DRIFT_FULL over 6.5 us, nA
     - -0.14, -0.63
     - 0.43, -0.34
     - 0.19, -0.33
   * - NOISE_ZERO, NOISE_FULL, nA rms
     - 2.50, 2.75
     - 2.41, 2.62
     - 2.25, 2.50
   * - of it, comparator, nA rms
     - 0.033
     - 0.031
     - 0.035
   * - codes on the model, eight-point set
     - 3, 253, 37, 215, 72, 178, 108, 143
     - 3, 254, 37, 215, 73, 179, 109, 143
     - 3, 253, 37, 214, 72, 178, 108, 143
   * - code_diff_lsb
     - 1
     - 1
     - 0
   * - enob_bits, SINAD
     - 6.79, 42.7 dB
     - 6.84, 42.9 dB
     - 6.90, 43.3 dB

Where the model and the transistors differ, the model reads one code
higher: one of the eight inputs at tt, two at slow and none at fast. The
transistors carry an error during conversion that the block runs do not
see. In the held frames of convert_hold the held current at the memory's
output stood -0.45, +1.04 and -0.77 nA from its sample at tt, slow and
fast, in the worst reset of the three frames. Inputs outside the
eight-point set and the DAC fault's effect on the weights are in
doc/model.md.

The noise estimate is 2.2 to 2.8 nA rms (0.56 to 0.69 LSB), most of it
between 10 and 100 kHz, which the memory's sampling does not cancel over
the 1.25 to 8.25 us between sample and decision. It is larger than the
plan's 0.25 LSB for the memory's sampled noise, and the model's ENOB of
6.79 to 6.90 bits misses the stretch row of 7.2 bits. Without noise the
model read 7.97 bits at tt with the parameters of run G.

7. Abnormal use
===============

The behaviour below is that of the model on the logic bench (doc/
logic_bench.md) unless a run on transistors is named.

=============================  ===================================================================
condition                      behaviour
=============================  ===================================================================
IIN above 1.02 uA              reads 255; 1.5 uA read 255 on the model. Not run on transistors,
                               where the memory's headroom at such a current is not characterised
IIN negative                   reads 0 on the model. Not run on transistors; a current drawn out of
                               the pin is outside the input range
EN low within a frame          the controller is reset at once, DOUT and DRDY go low and stay low,
                               and after EN rises the 1024-clock wake-up runs again before DRDY
CLK stopped                    the controller and DOUT hold; the held current droops by the memory's
                               drift for as long as the clock stands in a hold, and on restart the
                               frame resumes where it stopped; the logic bench's stop is short
                               enough that the ideal model's held current is unchanged
IUNIT missing                  the bias copies nothing, so the DAC, J and the comparator's sources
                               are off; the model reads 0 and says so once. Not run on transistors
=============================  ===================================================================

8. Controller layout
====================

The controller is placed and routed by the kit's stock OpenROAD flow from
the gate netlist that the transistor benches simulate (doc/flow.md). It is
116.5 um square, with no detailed-route or DRC violation, and its slack
with a 5% derate is in Section 4.

.. image:: csar_sar_routed.png

9. Changes from the published design
====================================

The converter carries the current-mode SAR of Długosz and Iniewski,
"Flexible Architecture of Ultra-Low-Power Current-Mode Interleaved
Successive Approximation Analog-to-Digital Converter for Wireless Sensor
Networks" (Sections 4 to 6), to SG13G2, with the changes in the table
below.

=======================================  =========================================  ==========================================================
published                                here                                       why
=======================================  =========================================  ==========================================================
0.55 V, 0.18 um CMOS, 1 nA unit,         1.2 V sg13_lv devices, 1.08 to 1.32 V,     the node chip's process and supply; at 4 nA the comparator
0 to 250 nA (Section 6, Table 2)         4 nA unit, 0 to 1.02 uA                    still resolves 2 nA within half a 1 MHz period
unused DAC currents to VDD (Section 4)   steered to a dump node near the trip       bit lines keep their voltage and stay off COMP, so COMP
                                         voltage, switch pairs as cascodes          stays small
two DC control voltages set the bits     an enable pin                              a control voltage is open to noise, and the node chip
and the sections (Section 5)                                                        switches the converter as a whole
pulse-generator clock with temperature   clock and unit current from the node       the node chip has both; the transfer is ratiometric to
compensation (Section 5)                 chip                                       IUNIT, so no temperature compensation is needed
eight interleaved sections (Section 5)   one section                                a bank sharing one bias is later work
no half unit                             half a unit added to the sample            codes centred on round()
=======================================  =========================================  ==========================================================

10. Open items
==============

The items that signoff/pending holds after run J are listed below, each
with its best figure.

=======================  =========================================================================
item                     state
=======================  =========================================================================
power                    no value in CI: started from standby with the logic as transistors,
                         ngspice stops with a time step too small on VDDA at the first clock
                         edge or at EN's rise under every supply and tolerance set tried; best
                         figure 6.07 uW at tt (VDDA 3.95 uW, VDDD 2.12 uW), run B, from the
                         operating point with EN high; by block (Section 5.5) the analog
                         blocks draw 3.93 uW from VDDA, 6.05 uW with run B's VDDD, an
                         estimate
enob                     stretch row, not met: 6.79 to 6.90 bits against 7.2 (Section 6)
tolerance_change         vntol=1e-5 in the convert benches moved two codes by one and the worst
                         held-current read by 0.35 nA at tt in the W5 test; the tighter abstol
                         and chgtol could be compared only at fast, where the held-current
                         error moved by 0.19 nA
bias_startup_load        the bias start-up bench loads VBP with less gate area than the
                         memory puts there; by scaling, about 20 us more than the 161 us printed
csar_bias_layout         the plan's drawn bias is not drawn yet; its schematic is simulated
csar_memory_layout       the plan's drawn memory cell is not drawn yet; its schematic is
                         simulated
standby_crossing_ss_hot  the standby bench at the ss_hot crossing runs out of its time where IIN
                         steps with EN low; 17.1 nW at ss_bcs and 249.1 nW at fast
                         (doc/crossings.md, Section 5)
=======================  =========================================================================

11. Runs outside CI
===================

The longer runs are make targets, recorded in doc/ with their results,
failures included, as listed below.

==========================  ====================================================  ===================
target                      what it runs                                          record
==========================  ====================================================  ===================
make error_budget           the plan's error budget by source, three corners      doc/error_budget.md
make -j3 crossings          each block's shortest bench at the crossing corners   doc/crossings.md
make -j8 code_crossings     eight-point and held codes at twelve crossings        doc/crossings.md
make model_inputs           model against transistors on other inputs, tt         doc/model.md
make model_fault_weights    the model's weights with the DAC bit-map fault, tt    doc/model.md
make power_blocks           supply current by analog block, tt                    this datasheet, 5.5
make flow_png flow_cells    the routed controller's picture and cell counts       doc/flow.md
==========================  ====================================================  ===================
