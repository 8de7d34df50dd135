# Worst paths of the routed sequencer at one Liberty corner, for flow/run.sh

foreach name {JALOUSIE_ODB JALOUSIE_LIB JALOUSIE_RC_RULES JALOUSIE_SDC JALOUSIE_SPEF JALOUSIE_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "corner_timing.tcl: $name is not set"
  }
}

read_liberty $::env(JALOUSIE_LIB)
read_db $::env(JALOUSIE_ODB)

# Parasitics at this corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(JALOUSIE_RC_RULES)
write_spef $::env(JALOUSIE_SPEF)
read_spef $::env(JALOUSIE_SPEF)

# Constraints
set ::clock_tree_built 1
source $::env(JALOUSIE_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The SDC asked for clock arrivals, after which the timer keeps each net's
# reduced model and misses the output loads. Reading the SPEF again renews it.
read_spef $::env(JALOUSIE_SPEF)

# Report
set_cmd_units -time ns
report_checks -path_delay min_max -group_path_count 1 -format full_clock \
  -fields {slew capacitance} -digits 4 > $::env(JALOUSIE_REPORT)
