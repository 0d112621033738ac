# csar

csar is an 8-bit current-input successive-approximation ADC for IHP SG13G2.
It converts 0 to 1.02 uA into the pin IIN in steps of 4 nA, at 100 kS/s from a
1 MHz clock, from 1.2 V (1.08 to 1.32 V, 0 to 70 C). A held input current is
compared in every bit cycle against a binary-weighted current DAC by an
integrating current comparator, so no residue is ever copied between
cycles. The LSB is the unit current IUNIT of 4 nA from the bench, so the
ideal code is round(IIN / 4 nA), clipped to 0 and 255.

## 1 Block diagram

The converter has four analog blocks, the SAR controller and the
controller's power switch, connected as below.

```
 IUNIT, EN --> csar_bias -- VBP, VBPC, VBPCD, VBN, VBNC --> csar_dac, csar_memory, csar_comparator

 IIN --> csar_memory -- OUT ---+
              ^ SNODE <--------+---- csar_dac, half-unit cell while CONV is low
                               v
                             COMP <-- csar_dac, bits B[7:0] --> DUMP
                               |                                  ^
                               v                                  |
                        csar_comparator, reset by RST, holds DUMP-+
                               | DEC
                               v
 CLK, EN --------------> csar_sar, on VDDL from csar_power --> DOUT[7:0], DRDY
                               | SAMPLE, CONV, RST, B[7:0], BN[7:0]
                               +--> csar_memory, csar_dac, csar_comparator
```

The top level csar_adc (spice/csar_adc.spice) has the pins below.

| pin | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supply, 1.08 to 1.32 V; one ground |
| IIN | analog in | sensor current into the pin, 0 to 1.02 uA |
| IUNIT | analog in | unit current into the pin, 4 nA |
| EN | in | enable; low is standby and resets the logic |
| CLK | in | 1 MHz conversion clock |
| DOUT[7:0] | out | last result, held for a whole frame |
| DRDY | out | high for one clock in every frame after a 1024-clock wake-up |

## 2 Results

### 2.1 Figures

The table below gives each row of the specification, and the project's own
rows, with its figure. The DAC and the comparator are drawn (layout/) and
simulated on their extracted netlists (capacitance only); the other blocks
are schematics with junction areas. Every figure comes from `signoff run`
within `.ci/run` on a clean clone with an empty HOME, run J, of the commit
"Driver line's stack copies drawn as single devices, so no node floats in
standby", unless another run is named. Run J ended SIGNOFF OPEN for csar
(33 of 34 spec items passed, the one failing item on signoff/pending) and
SIGNOFF PASS for csar_dac and csar_comparator, with 235 tests passed.
doc/datasheet.rst gives the same figures with its curves.

