=========================
csar design notes
=========================

1. Purpose
==========

This note keeps each design failure met while building csar, with its
cause and its fix. Figures are from ngspice runs on the schematics at the
typical corner unless a corner is named.

2. Memory cell
==============

2.1 J without headroom
----------------------

The first held current at full scale was 108 nA short. The cascode line of
the J sources sat only 0.34 V below VDDA, so the J devices had no drain
voltage left and J followed SNODE, which differs between sampling and
conversion. J then no longer cancelled. VBPC now sits about 0.6 V below
VDDA, which leaves the J devices 0.25 V.

2.2 Hold tie closing before the gate switch opened
--------------------------------------------------

The switch that ties the gate switch's far side to the replica in hold was
first driven by the inverse of SAMPLE. Its PMOS half closed while the gate
switch's PMOS half was still on, and the hold capacitor discharged toward
the replica for a few tens of picoseconds. The tie now closes with CONV,
half a cycle after SAMPLE falls, and the gate switch is an NMOS alone.

2.3 Charge from the diode switch
--------------------------------

With the gate switch and the diode switch opening on one edge, the diode
switch's charge reached the hold capacitor through the still-conducting
gate switch: 1.35 mV on the gate, or 9 nA. The diode switch now opens one
gate delay later (SAMPLED), so the gate switch splits its own charge
against a held node, and a half-size dummy takes most of it.

2.4 Settling after a full-scale frame
-------------------------------------

After a full-scale frame, 10.9 nA and 0 nA read 11 nA high. Two parts were
slow: the common-gate input, whose conductance vanishes with the input
current, and the memory loop at 256 nA. A constant 256 nA now flows through
the input device and a copy of it is sunk at the device's drain, J is
512 nA, and the memory device is 2 um by 8 um. The residue in runs of the
memory cell alone then fell below 0.3 nA.

2.5 Memory drain moving between phases
--------------------------------------

SNODE moves from the gate voltage in sampling to COMP in conversion, and a
cascode of 2 um by 1 um let the memory drain follow by 15 mV, which gave
8 nA at full scale. The cascode is now 4 um by 2 um.

2.6 Cascode line too high for the memory
----------------------------------------

The first bias gave VBNC 0.64 V at the typical corner. The sink that removes
the input bias then left saturation and the held current read 11 nA high
at zero input, about 3 LSB in the first whole-converter run. The VBNC diode
stack was shortened to 0.50 V at the typical corner. Its spread over the
corners (0.28 V at fast, 0.70 V at slow) is wider than the memory wants
(about 0.43 V and 0.60 V), which is open.

2.7 No cascode line keeps the memory saturated
----------------------------------------------

With its gate tied to SNODE while sampling, the memory device of 2 um by
8 um sits at 0.24 V at zero input and 0.34 V at full scale at the fast
corner, and needs 0.17 to 0.22 V of drain, while its cascode needs 0.12 to
0.14 V. The drain, a gate-source voltage below VBNC, then has to stay under
0.12 V at zero input and above 0.22 V at full scale, which no line does,
however well a replica tracks process and temperature. At fast VBNC gave
the drain 82 mV, the device was in triode and held 113 nA too much at full
scale. An amplifier now drives the cascode's gate and holds the drain D
below the held gate G by a fixed step in both phases. It is a PMOS pair
with inputs on G and D, a mirror load and a 110 nA tail from VBP. The
input on D is a quarter of the other, so D sits 40 to 55 mV below G. The
drain's margin VDS - VDSAT is then at least 34 mV at fast and zero input,
and the drain moves 0.2 to 0.5 mV between sampling and hold. VBNC biases
nothing any more, so csar_bias holds it at VSS.

2.8 Gate current into the hold capacitor
----------------------------------------

