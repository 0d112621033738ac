# csar block benches at the crossing corners

## 1 Design

csar is an 8-bit current-input SAR converter on IHP SG13G2. It converts 0 to
1.02 uA in steps of 4 nA at 100 kS/s from a 1 MHz clock and a 1.2 V supply.
Its sign-off configuration judges its rows at three corners, tt, slow (ss,
1.08 V, 0 C, slow passives) and fast (ff, 1.32 V, 70 C, fast passives). This
note gives each block's shortest bench at four crossings that CI does not
run, where transistors, temperature, supply and passives do not all move the
same way, and the converter's codes at the twelve crossings of process,
supply and temperature (Section 6). Slow and cold is the slow corner itself
and is run by CI.

The crossings are listed below. VDDA and VDDD are at the same voltage.

| crossing | process | temperature | VDDA, VDDD | res, cap, hbt |
|---|---|---|---|---|
| ff_hot_low | ff | 70 C | 1.08 V | bcs |
| ss_hot | ss | 70 C | 1.08 V | wcs |
| ss_bcs | ss | 0 C | 1.08 V | bcs |
| ff_wcs | ff | 70 C | 1.32 V | wcs |

## 2 Benches and limits

Each bench runs on the same netlists as in CI. The DAC and the comparator
are extracted from their layouts with capacitance only, and the bias, the
memory, the power switch and the kit's cells are schematics. No bench runs
with mismatch here. Each runs once with signoff's fixed seed and no samples.

The benches and the limits they are held to are given below. Most of these
rows name a single corner, slow for bias_startup and comparator_resolve,
fast for standby and standby_supply_sign, and tt for the mismatch rows. Here
each limit serves as the bound at every crossing, which the specification
does not require.

| bench | block | figure | limit | row |
|---|---|---|---|---|
| bias_loop | csar_bias | phase margin of the gate-line helper loop | at least 45 deg | bias_loop |
| bias_startup | csar_bias | settling to 0.2% after enable | at most 500 us | bias_startup |
| dac_sweep | csar_dac | worst \|DNL\| | at most 0.75 LSB | dac_dnl |
| dac_sweep | csar_dac | worst \|INL\| after endpoint correction | at most 1.0 LSB | dac_inl |
| memory_offset | csar_memory | worst held-current offset | at most 0.5 LSB | memory_offset, the project's own |
| comparator | csar_comparator | resolve time of a 2 nA difference | at most 500 ns | comparator_resolve |
| comparator | csar_comparator | trials decided wrong, recovery trials included | 0 | the bench's own condition |
| standby | csar_power, standby | supply power with EN low | at most 300 nW | standby |
| standby | csar_power, standby | least current into either supply | at least 0 nA | standby_supply_sign, the project's own |

## 3 Runs

The figures of Sections 4 and 6 come from one set of runs by hand on the
work tree of commit 2806d1d, the commit of run J (csar overview, Section
2.1), made between 21:30 and 22:35 UTC on 2026-12-25 with the make targets
of mk/crossings.mk and mk/code_crossings.mk. Each block run is

    signoff sim mk/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 \
      --out build/signoff/crossings_CROSSING_BENCH

as the make target crossings_CROSSING_BENCH starts it, with at most two
ngspice runs of this set at once, each on one thread, beside the runs of
Section 6. `make -j3 crossings` runs all 24 and then prints the table, and
`make crossings_table` prints it again from the logs build/signoff/
crossings_*.log, which are kept in the project's build tree.

## 4 Results

The figures of every bench at every crossing are given below. A run that
gave no value is a failure, and Section 5 gives its cause.

