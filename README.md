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
 IUNIT, EN --> csar_bias -- VBP, VBPC, VBN, VBNC --> csar_dac, csar_memory, csar_comparator

 IIN --> csar_memory -- OUT ---+
              ^ SNODE <--------+---- csar_dac, half-unit cell while CONV is low
                               v
                             COMP <-- csar_dac, bits B[7:0] --> DUMP
                               |
                               v
                        csar_comparator, reset by RST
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
within `.ci/run` on a clean clone of the commit "Memory offset row,
per-run analysis time in the benches, pending list and review rows for the
corner work", with an empty HOME (run C), unless another run is named.
Where a run gave no value, the reason stands in signoff/pending. Run D is
`signoff sim signoff/csar.toml comparator --corner slow` on the commit
"Comparator bench reads the held current at the memory's output", which
changed only that bench: in run C the bench still read the held current as
the memory device's current less J, which no longer holds for the reworked
memory, and its recovery trial decided wrong. A run of
signoff/csar_comparator.toml with the changed bench, on the extracted
comparator and DAC, gave the same 100 ns.

| row | limit | figure | corner | view |
|---|---|---|---|---|
| codes_typical, worst code error | 1 LSB | 1 LSB: codes 2, 252, 36, 214, 72, 178, 108, 142 for the eight inputs in order | tt | extracted DAC and comparator |
| codes, worst code error | 1 LSB | 1 LSB at tt; 2 LSB at fast (codes 2, 252, 36, 213, 72, 177, 108, 142); no value at slow, where ngspice stopped 17 us after the clock started | all | extracted DAC and comparator |
| codes_after_full_scale (own row) | 1 LSB | 1 LSB at slow and fast (10.9 nA and 0 read 2 and 0); no value at tt, where ngspice stopped at the last frame | all | extracted DAC and comparator |
| convert_bias_on (own row) | 150 mV at least | 309.8, 377.4, 223.5 mV | tt, slow, fast | extracted DAC and comparator |
| dac_dnl, 10 fixed-seed samples | 0.75 LSB | 0.10 to 0.32 LSB | tt | extracted DAC |
| dac_inl, 10 fixed-seed samples | 1 LSB | 0.09 to 0.18 LSB | tt | extracted DAC |
| comparator_resolve, 2 nA either side | 500 ns | 100 ns; every trial decided right, the recovery trials with 3.0 and -4.4 nA applied; COMP 46.9, 45.9 and 59.7 fF at codes 0, 128 and 255 against the plan's 30 fF (run D) | slow | extracted DAC and comparator |
| sample_hold, held-current error over 10 us | 0.5 LSB | 0.343 LSB, drain step 0.48 mV, drain margin 83 mV | fast | extracted DAC and comparator |
| sample_hold_slow (own row) | 0.5 LSB | 0.214 LSB, drain step 0.24 mV, drain margin 244 mV | slow | extracted DAC and comparator |
| memory_offset, 10 fixed-seed samples (own row) | 0.5 LSB | 0.12 to 0.22 LSB | tt | schematic |
| bias_startup, 0.2% settling | 500 us | 185 us | slow | extracted DAC |
| bias_loop, phase margin | 45 deg | 56.8, 67.8, 53.5 deg | tt, slow, fast | extracted DAC |
| power, full-scale input, one frame | 13 uW | no value: ngspice stops at the first clock edge with the gate netlist (6.07 uW in run B, before the clamp change) | tt | |
| standby | 300 nW | 298.8 nW | fast | extracted DAC and comparator |
| wakeup release and DRDY (own rows) | ordered release, no DRDY | RSTN 1.98 clocks after VDDL is up, no DRDY | tt | gate netlist as transistors |
| wakeup count and frames (own rows) | 1024 to 1034 clocks | first DRDY at clock 1030, none earlier, every frame ten clocks | | RTL and gate netlist in Icarus |
| codes_200k (stretch) | 1 LSB | 1 LSB: codes 3, 253, 37, 214, 72, 177, 108, 142 | tt | extracted DAC and comparator |
| model_agreement, ENOB, logic, flow | | not built yet | | |

