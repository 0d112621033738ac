# ============================================================================
# timing.tcl  one corner of the routed controller in OpenSTA
# ============================================================================
# Run as  sta -no_splash -exit flow/timing.tcl  with TIMING_CORNER,
# TIMING_LIBERTY, TIMING_NETLIST, TIMING_SPEF, TIMING_SDC and TIMING_REPORT
# set. The report holds the worst slack of each check type in ns, one line
# each, as "max|min TYPE SLACK", and ends with the word end.

foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_NETLIST TIMING_SPEF TIMING_SDC TIMING_REPORT} {
  if {![info exists ::env($name)]} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design csar_sar

read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# 5% either way on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Checks before timing
# ----------------------------------------------------------------------------
if {![check_setup -verbose]} {
  puts stderr "timing.tcl: check_setup found unconstrained or unclocked paths"
  exit 1
}

# The tree's dummy loads drive no net and carry no parasitics
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
  set pin_name [string trim $line]
  if {$pin_name eq "" || [string match "Found *" $pin_name]} {
    continue
  }
  # OpenSTA names a missing net NULL
  set net [get_nets -quiet -of_objects [get_pins $pin_name]]
  if {$net in {"" NULL}} {
    continue
  }
  if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    puts stderr "timing.tcl: no parasitics on the net that $pin_name drives"
    exit 1
  }
}

# ----------------------------------------------------------------------------
# Worst slack of each check type
# ----------------------------------------------------------------------------
set report [open $::env(TIMING_REPORT) w]
puts $report "corner $::env(TIMING_CORNER)"
foreach delay {max min} {
  set worst [dict create]
  foreach path_end [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1] {
    set check [string map {" " _} [$path_end check_role]]
    set slack [sta::time_sta_ui [$path_end slack]]
    if {![dict exists $worst $check] || $slack < [dict get $worst $check]} {
      dict set worst $check $slack
    }
  }
  dict for {check slack} $worst {
    puts $report [format "%s %s %.4f" $delay $check $slack]
  }
}
puts $report "end"
close $report

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_clock_latency