At the fast corner the 2 um by 8 um memory device draws 39 pA of gate
tunnelling current off G at full scale, and the half-size dummy, whose gate
sits at VDDA over a channel at G, drives 37 pA into it. G moved 0.9 mV in
7 us, 12 nA of held current. The memory device is now 0.5 um by 2 um
(4 pA), and a PMOS capacitor of 0.15 um by 0.34 um, its source, drain and
well on the inverse of the gate switch's drive, cancels the switch's charge
in place of the dummy. Holes tunnel about ten times less than electrons, so
G now moves 0.1 mV or less in 10 us at fast.

2.9 Input bias removed by a mirror
----------------------------------

The 256 nA that biases the common-gate input was sunk by a 1:1 NMOS mirror
whose mismatch gave a sampled offset of sigma 7.2 nA. Two bias sources now
take turns. IA flows through the input device into SNODE while sampling and
straight into SNODE in conversion, so it cancels as J does. IB biases the
input in conversion and feeds the replica while sampling. J is halved to
256 nA, so the memory still carries 512 nA at zero input. Over 10 seeds at
the typical corner the held current is within 0.12 to 0.22 LSB of
IIN + 2 nA.

2.10 COMP at VDDA moving the held current
-----------------------------------------

With COMP near VDDA the J source and IA left saturation, their gates pulled
VBP by 0.1 mV, and J stayed 0.6 nA high for microseconds while the gate line
recovered. The old cell's cascode also kicked VBNC. The output switch is
now an NMOS alone, so SNODE stays a gate-source voltage below VDDA while
COMP is high, and the cascode's gate is local. After COMP sat at either rail
for 0.6 us, the held current read 0.6 us later moves by 0.4 nA or less.
With a 32 nA tail the amplifier needed 0.65 us to recover from COMP at VSS,
longer than a reset, and sample_hold read 6 nA low at fast. The tail is
now 110 nA.

2.11 Currents that reach SNODE in one phase only
------------------------------------------------

A current that flows into SNODE while sampling but not in hold is sampled
as input. At the fast corner an NMOS switch whose gate sits at VDDA passes
about 0.8 nA per square micrometre of gate into its channel, and standby
ties of 0.15 um by 0.5 um leaked 2.4 nA. In this process the shortest
devices have the highest threshold, so the ties and the input shunt are now
0.13 um long (0.16 nA, and the shunt is a stack of two), and the switches
on the sampled path are 0.3 um by 0.3 um. The worst error of the offset
bench at fast fell from 1.7 nA to 1.1 nA.

2.12 Wake-up from standby
-------------------------

With EN high and the controller still in reset, SAMPLE and CONV are low.
The gate switch was open with G at VSS, and J drove SNODE and the input pin
to VDDA. The first sample then moved VBP by 5 mV and VBPC by 58 mV, and the
frames after it read up to 60 nA off while the lines recovered. A latch set
while EN is low and cleared by the first SAMPLE now keeps the gate switch
closed, so the cell samples from the moment the bias comes up.

2.13 Standby ties
-----------------

In standby the gate switch and the hold tie are closed, so G, M and SNODE
reach VSS through the replica's tie. D, the cascode's gate and the
amplifier's nodes are tied to VSS, and the sources' internal nodes to VDDA.
No node of the cell floats while EN is low.

2.14 Results
------------

The memory's figures read as follows. The DAC is extracted in sample_hold
and bias_startup, and so is the comparator in sample_hold. The other
blocks are schematics. The offset rows at slow and fast are single runs
without mismatch.

=========================  ======  ==========================
figure                     corner  value
=========================  ======  ==========================
sample_hold.error_lsb      fast    0.343 LSB
sample_hold.error_lsb      slow    0.214 LSB
drain step                 fast    0.48 mV
drain step                 slow    0.24 mV
drain margin               fast    83 mV
drain margin               slow    244 mV
memory_offset.offset_lsb   tt      0.117 to 0.223 LSB, 10 seeds
memory_offset.offset_lsb   slow    0.175 LSB
memory_offset.offset_lsb   fast    0.269 LSB
bias_startup.settle_us     slow    185 us
=========================  ======  ==========================

3. Comparator
=============