### 2.2 Run time

Every whole-converter bench starts in standby (EN low, clock held low,
controller in reset), whose operating point is unique at every corner. EN
rises at 2 us and the clock starts at 250 us, once the bias has settled, so
the start costs about half a minute of CPU. The table below gives the
analysis time that ngspice printed for each run in run C, against the
budget of 15 CPU minutes for one run.

Times are in minutes.

| bench | tt | slow | fast |
|---|---|---|---|
| convert | 31.6 | 8.8, stopped | 32.4 |
| convert_step | 13.3, stopped | 16.5 | 15.8 |
| convert_200k | 29.5 | | |
| sample_hold | | 19.2 | 19.8 |
| comparator | | 20.0 | |
| power (tt, stopped) | 7.7 | | |
| bias_startup | | 4.4 | |
| bias_loop | 0.5 | 0.3 | 0.2 |
| dac_sweep, each of 10 samples | 1.5 to 2.1 | | |
| standby | | | 0.5 |
| wakeup_gates | 7.2 | | |

Run C took 2809 s of wall time and 217 minutes of CPU on 8 cores, shared
with other work; the spec check of signoff/csar.toml took 2372 s of it, and
the two drawn blocks' configurations ran after it. Run C exited 1, because
four of the failing rows of signoff/csar.toml were not yet on the pending
list; they are now. The wake-up count in Icarus takes seconds, and memory_offset
prints no analysis time. The budget of 30 minutes and
150 CPU minutes is not met yet and stands in signoff/pending (ci_budget).

### 2.3 Differences from the plan

The design differs from the plan as follows. The comparator's first stage
runs at 256 nA in both phases, and DUMP is held by a diode-connected sink
rather than at the trip voltage. The memory's cascode is driven by a local
amplifier that holds its drain just below the held gate, so VBNC biases
nothing and is held at VSS, and the input bias is cancelled by two sources
that take turns. The always-on clamps of csar_power hold the controller's
reset levels (SAMPLE, RST and BN high) rather than zeros. The analog benches
run a build of the controller whose wake-up is 4 clocks, while the product's
1024-clock count runs on the RTL and the gate netlist in Icarus. The drawn
DAC is 322.8 um by 56.1 um, against the plan's 120 um by 120 um, since its
units stay single devices of 1.5 um by 16 um. doc/design_review.rst and
doc/design_notes.rst give the reasons.

## 3 Use

The project needs the sign-off command `signoff`, installed on the machine,
together with ngspice, xschem, Verilator, Yosys, Icarus Verilog, Magic,
Netgen, KLayout and the IHP SG13G2 kit under PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed off;
SIGNOFF OPEN means that every failing item stands in signoff/pending.

On a fresh machine, the main job converts the eight inputs at the typical
corner and prints their codes:

    make convert

The tests, the whole sign-off run on every configuration in signoff/ and
the list of open items:

    make check

`make check` is what CI runs (.ci/run installs the packages first). `make
layout` draws the DAC and the comparator into build/layout/, and `make
layout_rules` measures LU.b and the wide-metal spacings on both layouts.

## 4 Files

| path | contents |
|---|---|
| xschem/ | leaf cells: csar_bias, csar_memory, csar_dac_unit, csar_comparator, csar_power |
| spice/csar_dac.spice | the DAC, typed out by spice/gen_csar_dac.py from the bit map |
| layout/ | Magic scripts of the DAC and the comparator, the DAC's bit map and its generator |
| spice/csar_adc.spice | the top level, hand written |
| spice/csar_sar_cosim.spice | the controller under ngspice's d_cosim |
| rtl/csar_sar.sv | the SAR controller |
| tb/ | ngspice benches, one a row, and the Icarus bench of the wake-up count |
| tools/ | measurements read by the benches, and the netlist writer of the logic |
| tests/ | tests of the measurements; test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (csar, csar_dac, csar_comparator), the specification's limits and the open items |
| doc/ | design review, design notes, the bias and DAC notes, and the layout notes with their pictures |
