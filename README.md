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

The table below gives each row of the specification with its figure. Every
figure comes from the schematics (no layout is drawn yet), simulated in
ngspice by `signoff run signoff/csar.toml` within `.ci/run` on a clean
clone of the commit "Check target reads signoff's exit status and the
verdict's first words", with an empty HOME (run B, SIGNOFF OPEN). An
earlier sign-off run on the commit "Convert reads from frame 7" (run A)
gave the same figures for every row but power, which it did not finish.
Where a run gave no value, the reason stands in signoff/pending.

| row | limit | figure | corner | run |
|---|---|---|---|---|
| codes_typical, worst code error | 1 LSB | 1 LSB: codes 3, 254, 37, 214, 72, 178, 108, 143 for the eight inputs in order | tt | B |
| codes, worst code error | 1 LSB | 1 LSB at tt; slow and fast gave no value | all | B |
| codes after a full-scale frame (own row) | 1 LSB | 0 LSB (codes 3 and 0) | tt | B |
| dac_dnl, 10 fixed-seed samples | 0.75 LSB | 0.11 to 0.33 LSB | tt | B |
| dac_inl, 10 fixed-seed samples | 1 LSB | 0.10 to 0.24 LSB | tt | B |
| comparator_resolve, 2 nA either side | 500 ns | 170 ns; the recovery trial after a full-scale trial of the other sign decides wrong | slow | B |
| COMP capacitance at codes 0, 128, 255 (budget) | 30 fF | 38, 88, 21 fF | slow | B |
| sample_hold, held-current error over 10 us | 0.5 LSB | no value (operating point) | fast | B |
| sample_hold_slow (own row) | 0.5 LSB | 2.1 LSB, memory drain step 24 mV | slow | B |
| bias_startup, 0.2% settling | 500 us | 182 us | slow | B |
| bias_loop, phase margin | 45 deg | 58.7, 69.4, 55.4 deg | tt, slow, fast | B |
| power, full-scale input, one frame | 13 uW | 6.07 uW (VDDA 3.95 uW, VDDD 2.12 uW), DOUT7 and DOUT0 high | tt | B |
| standby | 300 nW | 264 nW (VDDA 76 nW, VDDD 188 nW) | fast | B |
| wakeup on the gate netlist (own rows) | ordered release | RSTN 1.8 clocks after VDDL is up, frames of 10 clocks, no DRDY | tt | B |
| wakeup, product count (own rows) | 1024 to 1034 clocks | first DRDY at clock 1032, none earlier | tt | B |
| codes_200k (stretch) | 1 LSB | 2 LSB; 4 LSB after a full-scale frame | tt | B |
| model_agreement, ENOB, logic, flow | | not built yet | | |

By hand, at the slow and fast corners, the convert bench gave no codes:
the whole converter's operating point did not converge there
(doc/design_notes.rst, Section 4.1).

The design differs from the plan as follows: the comparator's first stage
runs at 256 nA in both phases and DUMP is held by a diode-connected sink
rather than at the trip voltage; the memory's J is 512 nA and a 256 nA bias
flows through the common-gate input; the analog benches run a build of the
controller whose wake-up is 16 clocks, while tb/wakeup.spice runs the
product's 1024. doc/design_review.rst and doc/design_notes.rst give the
reasons.

## 3 Use

The project needs the sign-off command `signoff`, installed on the machine,
together with ngspice, xschem, Verilator, Yosys and the IHP SG13G2 kit under
PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed off;
SIGNOFF OPEN means that every failing item stands in signoff/pending.

On a fresh machine, the main job converts the eight inputs at the typical
corner and prints their codes:

    make convert

The tests, the whole sign-off run on every configuration in signoff/ and
the list of open items:

    make check

`make check` is what CI runs (.ci/run installs the packages first).

## 4 Files

| path | contents |
|---|---|
| xschem/ | leaf cells: csar_bias, csar_memory, csar_dac_unit, csar_comparator, csar_power |
| spice/csar_dac.spice | the DAC, typed out by spice/gen_csar_dac.py |
| spice/csar_adc.spice | the top level, hand written |
| spice/csar_sar_cosim.spice | the controller under ngspice's d_cosim |
| rtl/csar_sar.sv | the SAR controller |
| tb/ | ngspice benches, one a row |
| tools/ | measurements read by the benches, and the netlist writer of the logic |
| tests/ | tests of the measurements; test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | design review, design notes, and the bias and DAC notes |