3.1 Trip voltage moving with the reset boost
--------------------------------------------

A first stage of 30 nA with a boost during reset trips at another voltage
when the boost stops, and the difference must be integrated away by the
signal current. The first stage runs at 256 nA in both phases instead.

3.2 Dump holder
---------------

A diode-connected NMOS first sank the dump current, since a flipped
voltage follower with an NMOS sink could not hold DUMP at the trip voltage
with its sink saturated. DUMP then sat at 0.01 to 0.27 V while COMP rested
at the trip voltage (0.78 V at tt, 0.97 V at fast), so the drain of every
switch pair swung by up to 0.9 V when its bit was steered, and the dump
side's gate charge added to the pumping of Section 7.1.

The holder is now a common-gate PMOS, MHC (12 um by 0.5 um), that carries
the whole dump current from DUMP to VSS, with MHB adding about 130 nA so
that MHC never carries less than that. Its gate HG sits one replica drop,
MHG at 32 nA, below HT. HT is the drain of eight 0.5 um by 0.5 um PMOS in
series on one gate, which at 32 nA copy the first stage's input device in
reset at 256 nA. DUMP then sits at the trip voltage, moved only by the
change of MHC's gate-source voltage over the dump current. There is no
loop, so nothing needs a stability row, and a 512 nA step on DUMP settles
through MHC within 0.2 us, inside the first half of the reset. The
holder adds 160 nA from VDDA. In run J, with the extracted comparator, the
dump_hold bench gave a largest |DUMP - COMP| of 40.1, 45.3 and 38.2 mV at
tt, slow and fast over 0 to 1.03 uA.

3.3 Reset switch charge on COMP
-------------------------------

At the fast corner the eight codes read up to 2 LSB low, which the error
budget by source (doc/error_budget.md) did not explain. The comparator
bench at fast, on the extracted views, took 380 ns to resolve its +1.78 nA
trial, and 120 ns with minimum reset switches on the schematic, so about
1.2 nA worked against every positive difference. When RST falls the
reset PMOS, 0.3 um by 0.5 um with about 0.6 V of overdrive at the fast
corner's trip voltage, leaves its channel charge on COMP, while the NMOS
beside it is barely on at that voltage and cancels little. The charge lifts
COMP as a DAC current larger than the held one would, so codes read low,
most at fast and least at slow, where the overdrive is 0.2 V.

Both reset switches are now 0.15 um by 0.13 um, which the 6 ns reset
settling of the diode-connected first stage allows. With them the standby
start needs vntol=1e-5 at fast (Section 4.5). The layout keeps the
old contact pitch with the short gate centred in diffusion. In runs at fast
on the work tree after run C, switches of 0.15 um by 0.5 um took 260 ns on
the same trial, and with the minimum switches on the schematic the whole
converter read every code of the eight-point set within 1 LSB (858.2 nA
reads 214), where it had read 213.

3.4 COMP above the bit lines
----------------------------

With the drivers moved off VBPC (Section 7.1), the comparator bench at
slow read its recovery trial aimed at +2 nA at -2.57 nA and decided it
negative. In the full-scale trial before it the DAC's 1020 nA against 512
nA held drove COMP to 1.05 V, above the bit lines. The on switches then
conduct backwards, the bit lines follow COMP, the DAC units fall into
triode and their gate charge lifts VBP by 3 mV for 0.45 us. The helper's
follower sinks that charge while it lasts, so VBP ended 0.13 mV low when
COMP came back, the DAC at code 128 read 2.6 nA high and the held current
2.0 nA low. The design before read the same trial at +2.72 nA with VBP back
within 0.03 mV, because the climb of VBPC by 24 mV moved the reference's
cascode and the bit lines the other way. These runs were made by hand at
slow, on commit 9589d21 and on the work tree, with the schematic
comparator.

