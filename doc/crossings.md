# csar block benches at the crossing corners

## 1 Design

csar is an 8-bit current-input SAR converter on IHP SG13G2. It converts 0 to
1.02 uA in steps of 4 nA at 100 kS/s from a 1 MHz clock and a 1.2 V supply.
Its sign-off configuration judges its rows at three corners, tt, slow (ss,
1.08 V, 0 C, slow passives) and fast (ff, 1.32 V, 70 C, fast passives). This
note gives each block's shortest bench at four crossings that CI does not
run, where transistors, temperature, supply and passives do not all move the
same way. Slow and cold is the slow corner itself and is run by CI.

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

All figures come from one set of runs, made between 2026-12-24 23:36 and
2026-12-25 00:23 UTC on commit 3f378df. The tree was a clean copy of that
commit (`git archive 3f378df`) with the crossing configuration, its make
fragment and the include line added, built by `make netlists
build/kit_cells.spice build/csar_sar_gates.spice layout`. Each run is

    signoff sim mk/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 \
      --out build/signoff/crossings_CROSSING_BENCH

as the make target crossings_CROSSING_BENCH starts it, with at most three
ngspice runs at once, each on one thread. `make -j3 crossings` runs all 24
and then prints the table, and `make crossings_table` prints it again from
the logs. The run folders and their logs build/signoff/crossings_*.log are
kept in the project's build tree.

One more run was made to find the cause of the comparator's failure
(Section 5.1). It is the same command for the comparator at the fast
corner, with the folder build/signoff/diagnosis_fast_comparator.

## 4 Results

The figures of every bench at every crossing are given below. A run that
gave no value is a failure, and Section 5 gives its cause.

| bench | crossing | figure | limit | value | result |
|---|---|---|---|---|---|
| bias_loop | ff_hot_low | phase margin | 45 deg min | 53.9 deg | pass |
| bias_loop | ss_hot | phase margin | 45 deg min | 61.7 deg | pass |
| bias_loop | ss_bcs | phase margin | 45 deg min | 63.9 deg | pass |
| bias_loop | ff_wcs | phase margin | 45 deg min | 57.9 deg | pass |
| bias_startup | ff_hot_low | settling | 500 us max | 172.2 us | pass |
| bias_startup | ss_hot | settling | 500 us max | 199.3 us | pass |
| bias_startup | ss_bcs | settling | 500 us max | 182.0 us | pass |
| bias_startup | ff_wcs | settling | 500 us max | 164.8 us | pass |
| dac_sweep | ff_hot_low | \|DNL\|, \|INL\| | 0.75, 1.0 LSB max | 0.085, 0.052 LSB | pass |
| dac_sweep | ss_hot | \|DNL\|, \|INL\| | 0.75, 1.0 LSB max | 0.012, 0.009 LSB | pass |
| dac_sweep | ss_bcs | \|DNL\|, \|INL\| | 0.75, 1.0 LSB max | 0.013, 0.010 LSB | pass |
| dac_sweep | ff_wcs | \|DNL\|, \|INL\| | 0.75, 1.0 LSB max | 0.082, 0.050 LSB | pass |
| memory_offset | ff_hot_low | offset | 0.5 LSB max | 0.224 LSB | pass |
| memory_offset | ss_hot | offset | 0.5 LSB max | 0.242 LSB | pass |
| memory_offset | ss_bcs | offset | 0.5 LSB max | 0.188 LSB | pass |
| memory_offset | ff_wcs | offset | 0.5 LSB max | 0.300 LSB | pass |
| comparator | ff_hot_low | resolve time, wrong decisions | 500 ns max, 0 | no value | fail |
| comparator | ss_hot | resolve time, wrong decisions | 500 ns max, 0 | 120 ns, 0 | pass |
| comparator | ss_bcs | resolve time, wrong decisions | 500 ns max, 0 | 100 ns, 0 | pass |
| comparator | ff_wcs | resolve time, wrong decisions | 500 ns max, 0 | no value | fail |
| standby | ff_hot_low | power, least supply current | 300 nW max, 0 nA min | 201.1 nW, 70.5 nA | pass |
| standby | ss_hot | power, least supply current | 300 nW max, 0 nA min | 26.8 nW, 2.1 nA | pass |
| standby | ss_bcs | power, least supply current | 300 nW max, 0 nA min | 23.2 nW, 0.50 nA | pass |
| standby | ff_wcs | power, least supply current | 300 nW max, 0 nA min | no value | fail |

Without mismatch the DAC's DNL and INL show only its systematic part. The
specification judges them on ten fixed-seed mismatch samples at tt, which
read 0.10 to 0.32 LSB of DNL in run C (csar overview, Section 2.3). Both
recovery trials of the comparator decided right at ss_hot and ss_bcs. The
differences applied in them were 2.35 and -4.64 nA at ss_hot and 3.69 and
-4.81 nA at ss_bcs, against an aim of 2 nA of either sign.

