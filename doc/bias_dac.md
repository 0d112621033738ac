# csar bias and DAC: design notes

## 1 Design

csar_bias turns the 4 nA at IUNIT into the gate lines VBP and VBPC for the
PMOS current sources, VBPCD for the DAC's switch drivers, VBN for the NMOS
current sources and VBNC for the memory's NMOS cascodes. csar_dac is the binary-weighted current DAC of 255
PMOS units and a half unit, steered by switch pairs that are also the bit
lines' cascodes. csar_dac_unit is one unit of the DAC. The DAC netlist
spice/csar_dac.spice is typed out by spice/gen_csar_dac.py.

### 1.1 Reference

IUNIT enters a composite NMOS diode, MT0 on MB0 with both gates on NG. An
NMOS follower MF from IUNIT drives NG, so the gates of all NG copies draw
their leakage from VDDA and not from IUNIT. Sixteen copies of the composite
sink the reference current from node REF, and sixteen PMOS units on VBP,
cascoded at VBPC, feed REF. The copies are exact replicas of the input
branch whenever REF sits at the voltage of IUNIT, and the gate-line helper
holds it there. This matters because the kit's NMOS in weak inversion
changes its current by 50% to 80% per volt of drain voltage, and at the fast
corner a 4 nA NMOS diode sits at 40 mV, far below saturation, so no cascode
alone copies it to 0.1%.

### 1.2 Gate-line helper

An NMOS pair compares REF with IUNIT. Its load on either side is a unit
device and a replica of the follower stage in series, so at balance its
output F lies exactly one follower drop below VBP. The follower MPF, 24
parallel replicas with their body on VBP, drives the gate line, and a diode
of 24 unit areas (MPD) pulls it up. The helper current is that of MPD, 96 nA
by ratio. At start-up REF sits at 0, the pair drives F to ground and MPF
pulls VBP down at up to 1.5 V/us, about 60 uA into the gate line. A MIM
capacitor CC of 12 pF from REF to VDDA makes REF the dominant node. MOS
capacitors are not used on REF, since the kit's gate leakage at 0.7 V (up
to 59 pA per um2 at the fast corner) would flow straight into the reference.

### 1.3 Lines

VBPC comes from a diode stack of two PMOS of 0.15 um by 12.5 um carrying
16 nA from NG copies, with a 0.94 pF MIM capacitor (CPC) to VDDA against the
kicks of COMP's swings through the memory's cascodes. VBPCD, the on level
of the DAC's switch drivers, is a shunt-regulated copy of VBPC. MRS, two
PMOS of 0.15 um by 25 um in parallel, as long as the VBPC stack and at 32
nA, gives VBPR. It is a single device rather than a stack, so that no node
between two devices floats in standby. The PMOS diode MRG (20 um by 0.5 um,
body on its source) drops VBPR to VGC, which a 0.6 pF MIM capacitor (CG)
holds against MRF's gate capacitance. The follower MRF, eight copies of
MRG, carries the 256 nA that MU copies from MRS, so VBPCD sits one MRG drop
above VGC, at VBPR. Every falling switch gate pushes charge into VBPCD and MRF
sinks it, so the line cannot climb from frame to frame, and nothing of it
reaches VBPC (the design notes, Section 7.1). The bit lines sit 0.17 V to
0.25 V below VDDA.
VBN is a diode sg13_lv_nmos w=1u l=4u fed by eight unit copies (32 nA).
VBNC is a stack of two diodes, each two sg13_lv_nmos in series, fed by four
unit copies (16 nA). The schematic now holds w=0.15u l=4u for these four
devices, changed outside this work package to bring VBNC to 0.5 V at tt
(see 8.1).

### 1.4 DAC

Bit k has 2^k instances of csar_dac_unit (sg13_lv_pmos w=1.5u l=16u, gate
VBP, source and body VDDA) on bit line BLk, placed as the bit map
layout/csar_dac_map.txt gives, together with 69 dummies whose drains are on
VDDA (the DAC layout document, Section 3). Each bit line has one switch
pair to COMP and DUMP, the same size on both sides. A driver inverter on
VDDA and VBPCD takes the ON switch's gate to VBPCD and the OFF switch's gate
to VDDA. DUMP is held near the comparator's trip voltage by the holder in
csar_comparator. The half unit is one device of double length, w=1.5u l=32u, which
gives 1.987 nA at tt (0.003 LSB short). It is steered into SNODE while CONV
is low and into DUMP otherwise. A 1.4 pF MIM capacitor decouples VBPCD to
VDDA. The wire loads are those extracted from the layout (the DAC layout
document, Section 6); the schematic carries none.