The clamp MCL, a PMOS of 0.15 um by 0.5 um from COMP to VSS with its gate
on N1, now sinks the excess once the first stage has decided. COMP then
stays close to the trip voltage while N1 sits far below the second stage's
trip, and the bit lines stay where their switches hold them. In reset COMP
and N1 are shorted and MCL has no gate voltage, and when COMP falls N1
rises to VDDA. With MCL the recovery trials read +1.24 and -1.40 nA
applied, every trial was decided right within 60 ns and VBP ended within
0.014 mV of its value before, by hand with the schematic comparator. In run
J, with the drawn comparator, they read +1.30 and -1.65 nA, and every
trial was decided right within 110 ns. A clamp with its gate on VBPCD, switched on
by N2, read +0.59 nA. N2 sits high in reset, so that switch would also have
left the clamp on at the start of every window.

4. Simulation
=============

4.1 Operating points
--------------------

The whole converter's operating point with EN high failed with NaN at every
node at the fast corner, and its transient start left the bias off there.
Every run adds 1 TOhm from each node to ground (rshunt), which costs 1 pA
per volt on the IUNIT node, half the 2 pA budget at 0.4 V.

Every whole-converter bench now starts in standby, whose operating point
is unique: EN low, the clock held low and the controller in reset. In
standby every unit and switch of the DAC is off, so each bit line is tied
to VDDA by a long PMOS on EN, and the comparator's stage nodes are tied to
VDDA the same way. The standby operating point converged at tt, slow and
fast. EN rises at 2 us, the clock starts at 250 us, once the bias has
settled, and the bench prints VBP's drop below VDDA at that moment
(convert.bias_on_mv), which reads near 0 if the bias were left off.

4.2 Flip-flops on a fed supply
------------------------------

Twenty or more of the kit's flip-flops on a supply node fed through a
header or a resistor stop ngspice with a time step too small a few hundred
picoseconds into a clock edge. A charge tolerance of 1e-17 and an absolute
tolerance of 1e-14 run through, at about four times the run time, so only
the benches with the gate netlist set them. A charge tolerance of 1e-16 and
an absolute tolerance of 1e-13 also run through, at about 70% of that time,
and the power and wakeup_gates benches now use them. With pivrel=0.1 added,
the standby operating point of the power deck failed gmin and source
stepping, so pivrel is left at its default.

Started from standby, the power deck has not yet reached its first frame.
With the gate netlist as transistors, runs at tt on the work tree after
run C stopped with a time step too small on the analog supply node: at the
first clock edge with VDDA and VDDD behind 10 Ohm and 100 pF under
reltol=1e-3, abstol=1e-13 and chgtol=1e-16, and at the same edge with
Norton sources and 0 V meters; at EN's rise under the default abstol and
chgtol with either supply; and at the second clock edge under reltol=1e-4,
abstol=1e-14 and chgtol=1e-17 with Norton sources. Each run spent 3 to 8
minutes of CPU on the 250 us of standby before it stopped. The power row
stays open with its figure of run B, taken from the operating point with EN
high.

4.3 Wake-up count
-----------------

At transistor level the converter takes about ten seconds of CPU for every
clock, so the 1024-clock wake-up would take hours in every run. The analog
benches hold the clock while the bias settles and use a build of the same
RTL whose wake-up is 4 clocks (define CSAR_WAKE_BITS=2); the product's
count runs on the RTL in Icarus (tb/wakeup_count.sv).

4.4 Control language
--------------------

In ngspice's control language, < and > inside an if are taken as output
redirection. The benches use lt and gt.

4.5 Standby transient at the slow corner
----------------------------------------

Started in standby at the slow corner, the transient stopped within 70 ps
with a time step too small on the VDDD or VDDA branch, under the project's
reltol=1e-4, while no node moved by more than a picovolt. Every device is
then in deep subthreshold and the gate lines carry about 80 pF, so the
solver's noise swamps the supply sources' branch currents, which must
converge to abstol. A smaller gmin, a tighter vntol, trapezoidal
integration and xtrtol=7 each moved the stop but did not remove it.
reltol=1e-3 ran through in some runs and not in others: the eight-point
deck at slow with 10.9 nA at the pin stopped at 16 ns after 14 minutes of
CPU, while the same deck with 1013.3 nA ran through.

