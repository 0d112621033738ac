# csar logic bench and reset test

## 1 Design

The successive-approximation controller csar_sar is checked in two benches,
both run in Icarus. The logic bench, tb/logic_bench.sv, drives the
converter's real-number model with its default parameters, which make it the
ideal converter, and checks the controller as the model's pins and inner
lines show it. The reset test, tb/logic_reset.sv, runs csar_sar alone and
looks for unknown outputs after reset. tools/logic_bench.sh and
tools/logic_reset.sh compile and run them as the command benches logic and
logic_reset, and tools/logic_log.py reads their logs. A log that did not
reach its end line, or whose figures are missing, repeated or inconsistent,
fails the command.

The bench keeps a frame count of its own. RSTN rises on the second falling
clock edge after EN rises, and the half cycle that follows is cycle 0 of the
first frame.
Every rising edge after it starts the next cycle. The model's lines are
compared with this count a quarter period after every clock edge, and the
edges of SAMPLE, CONV, RST, the DAC bits and DOUT are timed against the
clock edges.

## 2 Frame checks

The frame follows the csar architecture, Section 4 (Timing). The levels
expected at each check point after the release are given in the table below.
SAMPLE, CONV, RST, B and BN are read inside the model (dut.sample,
dut.convert, dut.comparator_reset, dut.bits, dut.bits_n).

| line | expected |
|---|---|
| SAMPLE | high in cycle 0 and in the clock-high half of cycle 1 |
| CONV | high in cycles 2 to 9 |
| RST | high in cycles 0 and 1, and in the clock-high half of cycles 2 to 9 |
| B | 0 in cycles 0 and 1; in cycle c from 2 to 9, bit 9 - c set under the decisions above it, which must equal the DOUT that follows |
| BN | the inverse of B |
| DRDY | high in cycle 0 once 1024 clocks have passed since the release, low elsewhere |
| DOUT | the value taken at the rising edge into cycle 0, through the whole frame |

The edges are checked as well. SAMPLE rises at the rising edge into cycle 0
and falls at the falling edge of cycle 1. CONV rises at the rising edge into
cycle 2 and falls at the rising edge into cycle 0. RST falls at each falling
edge of cycles 2 to 9 and rises at the next rising edge. DOUT moves only at
the rising edge into cycle 0. B may change only while RST is high, which is
checked at every change of B. Over each whole frame SAMPLE and CONV move
twice, RST 16 times and B 9 times, and DRDY moves only as its levels
require.

## 3 Codes

Each DRDY's code is compared with round(IIN / IUNIT), clipped to 0 and 255,
where IIN is the input when SAMPLE fell. IUNIT is 4 nA. The input steps a
quarter period after the rising edge into cycle 0 and is read at the DRDY of
the next frame. No input lies at a transition itself, where the rounding is
not defined. The inputs are listed in the table below.

| inputs | count | reason |
|---|---|---|
| 10.9, 1013.3, 147.3, 858.2, 289.7, 712.9, 433.1, 571.4 nA | 8 | the eight-point set |
| 0.05 LSB below and above each of the 255 transitions | 510 | every code at both of its edges, every bit's transitions |
| 0, 4, 1016, 1020 nA | 4 | code centres at both ends |
| 433.1 nA and 1020 nA, each over two frames | 4 | DRDY in both frames, the same code |
| 1500 nA, -100 nA, -1 nA | 3 | overrange reads 255, negative reads 0 |
| random codes from -3 to 258, within 0.45 LSB of the code, seed 20 | 64 | spread |
| the eight-point set after each of three disturbances | 24 | Section 4 |

## 4 Standby, wake-up and a stopped clock

The run begins with EN low and 40 clocks. EN is then dropped twice: once in
cycle 5 with the clock low, and once in cycle 0 while DRDY is high. In the
same time step as EN falls, SAMPLE and RST must be high and CONV, DOUT and
DRDY low. While EN is low these levels hold and B is 0 at every check
point, and DRDY must not rise. After each rise of EN, DRDY must stay low
for the first 1024 clocks, and the first DRDY must come at the 1030th
rising edge after the release. After the second drop the clock stops for
8 us once its 40 clocks are done, and EN rises 6 us into the stop.

The clock is also stopped for 2 us twice while EN is high, once with the
clock low in cycle 5 and once with the clock high in cycle 0. Frames must
resume with the timing of Section 2 and codes stay right. While the clock
is stopped the model's held current keeps the drift fitted from the first
read, which is zero in the ideal model. The 2 us stop keeps the last
decision within 10 us of sampling, the span of the specification's
hold-error row.

## 5 Reset test

The reset test drives RSTN from unknown to low at 100 ns, with CLK and DEC
unknown for 20 clocks. CLK then moves between X and 0 for 20 clocks, and
CLK and DEC toggle for 20 more, DEC passing through X. RSTN is released at
a falling edge, as the power switch does, and 30 clocks follow with DEC
known. RSTN is then asserted again in a clock-high half, with CLK and DEC
unknown for 20 clocks, and released for another 30. Every output bit
(SAMPLE, CONV, RST, DRDY, B, BN, DOUT) is read twice a clock period, a
quarter period after each edge, from the first assertion on.
unknown_outputs is the number of output bits that were X or Z at any read,
out of 28.

## 6 Results

The figures below come from commit 4bf4fac, with
`signoff sim signoff/csar.toml logic` and
`signoff sim signoff/csar.toml logic_reset`. The logic bench made 182310
checks and read 620 codes, those of the 617 inputs and of three frames
between the groups that carry the idle input of 500 nA. Its checks are split
as in the table below.

| class | checks | failures |
|---|---|---|
| standby | 20343 | 0 |
| phases | 76955 | 6 |
| dac_bits | 38917 | 0 |
| drdy | 26855 | 0 |
| dout | 17989 | 0 |
| codes | 624 | 0 |
| sequence | 627 | 0 |

Every code was right. The reset test read 283 times and found
unknown_outputs = 0.

The six failures were two at each of the three releases. In the first
frame after a release SAMPLE fell at the rising edge into cycle 1, half a
cycle early. The falling-edge copy of SAMPLE was still held in reset at the
falling edge where RSTN rises, so it was not set in cycle 0 of that frame
and could not hold SAMPLE up to the falling edge of cycle 1. The frame is
never read, since DRDY waits 1024 clocks, but the timing of the csar
architecture, Section 4, makes no exception for it. The flip-flop now
resets high (design notes, Section 5.3). On commit 35fe0e5, with that
change, the bench gave failures = 0 and checks = 182310, the reset test
unknown_outputs = 0, and the wake-up count in Icarus the same figures as
before on the RTL and on the gate netlist.

## 7 Planted fault

The fault tests/faults/drdy_one_cycle_late.patch registers DRDY from cycle
0 where cycle 9 was meant, so DRDY is high in cycle 1. DOUT is still held
through the frame and every code is right, so only the bench's DRDY
checks can see it. Applied with `patch -p1` to a copy of commit 4bf4fac, with
`sh tools/logic_bench.sh` run there, the bench gave failures = 2491: 2484
in the drdy class, the 6 of Section 6 and one in the sequence class,
where DRDY was not high at the point where the bench drops EN. With the
reset fix of Section 6 also in the copy it gave failures = 2485, and so
did a copy of commit 35fe0e5 with the patch, whose hunk now sits two lines
lower.
