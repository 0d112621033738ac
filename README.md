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

RESULTS_TABLE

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
| doc/ | design review and design notes |