| row | limit | figure | corner | view |
|---|---|---|---|---|
| codes_typical, worst code error | 1 LSB | 1 LSB: codes 3, 253, 37, 214, 72, 178, 108, 143 for the eight inputs in order | tt | extracted DAC and comparator |
| codes, worst code error | 1 LSB | 1 LSB at every corner; slow 3, 254, 37, 215, 73, 178, 108, 143; fast 3, 253, 37, 214, 72, 178, 108, 143 | all | extracted DAC and comparator |
| codes_held_full_scale (own row) | 1 LSB | 1018.4 nA held for three frames read 254, 255 and 254 in every frame at tt, slow and fast | all | extracted DAC and comparator |
| dac_in_conversion (own row) | 1 nA either sign | 0.48, 0.65, 0.43 nA worst, DAC at the end of each reset against its DC sweep | tt, slow, fast | extracted DAC and comparator |
| dump_hold (own row) | 100 mV | 40.1, 45.3, 38.2 mV, largest \|DUMP - COMP\| over 0 to 1.03 uA | tt, slow, fast | extracted comparator |
| codes_after_full_scale (own row) | 1 LSB | 0 at every corner: 10.9 nA and 0 read 3 and 0 | all | extracted DAC and comparator |
| convert_bias_on (own row) | 150 mV at least | 309.8, 377.4, 223.5 mV | tt, slow, fast | extracted DAC and comparator |
| convert_frame_edges (own row) | 0 | 0 | all | extracted DAC and comparator |
| dac_dnl, 10 fixed-seed samples | 0.75 LSB | 0.09 to 0.24 LSB | tt | extracted DAC |
| dac_inl, 10 fixed-seed samples | 1 LSB | 0.10 to 0.25 LSB | tt | extracted DAC |
| comparator_resolve, 2 nA either side | 500 ns | 110 ns; every trial decided right, the recovery trials with +1.30 and -1.65 nA applied; COMP 43.2, 53.7 and 66.2 fF at codes 0, 128 and 255 against the plan's 30 fF | slow | extracted DAC and comparator |
| sample_hold, held current at the memory's output over 10 us | 0.5 LSB | 0.214 LSB (-0.85 nA) | fast | extracted DAC and comparator |
| sample_hold_slow (own row) | 0.5 LSB | 0.254 LSB (+1.02 nA) | slow | extracted DAC and comparator |
| memory_offset, 10 fixed-seed samples (own row) | 0.5 LSB | 0.14 to 0.27 LSB | tt | schematic |
| bias_startup, 0.2% settling | 500 us | 161 us, with EN low for only 30 us after a powered operating point, so the reference is still partly charged, and a lighter VBP load than the memory's; a start from full standby takes longer | slow | extracted DAC |
| bias_loop, phase margin | 45 deg | 56.8, 67.7, 53.5 deg | tt, slow, fast | extracted DAC |
| power, full-scale input, one frame | 13 uW | no value: ngspice stops at the first clock edge with the gate netlist (6.07 uW in run B, from the operating point with EN high) | tt | |
| standby | 300 nW | 249.1 nW, least supply current 93.4 nA | fast | extracted DAC and comparator |
| wakeup release and DRDY (own rows) | ordered release, no DRDY | RSTN 1.98 clocks after VDDL is up, no DRDY | tt | gate netlist as transistors |
| wakeup count and frames (own rows) | 1024 to 1034 clocks | first DRDY at clock 1030, none earlier, every frame ten clocks | | RTL and gate netlist in Icarus |
| model_agreement, eight-point set | 1 LSB | 1, 1, 0 LSB | tt, slow, fast | model against extracted DAC and comparator |
| enob (stretch) | 7.2 bit | 6.79, 6.84, 6.90 bit, noise estimated from .noise (not met, on signoff/pending) | tt, slow, fast | model |
| logic_bench, logic_checks | 0 failures, 1 check at least | 0 failures in 182310 checks | | model and RTL in Icarus |
| logic_reset | 0 | 0 unknown outputs | | RTL in Icarus |
| flow_setup_slow, flow_hold_slow, 5% derate | 0 ns | 98.86 and 0.415 ns | slow | routed gate netlist |
| flow_setup_fast, flow_hold_fast, 5% derate | 0 ns | 99.54 and 0.175 ns | fast | routed gate netlist |
| flow_route | 0 | 0 | | routed gate netlist |
| codes_200k (stretch) | 1 LSB | 1 LSB: codes 3, 253, 38, 214, 72, 178, 108, 143 | tt | extracted DAC and comparator |

The plan's error budget by source, measured at each corner, is in
doc/error_budget.md, the block benches at the crossing corners and the
codes at the twelve crossings of process, supply and temperature are in
doc/crossings.md, the model's longer runs are in doc/model.md, the logic
bench is described in doc/logic_bench.md and the routed controller in
doc/flow.md.

### 2.2 Run time

Every whole-converter bench starts in standby (EN low, clock held low,
controller in reset), whose operating point is unique at every corner. EN
rises at 2 us and the clock starts at 250 us, once the bias has settled.
The table below gives the analysis time that ngspice printed for each run
in run J, against the budget of 20 CPU minutes for one run. That figure
counts the time a run waits for a core as well, and the three
configurations run at once on 8 cores, so it is an upper bound of the
run's CPU time. The converter benches run under tighter abstol and chgtol
than before, which made convert_hold at fast take 1.8 times as long in the
runs that compared them (design notes, Section 7.3).

