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

The whole converter's operating point failed with NaN at every node, both
in standby, where several nodes have no DC path, and at the fast corner.
Every run adds 1 TOhm from each node to ground (rshunt), which costs 1 pA
per volt on the IUNIT node, half the 2 pA budget at 0.4 V. With it the
operating point with EN high converges at the typical and slow corners but
not at the fast one, and a start from standby stops within a nanosecond
with a time step too small, so the benches that need a settled bias start
from the operating point with EN high. A start from standby needs every
node of the DAC and comparator tied in standby; that is open.

At the fast corner the operating point fails in gmin stepping, source
stepping and the transient start alike. It fails at 70 C and 1.32 V, and
also with either 27 C or 1.2 V put in place; 27 C at 1.2 V was not run. With every node of the convert deck set beforehand (.nodeset) to
its operating point at the typical corner it converged in 2.5 s. The same
with the bias lines alone, or with every node of csar_bias, still failed,
so the hard nodes lie in the memory, DAC, comparator or power switch. No
bench uses such a start yet.

4.2 Flip-flops on a fed supply
------------------------------

Twenty or more of the kit's flip-flops on a supply node fed through a
header or a resistor stop ngspice with a time step too small a few hundred
picoseconds into a clock edge. A charge tolerance of 1e-17 and an absolute
tolerance of 1e-14 run through, at about four times the run time, so only
the benches with the gate netlist set them.

4.3 Wake-up count
-----------------

At transistor level the converter takes about ten seconds of CPU for every
clock, so the 1024-clock wake-up would take hours in every run. The analog
benches use a build of the same RTL whose wake-up is 16 clocks (define
CSAR_WAKE_BITS=4); the product's count runs in tb/wakeup.spice.

4.4 Control language
--------------------

In ngspice's control language, < and > inside an if are taken as output
redirection. The benches use lt and gt.

5. Build and check
==================

5.1 Verdict line read whole
---------------------------

The check target first compared signoff's whole last line with the bare
words SIGNOFF OPEN. The verdict line goes on with the design's name and its
counts, so a run that ended SIGNOFF OPEN made the check fail. The target now
takes signoff's exit status and matches only the first two words.
