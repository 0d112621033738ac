# csar model runs outside CI

## 1 Design

model/csar_adc_model.sv is the converter's real-number model, and the
command bench convert (tools/model_bench.py) fits its parameters at each
corner from block runs on the sign-off's netlists, converts the
transistor run's inputs on it and prints code_diff_lsb and enob_bits
(datasheet, Section 6). This note keeps two longer runs of that bench,
made by hand with make targets of mk/model.mk, at tt.

## 2 Inputs outside the eight-point set

`make model_inputs` runs the convert bench with the input currents 6.1,
1018.9, 255.0, 766.3, 129.9, 510.5, 2.2 and 349.7 nA in place of the
eight-point set, on the transistors and on the model. The codes of that
run, by hand on commit 2806d1d, are in the table below.

| input (nA) | ideal | model | transistors |
|---|---|---|---|
| 6.1 | 2 | 1 | 1 |
| 1018.9 | 255 | 255 | 254 |
| 255.0 | 64 | 64 | 64 |
| 766.3 | 192 | 192 | 192 |
| 129.9 | 32 | 32 | 32 |
| 510.5 | 128 | 128 | 128 |
| 2.2 | 1 | 1 | 1 |
| 349.7 | 87 | 87 | 87 |

The model and the transistors differ by one code at one of the eight
inputs (code_diff_lsb = 1, model_agreement met), where the model reads
higher. The transistors read one code below the ideal at two inputs, both
within the codes row's 1 LSB. On commit 35fe0e5, before the driver line and
the dump holder, the same run read one code low at five inputs. enob_bits
read 6.79 in this run, from the same fitted parameters and seeded record as
the eight-point run at tt.

## 3 DAC fault on the model's weights

The planted DAC fault of signoff/csar_dac.toml gives one unit of bit 7 to
bit 6 in the bit map that both the netlist script and the layout script
read, so the extracted DAC changes and LVS still matches. A static slip of
the DAC moves the model and the transistors together, so model_agreement
cannot catch it; dac_dnl does. `make model_fault_weights` copies the
project, applies the fault's patch, rebuilds the DAC's netlist and layout
as the fault entry does, and runs the convert bench at tt in the copy. It
ran by hand on a copy of commit 2806d1d. The weights it printed stand
beside those of run J at tt without the fault in the table below, in units
of IUNIT.

| bit | without the fault | with the fault |
|---|---|---|
| 7 | 127.939 | 126.941 |
| 6 | 63.974 | 64.972 |
| 5 | 31.995 | 31.995 |
| 4 | 15.998 | 15.998 |
| 3 | 7.999 | 7.999 |
| 2 | 3.999 | 3.999 |
| 1 | 2.000 | 2.000 |
| 0 | 1.000 | 1.000 |

Bit 7 lost one unit and bit 6 gained one, and no other weight moved. The
transistor codes moved with them (289.7 nA read 71, 712.9 nA 179, 433.1 nA
107 and 571.4 nA 144, against 72, 178, 108 and 143 without the fault), the
model's codes moved alike, and code_diff_lsb stayed at 1, so
model_agreement was met in the faulty copy as expected. enob_bits read 6.39
against 6.79 without the fault.