## 2 Ports

The subcircuits have the port orders below.

| subcircuit | ports |
|---|---|
| csar_bias | IUNIT EN VBP VBPC VBPCD VBN VBNC VDDA VSS |
| csar_dac | VBP VBPCD B7 B6 B5 B4 B3 B2 B1 B0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 CONV EN COMP DUMP SNODE VDDA VSS |
| csar_dac_unit | BL VBP VDDA |

## 3 Device sizes

The switch pairs are sized per bit as in the table below. Both devices of a
pair have the size given.

| bit | switch w / l (um) | current (nA) |
|---|---|---|
| 0 and half | 0.15 / 2 | 4 and 2 |
| 1 | 0.15 / 1 | 8 |
| 2 | 0.15 / 0.5 | 16 |
| 3 | 0.3 / 0.5 | 32 |
| 4 | 0.6 / 0.5 | 64 |
| 5 | 1.2 / 0.5 | 128 |
| 6 | 2 / 0.5 | 256 |
| 7 | 4 / 0.5 | 512 |

The bias devices that set accuracy or speed are listed below.

| device | w / l (um) | role |
|---|---|---|
| MB0, MB1 x16 | 0.5 / 16 | mirror, lower part of the composite |
| MT0, MT1 x16 | 1 / 1 | mirror, upper part of the composite |
| MF | 0.15 / 4 | follower from IUNIT to NG, 16 nA |
| MPU x16 | 1.5 / 16 | reference units |
| MPC | 0.6 / 0.5 | reference cascode, as bit 4 |
| MH0, MH1 | 0.3 / 1 | helper pair, 8 nA tail |
| MPF x24 | 0.15 / 0.6 | gate-line follower |
| MPD x6 | 6 / 16 | gate-line pull-up, 24 unit areas |
| CC x5 | MIM 40 / 40 | compensation, 12 pF |
| MRS x2 | 0.15 / 25 | copy of the VBPC stack, 32 nA |
| MRG | 20 / 0.5 | replica of the follower |
| MU x16 | 0.15 / 25 | follower's source, 256 nA |
| MRF x8 | 20 / 0.5 | VBPCD follower |
| CG | MIM 20 / 20 | VGC, 0.6 pF |
| CPC | MIM 25 / 25 | VBPC, 0.94 pF |

## 4 Operating point

Node voltages with the DAC at full scale are listed below. The drop is VDDA
less the line.

| node | tt | slow | fast |
|---|---|---|---|
| VBP (V) | 0.890 | 0.703 | 1.097 |
| VBPC (V) | 0.637 | 0.453 | 0.849 |
| VBPCD (V) | 0.640 | 0.462 | 0.842 |
| VBN (V) | 0.184 | 0.247 | 0.108 |
| VBNC (V) | 0.503 | 0.702 | 0.280 |
| IUNIT (V) | 0.380 | 0.549 | 0.176 |
| REF less IUNIT (mV) | 2.4 | -1.8 | 6.0 |
| drop, reference line (V) | 0.193 | 0.188 | 0.191 |
| drop, bit 7 (V) | 0.181 | 0.181 | 0.172 |
| drop, bit 4 (V) | 0.192 | 0.188 | 0.190 |
| drop, bit 0 (V) | 0.206 | 0.188 | 0.224 |
| drop, half unit (V) | 0.226 | 0.207 | 0.247 |

The VBPCD row is the line's value that the DAC sweep of the convert_hold
bench took from the bias's operating point in run J (the csar overview,
Section 2.1). The other rows come from the bias and DAC as first built.

## 5 Currents

The bias block drew 236 nA to 237 nA from VDDA at all three corners before
the VBPCD lines were added, which add 288 nA by ratio. The branches are
listed below.

| branch | current (nA) |
|---|---|
| reference | 64 |
| gate-line helper | 96 |
| helper pair tail | 8 |
| follower bias on NG | 16 |
| VBPC | 16 |
| VBPCD stack | 32 |
| VBPCD follower | 256 |
| VBN | 32 |
| VBNC | 16 |