The whole-converter decks that measure no supply current now feed VDDA and
VDDD as Norton sources behind 10 Ohm, a real supply's impedance, which
leaves no branch current to converge. With reltol=1e-3 the start at slow
then ran 30 us in 41 s of CPU, where abstol=1e-11 with vntol=1e-5 took
81 s and four other settings had not passed 1 us after 90 s. Under the
same start at tt and slow, the held current read as sample_hold reads it
agreed within 0.01 nA over five frames between reltol=1e-4 and 1e-3 (a
full-scale input, the slow corner started from its operating point with
EN high, which reltol=1e-4 needs there).

With the minimum reset switches of Section 3.3 the start stopped again,
at EN's rise at the fast corner (2.0037 us, no node named), on every input
tried. vntol=1e-5 and abstol=1e-11 each ran through, and so did reset
switches of 0.15 um by 0.5 um, which then stopped at EN's rise at slow and
in the frames at tt. The convert and sample_hold benches therefore run
with vntol=1e-5, ten times the default, which is still below what
reltol=1e-3 asks of any node above 10 mV. The W5 test of this change, on
the work tree after run C with the minimum switches, gave the following.

* convert at slow: the same eight codes, 2, 253, 37, 214, 72, 178, 108 and
  142.
* convert at tt: 1013.3 nA read 253 where it had read 252, and 147.3 nA
  read 36 where it had read 37; the other six codes agreed. Both inputs sit
  near a decision level, and both codes are within 1 LSB.
* sample_hold at tt and slow: the held current at the sample agreed within
  0.01 nA (1458.86 nA at tt, 1473.59 nA at slow). The worst read over the
  hold moved by 0.35 nA at tt (error 0.325 against 0.238 LSB) and by
  0.02 nA at slow.

The test therefore failed at tt, and the change stands as an open item
(tolerance_change in signoff/pending). A reference run of sample_hold at
tt under the project's reltol=1e-4 read an error of 0.063 LSB, so the
droop over the hold carries about 0.2 LSB of numerical error under
reltol=1e-3 with either vntol, and codes near a decision level can move by
one under any change of tolerance.

4.6 Cost of the whole-converter benches
---------------------------------------

A clock of the whole converter under d_cosim costs 150 to 230 time points,
three quarters of them within a few nanoseconds of a clock edge, where
the clock buffer, the synchronisers, the clamps and the DAC drivers switch
one after another. PSP through OSDI has no bypass, so every time point
costs about four Newton iterations over every transistor; a tighter or
looser trtol, trapezoidal integration, KLU and a shorter controller delay
did not lower the count or stopped the run (xtrtol=7 and chgtol=1e-13 each
stopped with a time step too small). The cost was therefore taken out of
the netlist and the benches, without a change of tolerance.

* Arrays of unit devices that share all four nodes in csar_bias and
  csar_memory are one instance each with m, 138 instances to 44 and 89 to
  58. The kit scales mismatch by m, and an operating point of bias and
  memory agreed with the arrays to six digits.
* The controller's bench view drives its outputs from the bridges, without
  29 kit buffers; the standby and power benches run the gate netlist.
* csar_power no longer clamps B and BN (Section 5.2), 16 gates fewer.
* The controller waits in reset in cycle 0, so its first frame runs from
  reset release. The convert benches step IIN just after the next frame
  edge, 11.5 clocks after the clock starts, where they waited 15, and stop
  once the last code is read. convert_step takes its first full-scale frame
  from the frame at reset release. sample_hold tabulates one frame and
  power averages over the frame from reset release.
* The comparator bench keeps RST high outside the two cycles of each frame
  that hold a trial, so the comparator decides about 17 times in a run
  rather than 72.
* memory_offset runs with a maximum step of 100 ns rather than 20 ns. At
  tt without mismatch it read 0.1794 LSB (worst -0.718 nA) against
  0.1805 LSB (-0.722 nA), in 11.7 s of CPU against 37.0 s.

