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

3. Comparator
=============

3.1 Trip voltage moving with the reset boost
--------------------------------------------

A first stage of 30 nA with a boost during reset trips at another voltage
when the boost stops, and the difference must be integrated away by the
signal current. The first stage runs at 256 nA in both phases instead.

3.2 Dump holder
---------------

A flipped voltage follower cannot hold DUMP at the trip voltage (about
0.77 V), since its sink's gate would have to sit above DUMP by a saturation
voltage. The bit line voltage is set by each pair's cascode, not by DUMP, so
DUMP needs only to keep the off switches saturated, and a diode-connected
NMOS now sinks the dump current.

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

4.6 Cost of the whole-converter benches
---------------------------------------

With reltol=1e-3 a clock of the whole converter under d_cosim costs about
5 s of CPU at tt on an idle machine, and the start from standby, with the
clock held for 248 us, about 30 s. Setting xtrtol or trtol in the control
section between two resumes did not change the number of time points, so
the XSPICE limit on trtol stays. The eight-point set and the frames after
full scale are therefore two benches, convert and convert_step, each
under 15 minutes of CPU. The product's 1024-clock wake-up count, a logic
sequence, runs on the RTL in Icarus (tb/wakeup_count.sv) instead of on
transistors, where it cost 26 minutes; tb/wakeup_gates.spice still checks
the reset release on the gate netlist as transistors, at a 2 MHz clock.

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

The clamps now hold the controller's reset levels instead of zeros: SAMPLE,
RST and BN high through OR gates, CONV, B, DOUT and DRDY low through AND
gates. The DAC then steers into DUMP, the memory tracks IIN and the
comparator sits in reset while the bias settles, so nothing moves at reset
release. The same start then read all eight inputs and both frames after
full scale without error at tt, from the first whole frame.

6. Build and check
==================

6.1 Verdict line read whole
---------------------------

The check target first compared signoff's whole last line with the bare
words SIGNOFF OPEN. The verdict line goes on with the design's name and its
counts, so a run that ended SIGNOFF OPEN made the check fail. The target now
takes signoff's exit status and matches only the first two words.