Times are in minutes.

| bench | tt | slow | fast |
|---|---|---|---|
| convert, its transistor run (the whole bench about 1.5 more) | 16.0 | 15.2 | 15.6 |
| convert_hold, its transistor run (with its DAC sweep about 0.3 more) | 7.8 | 6.3 | 7.2 |
| convert_step | 7.6 | 6.7 | 7.1 |
| convert_200k | 15.1 | | |
| sample_hold | | 3.6 | 5.0 |
| comparator, in csar and in csar_comparator | | 3.0, 3.6 | |
| power (tt, stopped at the first clock edge) | 5.7 | | |
| bias_startup | | 2.1 | |
| bias_loop | 0.2 | 0.2 | 0.2 |
| dac_sweep, each of 10 samples, in csar and in csar_dac | 0.4 to 0.9 | | |
| dump_hold | 0.01 | 0.01 | 0.01 |
| standby | | | 0.4 |
| wakeup_gates | 3.4 | | |

Run J took 1331 s of wall time on 8 cores and 144.6 minutes of CPU (user
and system, /usr/bin/time around `.ci/run`), against the budget of 30
minutes and 180 CPU minutes. Run I, the same on the commit "Design notes,
review rows and block documents for the driver line, the dump holder and
the clamp", took 1205 s and 130.8 CPU minutes and ended with the same
verdicts. The logic bench, the reset test and the wake-up count in Icarus
take seconds, and the flow about 3 CPU minutes.

### 2.3 Earlier runs

The documents in doc/ also name earlier runs, listed below.

| run | what was run | commit |
|---|---|---|
| B | whole `.ci/run` on a clean clone, schematic views | "Check target reads signoff's exit status and the verdict's first words" |
| C | whole `.ci/run` on a clean clone, 2809 s and 217 CPU minutes | "Memory offset row, per-run analysis time in the benches, pending list and review rows for the corner work" |
| D | `signoff sim signoff/csar.toml comparator --corner slow` | "Comparator bench reads the held current at the memory's output" |
| E | whole `.ci/run` on a clean clone, 2206 s and 162 CPU minutes | "Faster converter benches, minimum comparator reset switches, B and BN unclamped, bias fault, error budget and crossing runs" |
| F | whole `.ci/run` on a clean clone, 1183 s and 134.9 CPU minutes, SIGNOFF OPEN with 21 of 31 spec items passed | "Standby and wake-up benches mended after run E, run time and review records" |
| G | whole `.ci/run` on a clean clone, 1316 s and 149.0 CPU minutes, SIGNOFF OPEN with 30 of 31 spec items passed | "DAC fault's effect on the model's weights recorded; its open item closed" |
| H | whole `.ci/run` on a clean clone, 1286 s and 147.3 CPU minutes, the same verdicts as run G | "Model bench reads the DAC sweep, hold windows and noise tables with the project's existing readers" |
| I | whole `.ci/run` on a clean clone, 1205 s and 130.8 CPU minutes, SIGNOFF OPEN with 33 of 34 spec items passed | "Design notes, review rows and block documents for the driver line, the dump holder and the clamp" |

### 2.4 Differences from the plan

