# csar controller layout

## 1 Design

csar_sar, the converter's successive-approximation controller
(rtl/csar_sar.sv), is placed and routed by the kit's stock OpenROAD flow
(ORFS, platform ihp-sg13g2) from the gate netlist build/csar_sar.v, the
same netlist that the transistor benches simulate, so the flow's own
synthesis is skipped. The netlist holds 140 cells of sg13g2_stdcell, 35 of
them flip-flops. `sh flow/run.sh` runs the flow, checks the routed GDS,
times it at the slow and fast corners and prints the figures of the flow
rows. Its settings are in flow/config.mk and its constraints in
flow/csar_sar.sdc.

The block is 116.46 um square. The core is 81.1 um by 79.4 um at 40%
utilization, and reaches 49% (3137 um2 of cells without fill) once the flow
has added its buffers. The platform's power grid puts a VDD and VSS ring
on TopMetal1 and TopMetal2 around the core, with Metal1 rails along the
rows, and signals are routed on Metal2 to Metal5. The pins sit on Metal2
and Metal3 where the flow's pin placer put them, since the converter's
top level has no floorplan yet. In the converter the controller runs on
VDDL (architecture, Section 5), which the block calls VDD.

## 2 Constraints

Every port budget counts from CLK's edge at the block's pin, where the
analog blocks see the clock as well. The comparator is reset while CLK is
high and resolves while it is low, so DEC is taken at rising edges
(architecture, Section 4). The SDC sets the following.

| item | value | reason |
|---|---|---|
| clock period | 500 ns | 2 MHz of the 200 kS/s use is the tightest, and the product's 1 MHz doubles every margin |
| DEC, setup | 110 ns after the falling edge | the comparator's 100 ns at the slow corner, and 10 ns for RST's path through the block |
| DEC, hold | 0 ns after the rising edge | DEC may move once CLK rises and resets the comparator, and the reset's own delay earns no credit |
| RSTN, recovery | 5 ns after the falling edge | csar_power releases RSTN through an inverter, a flip-flop and a buffer on that edge |
| RSTN, removal | 0 ns after the falling edge | the release edge also clocks sample_fall |
| outputs, setup | settled 150 ns before the next clock edge | the comparator needs 150 ns with the new trial in place while RST is high |
| outputs, hold | 0 ns | no output may move before the edge that launches it |
| drivers | sg13g2_buf_1 on CLK, sg13g2_buf_2 on RSTN, sg13g2_and2_1 on DEC | the pin buffer, csar_power's reset buffer and the comparator's output gate |
| loads | 20 fF on every output | one kit gate and up to 50 um of route at 0.2 fF/um |
| derate | 0.95 early, 1.05 late, cells and nets | variation within a corner |

RST is CLK ORed with a register, a path from the clock pin to an output.
OpenSTA times it as data from the clock source, so RST is held to the same
output budget as the registered outputs.

## 3 Flow settings

The flow runs with the stock scripts and the following settings of
flow/config.mk.

| setting | value | reason |
|---|---|---|
| SYNTH_NETLIST_FILES | build/csar_sar.v | the layout carries the simulated netlist |
| CORNERS | slow fast | timing repair at both corners, on the kit's Liberty |
| HOLD_SLACK_MARGIN | 0.05 ns | a margin for the corner timing that follows the flow |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | room for the tree, the port buffers and hold repair |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree as well |
| MAKE_TRACKS | 0.48 um across, 0.42 um up, Metal1 to Metal5 | the platform's tracks miss the cells' pin grid |
| FASTROUTE_TCL | layer adjustment 0.3 | the same tracks with less detailed-route effort |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells among the fillers break the routed block's DRC |

Port budgets count from the clock pin and not from the registers' mean
clock arrival, so the SDC needs no rereading once the tree is built, and
the flow's own timing repair after the clock tree is kept. The flow and
the tools after it run on two cores. The run's work folders
go under the folder given on the command line (build/flow by default, or
$SIGNOFF_DIR in the bench), and every run empties them first.

## 4 Checks

After the flow, flow/run.sh checks the routed block in three steps.

1. The kit's KLayout deck (main and maximal rule sets) checks
   6_final.gds. Its density rules are left out, because density is judged
   on the whole die after its fill. The flow's own deck, run on this block
   with its density rules, flags the global density of Activ, GatPoly and
   every metal layer, as it would for any lone block of this size.
2. OpenRCX extracts the routed wiring with the flow's rules, scaled by
   1.11 for the slow corner and by 0.89 for the fast one, the spread that
   the sign-off tool's timing topic gives for this kit's maximum and
   minimum RC.
3. OpenSTA times each corner alone on 6_final.v and its SPEF, with the SDC
   above, propagated clocks and the 5% derate. The run stops if
   check_setup finds an unconstrained path or if a net with loads has no
   parasitics. The slow corner reads sg13g2_stdcell_slow_1p08V_125C and the
   fast one sg13g2_stdcell_fast_1p32V_m40C, both the kit's own Liberty.

