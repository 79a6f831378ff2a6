# LOAD
# One Liberty corner a session, so that no figure mixes corners.
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# EXTRACTION
define_process_corner -ext_model_index 0 $::env(TIMING_CORNER)
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# CHECKS
puts "corner $::env(TIMING_CORNER): [file tail $::env(TIMING_LIB)], [file tail $::env(TIMING_RULES)]"
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# LAYOUT AND POWER
# At the typical corner only: the layout's size and antennas, and the power with DIV at REF's frequency, as in lock.
# Every data input makes 0.1 transitions a REF cycle, and OpenSTA carries that through the logic.
if {$::env(TIMING_CORNER) eq "typical"} {
  report_design_area
  report_cell_usage
  check_antennas -report_file $::env(TIMING_ANTENNAS)
  create_clock -name DIV -period 20.0 [get_ports DIV]
  set_power_activity -input -activity 0.1
  report_power -digits 6
}
