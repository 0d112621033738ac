# ============================================================================
# synth.tcl  maps csar_sar onto the sg13g2 standard cells
# ============================================================================
# Run from the project root as  yosys -c rtl/synth.tcl  with PDK_ROOT set.

yosys -import

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set kit      $::env(PDK_ROOT)/ihp-sg13g2
set liberty  $kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set source   rtl/csar_sar.sv
set netlist  build/csar_sar.v

# Cells that the mapper must not pick
set excluded {sg13g2_sdfbbp_1 sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1
              sg13g2_sdfrbpq_2 sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold
              sg13g2_antennanp}

# ----------------------------------------------------------------------------
# Elaboration
# ----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang $source --top csar_sar
hierarchy -check -top csar_sar
synth -top csar_sar -flatten

# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------
set dont_use {}
foreach cell $excluded { lappend dont_use -dont_use $cell }

# The kit has one flip-flop type here, rising edge with active-low reset.
# Enables become multiplexers, set flops become reset flops with inverted
# data, and the falling-edge flop gets an inverted clock.
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty {*}$dont_use
opt -purge
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
opt_clean -purge

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