The design differs from the plan as follows. The comparator's first stage
runs at 256 nA in both phases, and its reset switches are of minimum size,
so that little channel charge lands on COMP. DUMP is held near the trip
voltage by a common-gate PMOS biased from a replica of the first stage,
with no feedback loop, rather than by an amplifier and an NMOS sink. A
PMOS from COMP to VSS with its gate on the first stage's output keeps COMP
from running above the DAC's bit lines once a trial is decided. The DAC's
switch drivers take their on level from VBPCD, a shunt-regulated copy of
VBPC, rather than from VBPC with a capacitor. The memory's cascode is
driven by a local amplifier that holds its drain just below the held gate,
so VBNC biases nothing and is held at VSS, and the input bias is cancelled
by two sources that take turns. The always-on gates of csar_power hold
SAMPLE and RST high and CONV, DOUT and DRDY low while the controller is in
reset; B and BN reach the DAC unclamped, since the logic drives their reset
levels once VDDL is up and the DAC's bit lines are tied in standby. The
analog benches run a build of the controller whose wake-up is 4 clocks,
while the product's 1024-clock count runs on the RTL and the gate netlist
in Icarus. The drawn DAC is 322.8 um by 56.1 um, against the plan's 120 um
by 120 um, since its units stay single devices of 1.5 um by 16 um. The
controller has 35 flip-flops rather than about 45. The model fits no
comparator offset, and its noise, estimated from .noise, is larger than the
plan's budget for the memory (datasheet, Section 6).
doc/design_review.rst and doc/design_notes.rst give the reasons.

## 3 Use

The project needs the sign-off command `signoff`, installed on the machine,
together with ngspice, xschem, Verilator, Yosys, Icarus Verilog, Magic,
Netgen, KLayout, OpenROAD with OpenSTA and its flow scripts (ORFS, under
FLOW_HOME or /opt/orfs/flow), and the IHP SG13G2 kit under PDK_ROOT. Only
SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN
means that every failing item stands in signoff/pending.

On a fresh machine, the main job converts the eight inputs at the typical
corner and prints their codes:

    make convert

The tests, the whole sign-off run on every configuration in signoff/ and
the list of open items:

    make check

`make check` is what CI runs (.ci/run installs the packages first). `make
layout` draws the DAC and the comparator into build/layout/, and `make
layout_rules` measures LU.b and the wide-metal spacings on both layouts.
The longer runs stay outside CI and are recorded in doc/: `make
error_budget` measures the plan's error budget by source at the three
corners, `make -j3 crossings` runs each block's shortest bench at the four
crossing corners, `make -j8 code_crossings` converts the eight-point set
and the held full-scale input at the twelve crossings of process, supply
and temperature, `make model_inputs` compares the model with the
transistors on inputs outside the eight-point set, `make
model_fault_weights` runs the convert bench on a copy with the DAC's
planted fault, `make power_blocks` measures the analog blocks' supply currents, and
`make flow_png flow_cells` draws the routed controller and counts its
cells. `make datasheet_plots RUN=FOLDER LABEL=NAME` draws the datasheet's
curves from a whole sign-off run's build/signoff folder; it needs
matplotlib, which CI does not install.

## 4 Files

| path | contents |
|---|---|
| xschem/ | leaf cells: csar_bias, csar_memory, csar_dac_unit, csar_comparator, csar_power |
| spice/csar_dac.spice | the DAC, typed out by spice/gen_csar_dac.py from the bit map |
| layout/ | Magic scripts of the DAC and the comparator, the DAC's bit map and its generator |
| spice/csar_adc.spice | the top level, hand written |
| spice/csar_sar_cosim.spice | the controller under ngspice's d_cosim |
| rtl/csar_sar.sv | the SAR controller |
| model/csar_adc_model.sv | the converter's real-number model |
| flow/ | the controller through the kit's stock OpenROAD flow, with its constraints |
| tb/ | ngspice benches, one a row, the model's decks, and the Icarus benches of the wake-up count, the logic and the reset |
| tools/ | measurements read by the benches, the convert and convert_hold command benches, the writer of the metered top level, the flow's figures, the netlist writer of the logic, the netlist comparison of redrawn schematics and the datasheet's curves |
| tests/ | tests of the measurements; test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (csar, csar_dac, csar_comparator), the specification's limits and the open items |
| mk/ | make fragments of the logic, the layouts and the runs outside CI, with the configurations of the latter |
| doc/ | the datasheet with its curves, design review, design notes, the bias and DAC notes, the error budget, the crossing runs, the model runs, the logic bench, the flow, the layout notes and the schematic notes with their pictures |
