# ============================================================================
# extract.tcl  wiring parasitics of the routed controller, one corner
# ============================================================================
# Run as  openroad -no_init -exit flow/extract.tcl  with EXTRACT_DB,
# EXTRACT_RULES, EXTRACT_SCALE and EXTRACT_SPEF set. One corner a session,
# because adjust_rc scales what an earlier call left.

foreach name {EXTRACT_DB EXTRACT_RULES EXTRACT_SCALE EXTRACT_SPEF} {
  if {![info exists ::env($name)]} {
    puts stderr "extract.tcl: $name is not set"
    exit 1
  }
}

read_db $::env(EXTRACT_DB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(EXTRACT_RULES)

set scale $::env(EXTRACT_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale

write_spef $::env(EXTRACT_SPEF)