The bias_startup bench loads VBP with two J sources of 3072 um2 of gate in
all, while the reworked memory puts about 4030 um2 there. Scaled as in the
open item bias_startup_load, about 12% more settling time would follow,
about 224 us at ss_hot, which still meets 500 us.

## 5 Runs without a value

### 5.1 Comparator at ff_hot_low and ff_wcs

ngspice found no operating point. Dynamic gmin stepping, true gmin stepping,
source stepping and the transient operating point all failed, every node
ended at NaN, and the transient stopped at its first point with trouble at
node iunit. The trials then read nothing, and the bench wrote no table for
its measurement. The same bench at the fast corner fails the same way, so
the failure comes with the ff process at 70 C and not with the crossings'
supply or passives. Both ss crossings converged at once, ss_hot at 70 C as
well. CI does not meet the failure, because the comparator_resolve row runs
only at the slow corner.

Of the six benches, the comparator is the only one that solves its operating
point with EN high without `.option vntol=1e-5`. The bias_loop, bias_startup
and dac_sweep benches carry that option, since at reltol=1e-4 the operating
point at the fast corner otherwise never settles to the default vntol of
1 uV. The csar design notes (Section 4.1) record the same NaN operating
point with EN high for the whole converter at the fast corner. The bench's own
options are the likely cause. This was found by reading the logs and the
benches, and no changed bench was run.

The suggested mend is to add `.option vntol=1e-5` to the comparator bench as
in the other three, or start it in standby as the whole-converter benches
do, and run it again at ff_hot_low, ff_wcs and fast.

### 5.2 Standby at ff_wcs

The standby run used its 30 minutes of CPU without finishing, and signoff
stopped it. The log ends after the initial transient solution with no error,
so it does not show where the time step collapsed. The same deck took 1.1 to
1.3 minutes of analysis at the other three crossings, and 0.5 minutes at the
fast corner in run C (csar overview, Section 2.3). The fast corner differs
from ff_wcs only in its passives.

The operating point converged at once. Its supply currents, 80.3 nA into
VDDA and 146.0 nA into VDDD, give 298.7 nW at 1.32 V against the limit of
300 nW. At ff_hot_low the operating point's currents agreed with the
transient's averages within 0.2%, so the measured figure at ff_wcs would
most likely lie within about 2 nW of the limit. This is an estimate, not a
measured figure. It agrees with the 298.8 nW that run C measured at the fast
corner (csar overview, Section 2.3), so the standby row has under 1% of
margin at ff, 1.32 V and 70 C whatever the passives.

The suggested mend is to find where the transient's time step collapses at
ff_wcs, for example by running the deck by hand over a shorter stop time,
and to give the standby power more margin at ff, 1.32 V and 70 C, since the
row is met by about 1 nW there.

## 6 What was not run

The slow corner, slow and cold, is run by CI and was not run here. No bench
ran with mismatch. The DAC and memory rows of the specification are judged
on ten fixed-seed samples at tt, and single runs without mismatch show only
the systematic error at the crossings. The failed runs were not repeated
with changed options or a longer time-out, and no circuit or bench was
changed. The converter benches (convert, convert_step, convert_200k),
sample_hold, power and the wake-up benches are not part of this set.

## 7 Runs on the changed design

After these runs the comparator's reset switches became 0.15 um by 0.13 um
(design notes, Section 3.3), the comparator bench kept RST high outside its
trial cycles, the bias and memory arrays became single instances with m,
and csar_power lost its B and BN clamps (design notes, Section 5.2). The
comparator was run again at both ff crossings with the same command, on
the work tree that became the commit "Faster converter benches, minimum
comparator reset switches, B and BN unclamped, bias fault, error budget
and crossing runs". Both found their operating point and decided every
trial right, as the table below gives.

| bench | crossing | figure | limit | value | result |
|---|---|---|---|---|---|
| comparator | ff_hot_low | resolve time | 500 ns max | 169.4 ns | pass |
| comparator | ff_wcs | resolve time | 500 ns max | 150 ns | pass |

The standby run at ff_wcs was started again on the same tree and stopped
by hand after 10 minutes without a result. The standby bench then gained
reltol=1e-3 and vntol=1e-5 (csar design notes, Section 4.6), and on the
commit "Run F in the README, run list, review and crossing records" it
was run again at ff_wcs and ff_hot_low, with the results below. The fast
corner read 229.1 nW in run F (csar overview, Section 2.1).

| bench | crossing | figure | limit | value | result |
|---|---|---|---|---|---|
| standby | ff_wcs | power | 300 nW max | 229.1 nW | pass |
| standby | ff_wcs | least supply current | 0 nA min | 80.1 nA | pass |
| standby | ff_hot_low | power | 300 nW max | 155.9 nW | pass |
| standby | ff_hot_low | least supply current | 0 nA min | 70.3 nA | pass |

Every block bench now meets its limit at the four crossings on the changed
design, except those not rerun on it (bias_loop, bias_startup, dac_sweep
and memory_offset, whose figures in Section 4 come from commit 3f378df).