| bench | crossing | figure | limit | value | result |
|---|---|---|---|---|---|
| bias_loop | ff_hot_low | phase margin | 45 deg min | 53.9 deg | pass |
| bias_loop | ss_hot | phase margin | 45 deg min | 61.7 deg | pass |
| bias_loop | ss_bcs | phase margin | 45 deg min | 63.8 deg | pass |
| bias_loop | ff_wcs | phase margin | 45 deg min | 57.9 deg | pass |
| bias_startup | ff_hot_low | settling | 500 us max | 163.6 us | pass |
| bias_startup | ss_hot | settling | 500 us max | 180.1 us | pass |
| bias_startup | ss_bcs | settling | 500 us max | 162.5 us | pass |
| bias_startup | ff_wcs | settling | 500 us max | 156.1 us | pass |
| dac_sweep | ff_hot_low | \|DNL\|, \|INL\| | 0.75, 1.0 LSB max | 0.078, 0.048 LSB | pass |
| dac_sweep | ss_hot | \|DNL\|, \|INL\| | 0.75, 1.0 LSB max | 0.013, 0.009 LSB | pass |
| dac_sweep | ss_bcs | \|DNL\|, \|INL\| | 0.75, 1.0 LSB max | 0.014, 0.011 LSB | pass |
| dac_sweep | ff_wcs | \|DNL\|, \|INL\| | 0.75, 1.0 LSB max | 0.074, 0.045 LSB | pass |
| memory_offset | ff_hot_low | offset | 0.5 LSB max | 0.215 LSB | pass |
| memory_offset | ss_hot | offset | 0.5 LSB max | 0.220 LSB | pass |
| memory_offset | ss_bcs | offset | 0.5 LSB max | 0.238 LSB | pass |
| memory_offset | ff_wcs | offset | 0.5 LSB max | 0.316 LSB | pass |
| comparator | ff_hot_low | resolve time, wrong decisions | 500 ns max, 0 | 200 ns, 0 | pass |
| comparator | ss_hot | resolve time, wrong decisions | 500 ns max, 0 | 120 ns, 0 | pass |
| comparator | ss_bcs | resolve time, wrong decisions | 500 ns max, 0 | 116.5 ns, 0 | pass |
| comparator | ff_wcs | resolve time, wrong decisions | 500 ns max, 0 | 190 ns, 0 | pass |
| standby | ff_hot_low | power, least supply current | 300 nW max, 0 nA min | 171.0 nW, 74.0 nA | pass |
| standby | ss_hot | power, least supply current | 300 nW max, 0 nA min | no value | fail |
| standby | ss_bcs | power, least supply current | 300 nW max, 0 nA min | 17.1 nW, 0.31 nA | pass |
| standby | ff_wcs | power, least supply current | 300 nW max, 0 nA min | 249.1 nW, 93.4 nA | pass |

Without mismatch the DAC's DNL and INL show only its systematic part. The
specification judges them on ten fixed-seed mismatch samples at tt, which
read 0.09 to 0.24 LSB of DNL in run J. Both recovery trials of the
comparator decided right at every crossing; the differences applied in them
were +1.25 and -2.29 nA at ff_hot_low, +1.17 and -2.29 nA at ss_hot, +1.23
and -1.64 nA at ss_bcs and +1.29 and -2.10 nA at ff_wcs, against an aim of
2 nA of either sign.

The bias_startup bench loads VBP with two J sources of 3072 um2 of gate in
all, while the memory puts about 4030 um2 there. Scaled as in the open item
bias_startup_load, about 12% more settling time would follow, about 202 us
at ss_hot, which still meets 500 us.

## 5 Runs without a value

The standby run at ss_hot used its 30 minutes of CPU without finishing, and
signoff stopped it. Run by hand over shorter stop times on the same tree,
the deck reached 20 us in 5.4 s and 90 us in 2.1 s of analysis, and did not
reach 100.005 us in 10 minutes, so the time step collapses where IIN starts
its step from 0 to 1.02 uA at 100 us, with EN low. Adding abstol=1e-13 and
chgtol=1e-16 did not change that. The same deck ran through in 9 to 15 s
of analysis at ss_bcs, ff_hot_low and ff_wcs, and at ss_hot it read
23.9 nW on the work tree of commit a88a726, before the copies MRS and MU of
the driver line became single devices (csar design notes, Section 7.4).
The item stands on signoff/pending as standby_crossing_ss_hot. Splitting the
deck into two transients, each at a fixed input, would avoid the step.

