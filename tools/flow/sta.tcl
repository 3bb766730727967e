# ---------------------------------------------------------------------------
# sta.tcl  Routed decoder timing at one Liberty corner
# ---------------------------------------------------------------------------
read_liberty $::env(PELTA_LIB)
read_db      $::env(PELTA_ODB)
read_spef    $::env(PELTA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(PELTA_SDC)

# The SDC's set_load is only timed right once the parasitics are read again.
read_spef $::env(PELTA_SPEF)

# Derates are applied here as well, so the check does not rest on the SDC.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- reports
puts "section paths"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4

puts "section setup"
report_worst_slack -max -digits 4

puts "section hold"
report_worst_slack -min -digits 4

puts "section constraints"
check_setup -verbose

puts "section electrical"
puts "max_slew [sta::max_slew_violation_count]"
puts "max_capacitance [sta::max_capacitance_violation_count]"
# The fanout count crashes this build of OpenSTA, so the violators are listed instead.
report_check_types -max_fanout -violators

puts "section end"