tools/flow_figures.py then reads the router's log, the DRC report and the
two timing reports. Setup slack is the worst of the setup, recovery and
output checks, and hold slack the worst of the hold, removal and output
hold checks. route_violations adds the router's last violation count to
the DRC markers.

## 5 Results

The figures below come from `signoff sim signoff/csar.toml flow` on the
commit "Controller through the stock flow: SDC, ORFS settings, corner
timing and the flow bench" (f9a0963), and `make flow_png flow_cells` gave
the same figures. The following table gives each figure with its worst
path. In run G, the whole CI run on commit dbd4aa4 after the controller's
SAMPLE term was changed to reset high, the same bench read 98.859, 0.415,
99.544 and 0.175 ns and 0 violations.

| figure | value | worst path |
|---|---|---|
| setup_slack_slow_ns | 98.845 | B[5] flip-flop to BN[5], due 150 ns before the falling edge |
| hold_slack_slow_ns | 0.399 | DEC to the B[5] flip-flop, through the flow's hold buffer |
| setup_slack_fast_ns | 99.539 | B[3] flip-flop to BN[3], due 150 ns before the falling edge |
| hold_slack_fast_ns | 0.174 | DEC to the B[5] flip-flop, through the flow's hold buffer |
| route_violations | 0 | none from the router, none from the DRC deck |

The router cleared its last violations in the fourth of its iterations
(64, 17, 10, then 0), and the flow's antenna check found no violation. The
clock tree's insertion delay is 0.44 to 0.51 ns at the slow corner and
0.17 to 0.20 ns at the fast one, with 70 ps and 30 ps of skew. Register
paths have 139 ns of setup slack at the slow corner, and the removal check
of sample_fall against RSTN's release has 0.21 ns at the fast corner.

The bench took 163 s of wall time and 188 s of CPU time (170 s user, 19 s
system), measured around `signoff sim`. The flow itself took about 130 s
of CPU time, the DRC deck about 58 s, and extraction and timing a few
seconds.

## 6 Cells

The routed block has 999 cells more than the gate netlist, as
`make flow_cells` prints (tools/flow_cells.py, which counts the DEF's
placed cells against build/csar_sar.v). The following table gives the cell
types whose count changed, from the gate netlist and routed block of run G.
The other 20 types, 127 cells, are unchanged. The run on f9a0963 gave 141
and 1140 cells, with one inverter more in the gate netlist before SAMPLE's
falling-edge term was made to reset high, and 64 and 878 filler cells of
the two sizes.

| cell | gate netlist | routed | change |
|---|---:|---:|---:|
| sg13g2_buf_1 | 0 | 42 | +42 |
| sg13g2_buf_2 | 0 | 1 | +1 |
| sg13g2_buf_4 | 0 | 9 | +9 |
| sg13g2_dlygate4sd3_1 | 0 | 1 | +1 |
| sg13g2_inv_1 | 13 | 17 | +4 |
| sg13g2_fill_1 | 0 | 81 | +81 |
| sg13g2_fill_2 | 0 | 861 | +861 |
| total | 140 | 1139 | +999 |

The additions have the following sources.

1. Clock tree: 9 sg13g2_buf_4 (a root and eight leaves) and 4 dummy loads
   that balance the leaves (3 sg13g2_inv_1 and 1 sg13g2_buf_2). The
   inverter that gives sample_fall its falling clock and feeds RST's gate
   is cloned into two, one for each load, so the inverters grow by 4.
2. Port buffers: 30 sg13g2_buf_1, one on each of the 28 outputs and on DEC
   and RSTN. CLK gets the tree instead.
3. Fanout repair: 12 sg13g2_buf_1 keep every net within Liberty's fanout
   of 8 (5 on RSTN, 4 on the frame counter's bits, 3 on two decode nets).
4. Hold repair: 1 sg13g2_dlygate4sd3_1 on DEC.
5. Fill: 942 filler cells close the rows.

No tie cells are needed, since the netlist holds no constant, and the kit
has no tap or end-cap cells. No antenna diode was inserted, and no cell of
the gate netlist was resized: all 140 keep their type, apart from the
cloned inverter.

## 7 Limits of this run

LVS of the routed block is not run, because the flow's `make lvs` fails as
installed. The transistor benches (power, standby, wake-up) simulate the
gate netlist without the clock tree, the port buffers and the fanout
buffers, so the routed block's clock power is not in their figures.

## 8 Picture

doc/csar_sar_routed.png shows the routed block with the kit's layer
colours. `make flow_png` runs the flow and renders 6_final.gds through
KLayout's LayoutView in $PYTHON_EXE with tools/layout_picture.py.