## 6 Codes at twelve crossings

The convert bench (the eight-point set on transistors and the model) and
the convert_hold bench (1018.4 nA held through three frames after the
first) ran once at each crossing of process, supply and temperature in
mk/code_crossings.toml: tt, ss and ff transistors, 1.08 and 1.32 V, 0 and
70 C, with slow passives for ss and fast for ff. Each run is

    signoff sim mk/code_crossings.toml BENCH --corner CROSSING -j 1 \
      --out build/signoff/code_crossings_CROSSING_BENCH

as `make -j5 code_crossings` started them, five at a time. The codes are
given below. The ideal codes of the eight-point set are 3, 253, 37, 215, 72,
178, 108 and 143, and that of the held input is 255.

| crossing | eight-point codes | code_diff_lsb | held codes | held current less its sample, worst (nA) |
|---|---|---|---|---|
| tt_low_cold | 3, 253, 37, 215, 72, 178, 108, 143 | 0 | 255, 255, 255 | +0.52 |
| tt_low_hot | 3, 253, 37, 214, 72, 178, 108, 143 | 0 | 254, 254, 254 | +0.31 |
| tt_high_cold | 2, 253, 37, 214, 72, 178, 108, 143 | 1 | 255, 254, 254 | -0.91 |
| tt_high_hot | 2, 253, 37, 214, 72, 178, 108, 143 | 1 | 254, 254, 254 | -0.66 |
| ss_low_cold | 3, 254, 37, 215, 73, 178, 108, 143 | 1 | 255, 255, 255 | +1.04 |
| ss_low_hot | 3, 253, 37, 215, 72, 178, 108, 143 | 0 | 255, 255, 255 | +0.93 |
| ss_high_cold | 3, 254, 37, 215, 72, 178, 108, 143 | 0 | 255, 255, 255 | +0.55 |
| ss_high_hot | 3, 253, 37, 215, 72, 178, 108, 143 | 0 | 255, 255, 255 | +0.39 |
| ff_low_cold | 3, 253, 37, 214, 72, 178, 108, 143 | 1 | 254, 254, 254 | -0.59 |
| ff_low_hot | 3, 253, 37, 214, 72, 178, 108, 143 | 0 | 254, 254, 254 | -0.71 |
| ff_high_cold | 2, 253, 37, 214, 72, 178, 108, 143 | 1 | 254, 254, 254 | -1.25 |
| ff_high_hot | 3, 253, 37, 214, 72, 178, 108, 143 | 0 | 254, 254, 254 | -0.77 |

Every code lies within 1 LSB of the ideal at every crossing, and the model
agreed with the transistors within 1 LSB at each. The held input read the
same code in all three frames at eleven crossings, and 255 then 254 twice
at tt_high_cold. The DAC's current at the end of each reset lay 0.38 to
0.68 nA from its DC sweep, and VBPC moved by less than 0.2 mV from the
first held frame to the third, at every crossing.

## 7 What was not run

The slow corner, slow and cold, is run by CI and was not run here as a
block crossing; ss_low_cold and ff_high_hot of Section 6 are CI's slow and
fast corners and were run again here. No bench ran with mismatch. The DAC
and memory rows of the specification are judged on ten fixed-seed samples
at tt, and single runs without mismatch show only the systematic error at
the crossings. convert_step, convert_200k, sample_hold, power and the
wake-up benches are not part of this set.

## 8 Earlier runs

The runs of 2026-12-24 and 25 on commit 3f378df, before the comparator's
minimum reset switches, the driver line and the dump holder, found no
operating point for the comparator bench at ff_hot_low and ff_wcs, and the
standby bench at ff_wcs ran out of its time. Both benches were mended since
(csar design notes, Sections 3.3 and 4.6), and all four runs gave values in
the set above.