The DAC draws its output current, 1.022 uA at full scale with the half unit.
In standby at the fast corner bias and DAC draw 19.7 nA from VDDA (26 nW),
and the bias alone 17.8 nA. Of that, 16 nA is the follower bias on NG, which
stays on in standby. Switched off, NG floats and IUNIT loses its path. The
loss at the IUNIT node, the gate currents of MF and MH1, is 0.20 pA at tt,
0.19 pA at slow and -0.94 pA at fast, where overlap tunnelling from the
drains feeds the node.

## 6 Figures

The figures below were measured with ngspice on the schematics, with the
options of signoff/csar.toml (Gear, reltol=1e-4, rshunt=1e12), through
`signoff sim` where a row exists.

| figure | value | where |
|---|---|---|
| dnl_lsb, no mismatch | 0.023 | tt |
| inl_lsb, no mismatch | 0.014 | tt |
| dnl_lsb, 10 seeds | 0.11 to 0.33 | tt |
| inl_lsb, 10 seeds | 0.10 to 0.24 | tt |
| full scale against 255 x 4 nA (%) | -0.024, -0.107, +0.093 | tt, slow, fast |
| full-scale sigma from mismatch | 2.4% | tt, 10 seeds |
| settle_us | 183 | slow |
| phase_margin_deg | 58.7, 69.4, 55.4 | tt, slow, fast |
| unity-gain frequency (kHz) | 11.3, 8.2, 11.1 | tt, slow, fast |
| COMP capacitance of the DAC (fF) | 17.7 at full scale, 16.0 with bit 7 off | tt |
| VBP load of the DAC (pF) | 23.1 | tt |

The whole gate line carries about 39 pF at tt: 23 pF of DAC, 11.5 pF of the
two J loads and 4.7 pF inside the bias.

## 7 Benches

Each bench is a plain deck that prints name = number. dac_sweep steps the
code in Gray order as one DC sweep, so that each step moves one switch pair,
and writes dac_sweep.txt for tools/linearity.py. It runs in about 15 s a
sample. bias_startup disables the bias for 30 us and enables it for 2 ms, and
writes bias_startup.txt for tools/settling.py. bias_loop measures the return
ratio with two closed-loop AC runs, a current into REF and a current into
VBP, and prints phase_margin_deg, unity_gain_hz and dc_gain_db from
ngspice's own control language. tests/test_phase_margin.py runs that same
control block on a two-pole loop of known margin. All three decks set
vntol=1e-5, since at reltol=1e-4 the operating point at fast does not
converge to the default 1 uV.

## 8 Open points

1. VBNC was changed outside this work package to four w=0.15u l=4u
   devices. That gives 0.50 V at tt but 0.28 V at fast, where a memory
   cascode w=2u l=1u at 1.3 uA leaves only 0.07 V across the device below
   it (0.20 V at tt, 0.32 V at slow). With l=16u the stack gives 0.64 V,
   0.81 V and 0.45 V, leaving 0.32 V, 0.41 V and 0.22 V. The stack's spread
   from tt to fast is about 0.22 V, so 0.5 V at tt and 0.15 V at fast do not
   go together with this topology.
2. A long standby stops ngspice with timestep too small once the DAC is in
   the circuit, after about 100 us at fast and 146 us at slow with the
   sign-off options. Unit drains are coupled above VDDA when VBP rises, and
   then hang on leakage alone. A half unit of two devices in series made
   this worse and was replaced. bias alone runs through. The whole-converter
   standby bench may meet the same stop. bias_startup keeps standby to 30 us
   for that reason.
3. The mirror's full-scale sigma is 2.4% from mismatch, the NG mirror and
   the 16 reference units together. No row judges it, but it is a gain
   error of about 6 LSB at one sigma.
4. The systematic full-scale error is -0.107% at slow, just past the 0.1%
   share for DAC gain.
5. The DAC's own COMP capacitance was 17.7 fF with 8 fF of estimated wire,
   against 30 fF for COMP in all. The layout's extracted COMP wire is 8.7 fF.
6. At slow, with COMP at 0.85 V a switch has 40 mV across it and leaves
   saturation. Near the 0.5 V trip voltage all switches are saturated at
   every corner.
7. The memory J loads of the benches (w=6u l=16u, 16 each) give 232 nA at
   slow and 225 nA at tt, not 256 nA, since wider devices have another
   threshold than the unit. Unit-sized devices (w=1.5u l=16u, 64 each) would
   copy the unit exactly.
8. In dac_sweep B and BN come through 1 kOhm without kit buffers. With
   buffers, a buffer flipping in one DC step stopped Newton at nearly every
   step once mismatch was on.