The single instances changed the solver's path if not the circuit. In the
whole CI run on the commit "Faster converter benches, minimum comparator
reset switches, B and BN unclamped, bias fault, error budget and crossing
runs" (run E) standby at fast had not finished after 30 minutes of CPU
under the project's reltol=1e-4, where the same deck with the arrays of
unit devices read 229.165 nW in 21 s. With reltol=1e-3 and vntol=1e-5 it
read 229.124 nW in 18 s, and standby now runs with those settings. The
mismatch samples also draw their numbers in another order, so dac_dnl and
memory_offset read other figures for the same seeds than in run C.

In run E wakeup_gates also stopped, at the fourth clock edge with a time
step too small on CLK, once B and BN had lost the clamps that loaded them.
The bench now drives CLK and EN through kit buffers, as csar_adc does, and
loads B and BN with 5 fF each for the DAC drivers' inputs; it then ran
through in 3.8 minutes of CPU and read RSTN released 1.98 clocks after
VDDL is up, with no DRDY, as before.

The CPU times that /usr/bin/time gave for runs of the work tree after run C
at tt, with seven other runs sharing the machine, were 11.4 minutes for
convert, 6.3 for convert_step at fast, 4.4 for sample_hold at fast and 3.8
for the comparator at slow; run C printed 30, 15, 20 and 20 minutes of
ngspice analysis time. That figure is not CPU time: it also counts the
time a run waits for a core, so runs on a shared machine print more than
they use. The product's 1024-clock wake-up count and the frame length, a
logic sequence, run on the RTL and on the gate netlist in Icarus
(tb/wakeup_count.sv) instead of on transistors, where the count cost 26
minutes. tb/wakeup_gates.spice still checks the reset release on the gate
netlist as transistors, at a 2 MHz clock.

4.7 DAC sweep in gmin stepping
------------------------------

In run F the 30 runs of dac_sweep (ten samples in csar, ten in csar_dac
and ten in its fault) printed 71 minutes of analysis time, half of the
run's budget. ngspice's iteration count showed why: the sweep of sample 2
at tt took 25,137 Newton iterations for 511 points, and 22 of its steps
fell back to a whole gmin-stepping start of about 860 iterations each. A
step of the ordinary kind took about ten. With the four bias lines held by
ideal sources at the same voltages, the same sweep over its first 32 codes
took no gmin stepping and 925 iterations against 3,337. The failing steps
moved with the mismatch sample, and buffering the lines alone, with the
bias still in the matrix, did not remove all of them.

The sweep now solves the operating point of the whole bench first, sets
ideal sources on VBP, VBPC and VBN to the bias's own voltages of that
sample, and switches the bias off before the sweep. The DAC draws no gate
current at DC, so the lines are the same. By hand on commit 26bfa69 with
the deck changed, sample 2 ran in 51 s of CPU against 184 s, and read a
DNL of 0.1443 LSB against 0.1444, an INL of 0.1719 LSB both times and a
full-scale current 7.8 pA away from the coupled run. At tt without
mismatch it ran in 21 s against 162 s, with the same full scale, DNL and
INL to the printed digits (1019.7 nA, 0.0246 and 0.0145 LSB). supply_na is
now the DAC's current alone.

4.8 Power deck, further attempts
--------------------------------

Three more variants of the power deck ran by hand on commit dbd4aa4 at tt,
with the clock started at 30 us so that the first edge came early. With
Norton supplies under reltol=1e-3 and vntol=1e-5, the options of the
convert benches, the run stopped at EN's rise. With Norton supplies, and
with supplies behind 10 Ohm, under the wakeup_gates bench's abstol=1e-13,
chgtol=1e-16 and pivrel=0.1, the bias came up (VBP 336 mV below VDDA at
30 us) and both runs stopped at the first rising clock edge. Every one
stopped with a time step too small on VDDA, as before. The wakeup_gates
bench, which runs the same gate netlist and csar_power without the analog
blocks, runs through its clock edges under those options, so the stop
comes with the analog blocks on the same run as the gate netlist.

