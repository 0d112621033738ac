# ============================================================================
# csar_sar.sdc  timing constraints of the csar controller
# ============================================================================
# Times in ns and loads in pF, as in the kit's Liberty. Every port budget
# counts from CLK's edge at this block's pin, where the analog blocks see
# the clock too.

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# 2 MHz, the 200 kS/s use; the product's 1 MHz doubles every margin
set clk_period  500.0
set half_period [expr {$clk_period / 2.0}]

create_clock -name clock -period $clk_period [get_ports CLK]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# pin buffer, csar_power's reset buffer, comparator's output gate
set_driving_cell -lib_cell sg13g2_buf_1  -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_2  -pin X [get_ports RSTN]
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports DEC]

# one kit gate and up to 50 um of route at 0.2 fF/um
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Comparator decision
# ----------------------------------------------------------------------------
# The comparator resolves while CLK is low, within 100 ns of the falling
# edge at the slow corner; 10 ns more cover RST's path through this block.
# DEC can move as soon as CLK rises again and resets the comparator, so
# its hold is counted from the rising edge with no credit for that reset.
set_input_delay -clock clock -clock_fall -max 110.0 [get_ports DEC]
set_input_delay -clock clock -min 0.0 -add_delay [get_ports DEC]

# ----------------------------------------------------------------------------
# Reset release
# ----------------------------------------------------------------------------
# csar_power releases RSTN on CLK's falling edge through an inverter, a
# flip-flop and a buffer, and 5 ns covers those three gates at the slow
# corner. Recovery is checked against the next rising edge, and removal
# against the release edge, which also clocks sample_fall.
set_input_delay -clock clock -clock_fall -max 5.0 [get_ports RSTN]
set_input_delay -clock clock -clock_fall -min 0.0 [get_ports RSTN]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Each output must settle within the half cycle that it starts in, 150 ns
# before the next edge: while RST is high the comparator needs 150 ns with
# the new trial in place to bring COMP back to its trip point, and SAMPLE
# must fall well ahead of CONV's rise. Outputs must not move before the
# edge that launches them.
set outputs [all_outputs]
set_output_delay -clock clock -max 150.0 $outputs
set_output_delay -clock clock -min 0.0 $outputs
set_output_delay -clock clock -clock_fall -max 150.0 -add_delay $outputs
set_output_delay -clock clock -clock_fall -min 0.0 -add_delay $outputs

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
# 5% on cells and nets, early and late, for variation within a corner
set_timing_derate -late  1.05
set_timing_derate -early 0.95