5. Controller clamps
====================

5.1 Bit lines left open while the bias settles
----------------------------------------------

Started in standby with the clock held, the converter read 159, 159, 160,
148, 144 and 140 for 571.4 nA in its first six frames at tt (ideal 143).
While RSTN was low the always-on clamps held B and BN low, so both switches
of every pair were open while the bias settled. The bit lines rose to VDDA
and the units fell into triode. At reset release the dump switches closed,
the bit lines fell by about 0.4 V, and the units' channel charge pulled VBP
down by 11.4 mV at once, about 30% of a unit's current in weak inversion.
The gate-line loop, whose reference node carries 12 pF, took some 50 us to
remove it. This was the slow line behind the first frames' errors after a
settled bias.

The clamps then held the controller's reset levels instead of zeros: SAMPLE,
RST and BN high through OR gates, CONV, B, DOUT and DRDY low through AND
gates (Section 5.2 later removed the B and BN clamps). The DAC then steers into DUMP, the memory tracks IIN and the
comparator sits in reset while the bias settles, so nothing moves at reset
release. The same start then read all eight inputs and both frames after
full scale without error at tt, from the first whole frame.

5.2 B and BN without clamps
---------------------------

The change review summed the standby operating points leaf by leaf to
about 295 nW at the fast corner, 119 nW of it in the 28 clamps, and found
that the 16 on B and BN hold no level that matters. In standby VDDL is
discharged, so the logic's outputs sit at VSS with both of its rails there,
and every DAC bit line is tied by its own standby PMOS. Once EN rises and
VDDL is up, the logic in reset drives B low and BN high itself, the levels
that Section 5.1 needs while the bias settles. The B and BN clamps are
removed. SAMPLE, CONV, RST, DOUT and DRDY keep theirs, since the memory,
the comparator and the pins need their levels.

5.3 SAMPLE falling early after reset
------------------------------------

The logic bench (doc/logic_bench.md) found SAMPLE falling at the rising
edge into cycle 1 of the first frame after each reset release, half a
cycle before the plan's timing, in 6 failed checks. RSTN is released on a
falling clock edge, and the falling-edge copy of SAMPLE was reset low, so
it missed the first frame and only the rising-edge term held SAMPLE. The
frame is never read, since DRDY waits for the wake-up, but the gate switch
opened early in it. Both terms now reset high, and the bench reads no
failure; the reset test, Yosys and the wake-up count in Icarus gave the
same figures as before.

6. Build and check
==================

6.1 Verdict line read whole
---------------------------

The check target first compared signoff's whole last line with the bare
words SIGNOFF OPEN. The verdict line goes on with the design's name and its
counts, so a run that ended SIGNOFF OPEN made the check fail. The target now
takes signoff's exit status and matches only the first two words.

7. DAC switch drivers
=====================

7.1 Drivers pumping VBPC
------------------------

At the fast corner an input held at 1018.4 nA, 0.4 LSB below a code centre
near full scale (ideal code 255), read 254, 253 and 253 in the three frames
after the first, where the eight-point set, whose full-scale input lies
0.3 LSB above a centre, still read within 1 LSB. The convert_hold bench
shows it, run by hand at fast on commit 9589d21 with the bench added:
VBPC stood 12.3 mV higher at the third frame's sample than at the first's
and moved by up to 5.3 mV within a frame, the held current at the memory's
output fell 3.09 nA short of the sampled input and half unit, and the DAC's
current lay 3.13 nA from its DC sweep.

The DAC's switch drivers took their on level from VBPC, which a 16 nA stack
of long diodes drives and which also biases the memory's J and input-bias
cascodes and the reference's cascode. Every gate that falls from VDDA to
the on level leaves its charge on that line and none ever returns, so VBPC
climbed from frame to frame, and the 1.4 pF capacitor on it only slowed the
climb. Every device biased from VBPC moved with it.

The drivers now take their on level from VBPCD, a shunt-regulated copy of
VBPC in csar_bias. A copy of the VBPC stack at 32 nA, MRS, gives VBPR, a
PMOS diode MRG drops it to VGC, and the follower MRF, eight copies of MRG at
256 nA from MU, a copy of MRS, holds VBPCD one drop above VGC, at VBPR. MRF
sinks whatever charge the drivers push into VBPCD, so the line cannot
climb. The DAC's 1.4 pF capacitor now sits on VBPCD. In a bench of the bias
alone, run by hand on the work tree, a 28 fC step (every switch gate
falling at once) lifted VBPCD by 17 mV and decayed to 2.5 mV or less within
0.5 us at every corner. VBPC keeps a capacitor of 0.94 pF of its own
against the kicks that COMP's swings put on it through the memory's
cascodes, about 8 mV at the first trial at fast without it.

7.2 Start-up with the new lines
-------------------------------

The first version took the follower's gate from the VBPC stack itself, with
2 pF on VGC and 2 pF on VBPC, and drew the follower's current from VBP. At
250 us, when the convert benches start the clock, VBP at slow still stood
22 mV below its final value and the DAC gave 961 nA at code 128. The 16 nA
stack had to discharge both capacitors from VDDA, and the follower's
source added 384 um2 of gate to VBP. The follower now has
its own stack at 32 nA and takes its current from that stack, so nothing
new loads VBP or the VBPC stack, and VGC carries 0.6 pF. The DAC's
capacitor had slowed VBPC too, so the bias now settles faster than before:
bias_startup at slow read 161 us in run J against 185 us in run G.

7.3 Tolerances of the converter benches
---------------------------------------

With the new lines and the holder in place, the whole-converter runs under
reltol=1e-3 and vntol=1e-5 stopped with a time step too small at EN's rise
at tt (2.006 us, as the VDDL header switches on) and at slow, and once at a
clock edge at slow. At tt, itl4 of 50 or 100, pivrel=0.1, vntol=1e-6 and
trtol=1 each still stopped there, while abstol=1e-13 with chgtol=1e-16, the
values of the wakeup_gates bench, ran through. The convert benches now use
them. At fast, where both settings ran, with the clamp of Section 3.4 in
place, convert_hold read the same three codes, its held-current error moved
from -1.23 to -1.04 nA and its DAC error from 0.47 to 0.50 nA, and its
transistor run took 364 s against 206 s.

The sample_hold deck, with the meters of the held current, stopped at fast
at the first falling clock edge, 251.25 us, under reltol=1e-3. It stopped
there with the top level's meters alone, with the pin's meter alone, and
with either of vntol=1e-6 or gmin=1e-12 added, while the deck as it stood
before the meters ran through. With xtrtol=7 it ran at fast and stopped at
EN's rise at slow. Under reltol=1e-4, the sign-off's own setting, it ran at
both corners, and the bench now runs so. Under reltol=1e-3 with the
tighter abstol and chgtol it also ran, and its error read -1.08 nA at fast
and +1.01 nA at slow against -0.85 and +1.01 nA under reltol=1e-4, both
before the clamp was added. These runs were made by hand on the work tree.

7.4 Standby with stacked copies
-------------------------------

MRS and MU were first stacks of two devices, like the VBPC stack they copy.
In standby both devices of each stack are off, and the node between them
floats on leakage, which at 0 C is so small that the simulator's 1 TOhm
shunts set it (0.32 V and 0.07 V). The standby bench at the ss_bcs crossing
then did not finish 0.3 us of its 200 us in several minutes and ran out of
its 30 minutes in the crossing run. With each stack drawn as one device of
the same length, the same bench ran its 200 us in 9 s and read 17.1 nW, and
the offset of VBPCD from VBPC stayed within 0.9 mV of the stacked copies'
at tt, slow and fast. These runs were made by hand on the work tree.
